"""Loop bench: the whole transistor PLL from a preset band, vctrl and a 1 ns phase error."""
import argparse
import math
import sys

import numpy as np

from wimquad import measure, osc, spice
from wimquad.raw import read_raw

ROOT = spice.ROOT
RATE = 2.4e9
NDIV = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
REF_PERIOD = 10e-9
SCLK_PERIOD = 1 / 97.0123e6
PHASE_ERROR = 1e-9
HELD = 20
# the behavioural loop settles to 50 ps in 46 cycles at the measured gain; 60 leaves margin
SETTLE_CYCLES = 60
TIMING_RUN = 20e-9
STEPS_PER_CYCLE = 50
PHASES = ("c0", "c90", "c180", "c270")


def choose_band(setting):
    """Band whose vmid frequency is nearest the rate, then vctrl for the rate by interpolation."""
    mid = osc.SHARES[1]
    frequencies, _ = osc.sweep(setting, shares=(mid,))
    key = round(mid * setting.vcore, 4)
    usable = {band: frequencies[(band, key)] for band in osc.BANDS
              if not math.isnan(frequencies[(band, key)])}
    if not usable:
        raise measure.MeasureError("no band oscillates at vmid")
    band = min(usable, key=lambda item: abs(usable[item] - RATE))
    shares = (0.35, 0.45, 0.55, 0.65)
    curve, _ = osc.sweep(setting, bands=(band,), shares=shares)
    points = [(share * setting.vcore, curve[(band, round(share * setting.vcore, 4))]) for share in shares]
    points = [(v, f) for v, f in points if not math.isnan(f)]
    if len(points) < 2:
        raise measure.MeasureError(f"band {band} does not tune")
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError(f"band {band} does not rise with vctrl")
    vlock = float(np.interp(RATE, freqs, volts, left=math.nan, right=math.nan))
    if math.isnan(vlock):
        # beyond the curve: extrapolate from its nearer end
        slope = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
        end = 0 if RATE < freqs[0] else -1
        vlock = float(volts[end] + (RATE - freqs[end]) / slope)
    kvco = float((freqs[-1] - freqs[0]) / (volts[-1] - volts[0]))
    return band, vlock, kvco


