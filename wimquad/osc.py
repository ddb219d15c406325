"""Oscillator bench: tuning curves of the eight bands with the ring's real loads."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wimquad import measure, spice
from wimquad.raw import read_raw

BANDS = range(8)
# usable vctrl as shares of vcore
SHARES = (0.3, 0.5, 0.7)
# time steps: at least 42 a cycle at the highest frequency a run can reach, and never above 8 ps
STEPS_PER_CYCLE = 42
LONGEST_STEP = 8e-12
# the first run holds the highest frequency and uses the fast corner's step
FIRST_STEP = 3.5e-12
# slow-corner top of each band; a faster corner scales every time below by its own speed
SLOW_TOP = 3.9e9
BAND_RATIO = 1.115
# times kept 15% longer than the measured speed asks for
MARGIN = 1.15
# the first run, which sets the timing of the others, holds each band a quarter longer so that
# a ring somewhat slower than the slow corner's top, such as the drawn ring, still settles in it
FIRST_SCALE = 1.25
# vctrl = 0 and the other temperature run up to 20% slower than the band sweep
SLOWER = 1.2
# the ring starts from rest at the first band of a run, and a high band starts sooner; the
# V-to-I converter's filtered fixed source keeps the period moving by 0.3% a period for
# about 3 ns after the start at slow, so the first window opens 5 ns in
START = 5.0e-9
START_PER_BAND = 0.1e-9
SETTLE = 0.4e-9
# five periods of the slowest case a band can reach: a band step takes effect about 0.15 ns
# after its edge and then moves the period by about 2%, 0.3% and 0.06% in the next three
HOLDS = (3.45e-9, 2.87e-9, 2.58e-9, 2.31e-9, 2.07e-9, 1.86e-9, 1.67e-9, 1.5e-9)
# the last two periods of a hold must agree this well
SETTLED = 0.003
# differential swing below which a ring counts as stopped
LEAST_SWING = 0.1
EDGE = 100e-12
# runs after the first at once
PARALLEL = 3
# band held while the temperature moves
DRIFT_BAND = 4
DRIFT_SPAN = 0.08


def loads():
    """The ring's loads behind wimquad_osc: the idle pump, the second divider and the four
    samplers on their held clock driver with 60 fF on every phase pin, trims at code 0."""
    lines = [f"vtrim{phase}_{bit} trim{phase}_{bit} 0 dc 0" for phase in range(4) for bit in range(6)]
    lines += [
        "xpump 0 vcore 0 vcore 0 ipump vctrl vcore 0 pump",
        "xdiv4 half_p half_n quarter_p quarter_n vdd 0 div2",
        "cquarter_p quarter_p 0 10f",
        "cquarter_n quarter_n 0 10f",
        "xsclk 0 sclk_buf vcore 0 sclkdrv",
    ]
    for phase, pin in enumerate(("c0", "c90", "c180", "c270")):
        lines += [f"xsample{phase} {pin} sclk_buf q{phase} vcore 0 sampler", f"cload{phase} {pin} 0 60f"]
    return lines


def trims(code=0):
    """Twos-complement bits of one trim code, bit 0 first."""
    value = code & 0x3F
    return [(value >> bit) & 1 for bit in range(6)]


def schedule(points, scale=1.0, settle=SETTLE, holds=HOLDS):
    """Measurement windows of points held one after another in one run.

    Returns (band, vctrl, begin, end) for each point. The point is applied at the end of
    the previous window, and edges count from begin, after the start or the settle. Every
    time is multiplied by scale.
    """
    if not points:
        raise measure.MeasureError("a run needs at least one point")
    if scale <= 0 or settle <= 0 or min(holds) <= settle:
        raise measure.MeasureError("scale, settle and holds must be positive and holds longer than the settle")
    result = []
    applied = 0.0
    for index, (band, vctrl) in enumerate(points):
        if not 0 <= band <= 7:
            raise measure.MeasureError(f"band {band} is not a 3-bit code")
        if index == 0:
            begin = scale * (START - START_PER_BAND * band)
            end = begin + scale * (holds[band] - settle)
        else:
            begin = applied + scale * settle
            end = applied + scale * holds[band]
        result.append((band, vctrl, begin, end))
        applied = end
    return result


def stepped(levels, windows, edge=EDGE):
    """PWL text of a source that holds one level through each point's settle and window."""
    pairs = [(0.0, levels[0])]
    for index in range(1, len(windows)):
        change = windows[index - 1][3]
        pairs.append((change, levels[index - 1]))
        pairs.append((change + edge, levels[index]))
    return "pwl(" + " ".join(f"{time:.4g} {level:.4f}" for time, level in pairs) + ")"


