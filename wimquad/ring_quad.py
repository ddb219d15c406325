"""Quadrature bench of the ring alone: band 4 near vmid with its real bias and loads.

One transient of the oscillator bench's deck (wimquad.osc.deck: v2i, ring, div2 on I, its
dummy on Q, four phase buffers, each with its sampler and 60 fF) holds band 4 with vctrl at
vcore / 2. The four output crossings are the differential ones in the ring's order: ip over in
(0), qp over qn (90), in over ip (180), qn over qp (270). Each spacing to the next crossing is
averaged over the last cycles and compared with a quarter of the period. Prints
quadrature_error_ps, the largest deviation, with the period and the four spacings.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from wimquad import measure, osc, spice
from wimquad.raw import read_raw

BAND = 4
SHARE = 0.5
# the ring starts from rest; the V-to-I converter's filtered source settles within about 5 ns
SETTLE = 6e-9
STOP = 10e-9
# time step: about 100 a cycle at the fastest corner's band 4 (about 240 ps)
STEP = 2.4e-12
LEAST_SWING = 0.1
LEAST_CYCLES = 8

PAIRS = (("ip", "in"), ("qp", "qn"), ("in", "ip"), ("qn", "qp"))

# the ring's neighbours in the oscillator deck; under sign-off the bench lists only the ring, and
# these come from their schematic netlists (build/cells, from make netlists) unless signoff
# already supplies them
FIXTURES = ("v2i", "div2", "div2dummy", "phbuf", "pump", "sampler", "sclkdrv")


def with_fixtures(setting):
    """The setting with a netlist that adds the fixtures missing from the sign-off netlist."""
    text = Path(setting.netlist).read_text(errors="replace")
    present = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    lines = [f'.include "{setting.netlist}"']
    for name in FIXTURES:
        if name not in present:
            path = spice.ROOT / "build" / "cells" / f"{name}.spice"
            if not path.is_file():
                raise spice.SimulationError(f"no {path}: run make netlists")
            lines.append(f'.include "{path}"')
    netlist = Path(setting.folder) / "quad_cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    setting.netlist = netlist
    return setting


def quadrature(time, volts, begin, end=np.inf, least_swing=LEAST_SWING, least_cycles=LEAST_CYCLES):
    """Period, the four spacings and the largest deviation from a quarter period.

    volts maps ip, in, qp and qn to waveforms. Crossings are the rising zero crossings of
    the differences in PAIRS, counted from begin to end.
    """
    time = np.asarray(time, dtype=float)
    edges = []
    for positive, negative in PAIRS:
        difference = np.asarray(volts[positive], dtype=float) - np.asarray(volts[negative], dtype=float)
        inside = (time >= begin) & (time <= end)
        if not inside.any():
            raise measure.MeasureError(f"no samples from {begin:g} to {end:g} s")
        swing = np.ptp(difference[inside])
        if swing < least_swing:
            raise measure.MeasureError(f"{positive} - {negative} swings {swing * 1e3:.0f} mV: the ring stopped")
        found = measure.crossings(time, difference, 0.0, +1)
        found = found[(found >= begin) & (found <= end)]
        if found.size < least_cycles:
            raise measure.MeasureError(f"only {found.size} crossings of {positive} over {negative}")
        edges.append(found)
    first = edges[0]
    period = float(np.mean(np.diff(first)))
    # spacings from whole cycles only: drop edges of later phases before the first c0 edge
    # and edges of every phase after the last c0 edge
    trimmed = [first[:-1]] + [phase[(phase > first[0]) & (phase < first[-1])] for phase in edges[1:]]
    spacings = measure.phase_spacings(trimmed, period)
    error = max(abs(spacing - period / 4) for spacing in spacings)
    return period, spacings, error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    args = parser.parse_args(argv)
    setting = spice.setting("ring_quad", args.corner)
    if "SIGNOFF_NETLIST" in os.environ:
        setting = with_fixtures(setting)
    vctrl = round(SHARE * setting.vcore, 4)
    windows = [(BAND, vctrl, SETTLE, STOP)]
    deck = osc.deck(setting, windows, step=STEP, title="ring quadrature, band 4 at vmid, real loads")
    result = spice.run(deck, setting.folder, "quad")
    data = read_raw(setting.folder / "osc.raw")
    volts = {name: data[f"v(xosc.{name})"] for name in ("ip", "in", "qp", "qn")}
    period, spacings, error = quadrature(data["time"], volts, SETTLE)
    spice.printed("period_ps", period * 1e12)
    spice.printed("freq_ghz", 1e-9 / period)
    for (positive, negative), spacing in zip(PAIRS, spacings):
        spice.printed(f"spacing_{positive}_ps", spacing * 1e12)
    spice.printed("quadrature_error_ps", error * 1e12)
    spice.printed("cpu_s", result.cpu_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