def deck(setting, band, vlock, ref_delay, stop, ndiv=24):
    trim_nodes = " ".join(f"trim{phase}_{bit}" for phase in range(4) for bit in range(6))
    low, high = NDIV[ndiv]
    band_bits = [(band >> bit) & 1 for bit in range(3)]
    tmax = 1 / (STEPS_PER_CYCLE * RATE)
    lines = [
        "wimquad loop on transistors",
        f'.include "{setting.header}"',
        f'.include "{spice.STDCELLS}"',
        f'.include "{setting.netlist}"',
        f'.include "{ROOT / "cells" / "wimquad.spice"}"',
        "",
        "vdd vdd 0 {vdd}",
        "vcore vcore 0 {vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        "",
        "* reference and sampling clock through 200 ohm, 50 ps edges",
        f"vrefsrc refsrc 0 pulse(0 {{vcore}} {ref_delay:.6g} 50p 50p {REF_PERIOD / 2 - 50e-12:.6g} {REF_PERIOD:.6g})",
        "rref refsrc ref 200",
        f"vsclksrc sclksrc 0 pulse(0 {{vcore}} 3n 50p 50p {SCLK_PERIOD / 2 - 50e-12:.6g} {SCLK_PERIOD:.6g})",
        "rsclk sclksrc sclk 200",
        "",
        "* preset codes",
        "vhold hold 0 dc 0",
    ]
    lines += [f"vband{bit} band{bit} 0 dc {level * setting.vcore:.4f}" for bit, level in enumerate(band_bits)]
    lines += [f"vndiv0 ndiv0 0 dc {low * setting.vcore:.4f}", f"vndiv1 ndiv1 0 dc {high * setting.vcore:.4f}"]
    lines += [f"vtrim{phase}_{bit} trim{phase}_{bit} 0 dc 0" for phase in range(4) for bit in range(6)]
    lines += [
        "",
        f"xpll ref sclk iref hold band0 band1 band2 ndiv0 ndiv1 {trim_nodes}",
        "+ c0 c90 c180 c270 q0 q1 q2 q3 vctrl vdd vcore 0 wimquad",
    ]
    lines += [f"cload_{pin} {pin} 0 60f" for pin in PHASES]
    lines += [
        "",
        "* preset vctrl on both filter plates, and start the ring off its metastable point",
        f".ic v(vctrl)={vlock:.5f} v(xpll.xfilter.zero)={vlock:.5f} v(xpll.xosc.ip)={setting.vdd - 0.35:.3f}",
        ".options method=trap",
        ".save v(ref) v(xpll.fb) v(vctrl) v(c0) v(c90) v(c180) v(c270) v(q0) v(q1) v(q2) v(q3)"
        " v(xpll.sclk_buf) i(vdd) i(vcore)",
        ".control",
        "set filetype=binary",
        f"tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}",
        "write loop.raw v(ref) v(xpll.fb) v(vctrl) v(c0) v(c90) v(c180) v(c270) v(q0) v(q1)"
        " v(q2) v(q3) v(xpll.sclk_buf) i(vdd) i(vcore)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(data, setting, ref_start):
    """Lock, power, spacing, duty and sampler figures of one run."""
    time = data["time"]
    half_core = setting.vcore / 2
    half_vdd = setting.vdd / 2
    ref_edges = measure.crossings(time, data["v(ref)"], half_core, +1)
    ref_edges = ref_edges[ref_edges >= ref_start - 1e-12]
    fb_edges = measure.crossings(time, data["v(xpll.fb)"], half_core, +1)
    decision = measure.lock_decision(ref_edges, fb_edges, held_cycles=HELD)
    result = {
        "locked": decision["locked"],
        "slips": decision["slips"],
        "settle_ns": decision["settle"] * 1e9 if decision["locked"] else math.nan,
        "held_error_max_ps": decision["held_error_max"] * 1e12,
        "held_error_mean_ps": decision["held_error_mean"] * 1e12,
    }
    start, stop = ref_edges[-HELD - 1], ref_edges[-1]
    result["held_cycles"] = HELD
    rails = [(setting.vdd, data["i(vdd)"]), (setting.vcore, data["i(vcore)"])]
    result["power_mw"] = measure.supply_power(time, rails, start, stop) * 1e3
    result["power_vdd_mw"] = measure.supply_power(time, rails[:1], start, stop) * 1e3
    result["power_vcore_mw"] = measure.supply_power(time, rails[1:], start, stop) * 1e3
    inside = (time >= start) & (time <= stop)
    result["vctrl_v"] = float(np.mean(data["v(vctrl)"][inside]))

    # phases over the held cycles
    rising, falling = [], []
    for pin in PHASES:
        edges_up = measure.crossings(time, data[f"v({pin})"], half_vdd, +1)
        edges_down = measure.crossings(time, data[f"v({pin})"], half_vdd, -1)
        rising.append(edges_up[(edges_up >= start) & (edges_up <= stop)])
        falling.append(edges_down[(edges_down >= start) & (edges_down <= stop)])
    period = (rising[0][-1] - rising[0][0]) / (rising[0].size - 1)
    result["rate_ghz"] = 1e-9 / period
    spacings = measure.phase_spacings(rising, period)
    for pin, pin_next, spacing in zip(PHASES, PHASES[1:] + PHASES[:1], spacings):
        result[f"spacing_{pin}_{pin_next}_ps"] = spacing * 1e12
    result["spacing_error_ps"] = max(abs(s - period / 4) for s in spacings) * 1e12
    duties = [measure.duty_cycle(up, down) * 100 for up, down in zip(rising, falling)]
    for pin, duty in zip(PHASES, duties):
        result[f"duty_{pin}_pct"] = duty
    result["duty_low_pct"] = min(duties)
    result["duty_high_pct"] = max(duties)

    # sampler words, read just before each sampling edge, after the retiming edge
    sclk_edges = measure.crossings(time, data["v(xpll.sclk_buf)"], half_core, +1)
    sclk_edges = sclk_edges[(sclk_edges > start) & (sclk_edges <= stop)]
    bits = [data[f"v(q{index})"] for index in range(4)]
    words = measure.sampled_words(sclk_edges, time, bits, half_core, -100e-12)
    result["sampler_words"] = int(words.size)
    for word in sorted(set(words.tolist())):
        result[f"sampler_word_{word:x}"] = int(np.sum(words == word))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES + HELD,
                        help="reference cycles after the first reference edge")
    args = parser.parse_args(argv)
    setting = spice.setting("loop", args.corner)

    band, vlock, kvco = choose_band(setting)
    spice.printed("band", band)
    spice.printed("vctrl_preset_v", vlock)
    spice.printed("kvco_ghz_per_v", kvco / 1e9)

    # timing run: reference held low, so the first fb edge marks where the phase error starts
    timing = spice.run(deck(setting, band, vlock, ref_delay=1.0, stop=TIMING_RUN),
                       setting.folder / "timing", "loop")
    first = read_raw(setting.folder / "timing" / "loop.raw")
    fb_edges = measure.crossings(first["time"], first["v(xpll.fb)"], setting.vcore / 2, +1)
    fb_edges = fb_edges[fb_edges > 2e-9]
    if fb_edges.size == 0:
        raise measure.MeasureError("no feedback edge in the timing run")
    spice.printed("timing_run_cpu_s", timing.cpu_seconds)
    spice.printed("timing_run_steps", timing.timepoints)
    ref_start = float(fb_edges[0] - PHASE_ERROR)
    stop = ref_start + args.cycles * REF_PERIOD + REF_PERIOD / 4
    spice.printed("estimated_cpu_min", timing.cpu_seconds * stop / TIMING_RUN / 60)

    run = spice.run(deck(setting, band, vlock, ref_delay=ref_start, stop=stop),
                    setting.folder / "main", "loop")
    data = read_raw(setting.folder / "main" / "loop.raw")
    result = figures(data, setting, ref_start)
    for name, value in result.items():
        if not (isinstance(value, float) and math.isnan(value)):
            spice.printed(name, value)
    spice.printed("run_us", stop * 1e6)
    spice.printed("cpu_min", run.cpu_seconds / 60)
    spice.printed("time_steps", run.timepoints)
    return 0


if __name__ == "__main__":
    sys.exit(main())