def deck(setting, windows, temperature=None, step=FIRST_STEP, title="oscillator tuning with its loads"):
    """One transient that steps band and vctrl through the scheduled points."""
    trim_nodes = " ".join(f"trim{phase}_{bit}" for phase in range(4) for bit in range(6))
    bits = [stepped([setting.vcore * ((band >> bit) & 1) for band, *_ in windows], windows)
            for bit in range(3)]
    if len({volts for _, volts, *_ in windows}) != 1:
        raise measure.MeasureError("one run holds one vctrl")
    stop = windows[-1][3] + 20e-12
    lines = [
        title,
        *spice.includes(setting),
        "",
        "vdd vdd 0 {vdd}",
        "vcore vcore 0 {vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        f"vctrl vctrl 0 dc {windows[0][1]:.4f}",
    ]
    for bit in range(3):
        lines.append(f"vband{bit} bandsrc{bit} 0 {bits[bit]}")
        lines.append(f"rband{bit} bandsrc{bit} band{bit} 200")
    lines += [
        "",
        f"xosc vctrl iref ipump band0 band1 band2 {trim_nodes}",
        "+ c0 c90 c180 c270 half_p half_n vdd vcore 0 wimquad_osc",
    ]
    lines += ["", *loads()]
    lines += ["", ".options method=trap"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [
        ".control",
        "set filetype=binary",
        f"tran {step:.3g} {stop:.4g}",
        "write osc.raw v(xosc.ip) v(xosc.in) v(xosc.qp) v(xosc.qn) i(vdd) i(vcore)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class Unsettled(measure.MeasureError):
    pass


def window_frequency(time, positive, negative, begin, end, settled=SETTLED, least_swing=LEAST_SWING):
    """Frequency of a differential pair from the last period that ends inside one window.

    The period before it must agree within settled, or the window is too short for the
    ring to settle. A window with fewer than three rising zero crossings, or with less
    differential swing over its last two periods, reads as a stopped ring.
    """
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape:
        raise measure.MeasureError("the two sides of the pair differ in length")
    edges = measure.crossings(time, positive - negative, 0.0, +1)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} rising edges from {begin:g} to {end:g} s")
    edges = edges[-3:]
    inside = (time >= edges[0]) & (time <= edges[-1])
    swing = np.ptp(positive[inside] - negative[inside])
    if swing < least_swing:
        raise measure.MeasureError(f"swing of {swing * 1e3:.0f} mV from {begin:g} to {end:g} s")
    earlier, last = np.diff(edges)
    if abs(last / earlier - 1) > settled:
        raise Unsettled(f"periods of {earlier * 1e12:.2f} and {last * 1e12:.2f} ps before {end:g} s")
    return 1.0 / last


def ring_frequency(path, begin=START, end=math.inf):
    """Frequency at the end of a run that holds one point."""
    data = read_raw(path)
    return window_frequency(data["time"], data["v(xosc.ip)"], data["v(xosc.in)"], begin, end)


def groups(bands, shares, vcore, extra=(), heated=()):
    """Runs of the sweep, each (name, temperature or None, points).

    Every run holds one vctrl and steps only the band, because a band step settles within a
    cycle while a vctrl step takes the V-to-I converter's mirror several nanoseconds. Bands 4
    to 7 and bands 0 to 3 run apart, each from its top band down, so that the lower bands
    can take a longer time step. Extra points run from band 0 up, so that band 0 starts from
    rest at that vctrl.
    """
    held = {}
    for share in shares:
        for half in ("upper", "lower"):
            members = {band for band in bands if (band >= 4) == (half == "upper")}
            if members:
                held.setdefault((round(share * vcore, 4), None, half), set()).update(members)
    for band, vctrl in extra:
        held.setdefault((round(vctrl, 4), None, "extra"), set()).add(band)
    for band, vctrl, temperature in heated:
        held.setdefault((round(vctrl, 4), temperature, "heated"), set()).add(band)
    runs = []
    for (vctrl, temperature, half), members in held.items():
        name = f"v{vctrl:.4f}".replace(".", "p") + f"_{half}"
        if temperature is not None:
            name += f"_t{temperature:g}".replace("-", "m")
        order = sorted(members, reverse=half in ("upper", "lower"))
        runs.append((name, temperature, [(band, vctrl) for band in order]))
    return runs


def timing(top, band):
    """Time scale of the later runs and their longest step for each highest band, from the
    highest frequency of the first run, top, measured in band.
    """
    if not (math.isfinite(top) and top > 0):
        raise measure.MeasureError("the first run gave no frequency to scale the others by")
    expected = SLOW_TOP * BAND_RATIO ** (band - 7)
    # a ring slower than the holds were sized for, such as the extracted ring at slow, has its
    # holds stretched by its own speed; a faster one has them cut down to the margin
    scale = MARGIN * expected / top if top < expected else min(1.0, MARGIN * expected / top)
    highest = top * BAND_RATIO ** (7 - band)
    steps = tuple(min(LONGEST_STEP, 1.0 / (STEPS_PER_CYCLE * highest * BAND_RATIO ** (high - 7)))
                  for high in BANDS)
    return scale, steps


def sweep(setting, bands=BANDS, shares=SHARES, extra=(), heated=(), step_scale=1.0):
    """Frequency of every band at each vctrl.

    extra adds (band, vctrl) points and heated adds (band, vctrl, temperature) points,
    keyed (band, vctrl) and (band, vctrl, temperature). A point that does not oscillate
    reads nan. The result's cpu_seconds and timepoints add over the runs.
    """
    runs = groups(bands, shares, setting.vcore, extra, heated)
    # the run with the highest band at the highest vctrl goes first and sets the timing
    runs.sort(key=lambda run: (run[1] is None, max(band for band, _ in run[2]), run[2][0][1]), reverse=True)
    frequencies = {}
    total = spice.Run(log="", cpu_seconds=0.0, timepoints=0, wall_seconds=0.0)

    def launch(name, temperature, points, scale, steps):
        slower = SLOWER * scale if scale > 1.0 else min(1.0, SLOWER * scale)
        windows = schedule(points, scale if name.endswith(("_upper", "_lower")) else slower)
        step = FIRST_STEP if steps is None else steps[max(band for band, _ in points)]
        folder = Path(setting.folder) / name
        return spice.run(deck(setting, windows, temperature, step * step_scale), folder, "osc"), windows

    def collect(name, temperature, result, windows):
        total.cpu_seconds += result.cpu_seconds
        total.timepoints += result.timepoints
        total.wall_seconds += result.wall_seconds
        data = read_raw(Path(setting.folder) / name / "osc.raw")
        # the points at vctrl = 0 ask only whether the ring runs, and there the V-to-I
        # converter's filtered fixed source is still settling at the end of the hold
        settled = math.inf if name.endswith("_extra") else SETTLED
        values = []
        for band, vctrl, begin, end in windows:
            key = (band, vctrl) if temperature is None else (band, vctrl, temperature)
            try:
                frequencies[key] = window_frequency(
                    data["time"], data["v(xosc.ip)"], data["v(xosc.in)"], begin, end, settled)
            except Unsettled as error:
                raise measure.MeasureError(f"{name}, band {band}: not settled, {error}") from None
            except measure.MeasureError:
                frequencies[key] = math.nan
            values.append((frequencies[key], band))
        return values

    # the first run sets the timing of the rest, which then run side by side
    name, temperature, points = runs[0]
    values = collect(name, temperature, *launch(name, temperature, points, FIRST_SCALE, None))
    running = [(value, band) for value, band in values if math.isfinite(value)]
    if not running:
        raise measure.MeasureError(f"{name}: no band runs, so the other runs cannot be timed")
    scale, steps = timing(*max(running))
    with ThreadPoolExecutor(PARALLEL) as pool:
        started = [(run, pool.submit(launch, *run, scale, steps)) for run in runs[1:]]
        for (name, temperature, _), future in started:
            collect(name, temperature, *future.result())
    return frequencies, total


def drift(volts, freqs, target):
    """vctrl at which a two-point tuning line reaches the target frequency."""
    (v0, v1), (f0, f1) = volts, freqs
    if not all(map(math.isfinite, (f0, f1))) or f1 <= f0:
        raise measure.MeasureError("the tuning line at the other temperature does not rise")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def crossing(name, corner, temperature, vdd, vcore, passive=None):
    """Setting of a crossing run by hand, with its own header under build/work/ring."""
    sys.path.insert(0, str(spice.ROOT / "scripts"))
    import header as corners

    entry = dict(corners.corner(corner))
    entry["temp"] = temperature
    entry["vdd"] = vdd
    entry["params"] = dict(entry.get("params", {}), vcore=vcore)
    if passive is not None:
        entry.update(res=passive, cap=passive, hbt=passive)
    folder = spice.ROOT / "build" / "work" / "ring" / name
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "corner.toml"
    lines = [f'[[corner]]\nname = "{corner}"\nprocess = "{entry["process"]}"',
             f'vdd = {vdd}\ntemp = {temperature}\nparams = {{vcore = {vcore}}}']
    lines += [f'{key} = "{entry[key]}"' for key in ("res", "cap", "hbt") if key in entry]
    limits.write_text("\n".join(lines) + "\n")
    header_path = folder / "header.spice"
    header_path.write_text(corners.header(corner, limits=limits))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{path}"\n' for path in spice.cell_netlists()))
    return spice.Setting(corner=name, header=header_path, netlist=netlist, folder=folder,
                         vdd=vdd, vcore=vcore, temp=temperature)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    parser.add_argument("--crossing", nargs=5, default=None,
                        metavar=("NAME", "TEMP", "VDD", "VCORE", "PASSIVE"),
                        help="run the --corner MOS at another temperature, supplies and passive corner")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="time steps times this, to check the bench against a finer run")
    args = parser.parse_args(argv)
    if args.crossing:
        name, temp, vdd, vcore, passive = args.crossing
        setting = crossing(name, args.corner or "tt", float(temp), float(vdd), float(vcore),
                           None if passive == "-" else passive)
    else:
        setting = spice.setting("osc", args.corner)
    low_v = SHARES[0] * setting.vcore
    high_v = SHARES[-1] * setting.vcore
    mid_v = SHARES[1] * setting.vcore
    extra = [(0, 0.0), (7, 0.0)]
    # band chosen at this corner's temperature, then the die heated or cooled to the other end
    other_temp = -40.0 if setting.temp > 60 else 105.0
    heated = [(DRIFT_BAND, mid_v - DRIFT_SPAN, other_temp), (DRIFT_BAND, mid_v + DRIFT_SPAN, other_temp)]
    frequencies, result = sweep(setting, extra=extra, heated=heated, step_scale=args.step_scale)

    failed = False
    bands = []
    for band in BANDS:
        low = frequencies[(band, round(low_v, 4))]
        mid = frequencies[(band, round(mid_v, 4))]
        high = frequencies[(band, round(high_v, 4))]
        for label, value in (("low", low), ("mid", mid), ("high", high)):
            if math.isnan(value):
                print(f"band {band}: no oscillation at the {label} vctrl", file=sys.stderr)
                failed = True
            else:
                spice.printed(f"f_b{band}_{label}_ghz", value / 1e9)
        if not failed:
            kvco = (high - low) / (high_v - low_v)
            spice.printed(f"kvco_b{band}_ghz_per_v", kvco / 1e9)
            spice.printed(f"kvco_b{band}_per_v", kvco / mid)
        bands.append((low, high))
    for band, vctrl in extra:
        value = frequencies[(band, round(vctrl, 4))]
        spice.printed(f"f_b{band}_vctrl0_ghz", 0.0 if math.isnan(value) else value / 1e9)
    stopped = sum(math.isnan(frequencies[(band, round(v, 4))]) for band, v in extra)
    spice.printed("stopped_at_vctrl0", stopped)
    target = frequencies[(DRIFT_BAND, round(mid_v, 4))]
    line = [frequencies[(band, round(v, 4), t)] for band, v, t in heated]
    moved = drift((mid_v - DRIFT_SPAN, mid_v + DRIFT_SPAN), line, target) - mid_v
    spice.printed("drift_temp_c", other_temp)
    spice.printed("drift_vctrl_mv", moved * 1e3)
    spice.printed("drift_vctrl_abs_mv", abs(moved) * 1e3)
    spice.printed("cpu_s", result.cpu_seconds)
    if failed:
        return 1
    chain = measure.band_chain(bands)
    spice.printed("low_ghz", chain["low"] / 1e9)
    spice.printed("high_ghz", chain["high"] / 1e9)
    spice.printed("overlap_pct", chain["overlap_pct"])
    for band, overlap in enumerate(chain["overlaps_pct"], start=1):
        spice.printed(f"overlap_b{band}_pct", overlap)
    return 0


if __name__ == "__main__":
    sys.exit(main())
