"""Loop bench: the transistor PLL from a preset band, vctrl and a 1 ns phase error.

A 20 ns run of the whole transistor deck is timed first. Where the whole run would take
longer than 30 CPU minutes, the specification's two-run form replaces it: the settling
run with the oscillator and dividers behavioural, fitted to this corner's tuning curve,
then ten reference cycles of the whole transistor deck started in lock.
"""
import argparse
import math
import sys

import numpy as np

from wimquad import measure, osc, spice
from wimquad.raw import read_raw

RATE = 2.4e9
N = 24
NDIV = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
REF_PERIOD = 10e-9
SCLK_PERIOD = 1 / 97.0123e6
PHASE_ERROR = 1e-9
HELD = 20
# the behavioural loop settles to 50 ps in 46 cycles at the measured gain; 60 leaves margin
SETTLE_CYCLES = 60
TIMING_RUN = 20e-9
STEPS_PER_CYCLE = 50
WHOLE_RUN_LIMIT_MIN = 30
# the transistor cycles of the two-run form start about 50 ps off at the pin, inside the
# lock window; the pin crosses vcore/2 some 28 ps after the source's edge starts
IN_LOCK_ERROR = 80e-12
IN_LOCK_WINDOW = 1e-9
IN_LOCK_CYCLES = 10
PHASES = ("c0", "c90", "c180", "c270")
TRIMS = " ".join(f"trim{phase}_{bit}" for phase in range(4) for bit in range(6))
CURVE_SHARES = (0.35, 0.45, 0.55, 0.65)


def choose_band(setting):
    """Band whose vmid frequency is nearest the rate, its tuning curve, and vctrl at the rate."""
    mid = osc.SHARES[1]
    frequencies, _ = osc.sweep(setting, shares=(mid,))
    key = round(mid * setting.vcore, 4)
    usable = {band: frequencies[(band, key)] for band in osc.BANDS
              if not math.isnan(frequencies[(band, key)])}
    if not usable:
        raise measure.MeasureError("no band oscillates at vmid")
    band = min(usable, key=lambda item: abs(usable[item] - RATE))
    curve, _ = osc.sweep(setting, bands=(band,), shares=CURVE_SHARES)
    points = [(share * setting.vcore, curve[(band, round(share * setting.vcore, 4))])
              for share in CURVE_SHARES]
    points.append((mid * setting.vcore, usable[band]))
    points = sorted((v, f) for v, f in points if not math.isnan(f))
    if len(points) < 3:
        raise measure.MeasureError(f"band {band} does not tune")
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError(f"band {band} does not rise with vctrl")
    return band, volts, freqs


def vctrl_at(rate, volts, freqs):
    """vctrl for a frequency on a rising tuning curve, extrapolated from its nearer end."""
    if freqs[0] <= rate <= freqs[-1]:
        return float(np.interp(rate, freqs, volts))
    end = 0 if rate < freqs[0] else -1
    near = 1 if end == 0 else -2
    slope = (freqs[end] - freqs[near]) / (volts[end] - volts[near])
    return float(volts[end] + (rate - freqs[end]) / slope)


def reference_source(edges, vcore, edge=50e-12):
    """Reference source with rising edges at the given times, 50 ps edges, high half a period."""
    if len(edges) == 0:
        return "vrefsrc refsrc 0 dc 0"
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else rise + REF_PERIOD
        high = min(REF_PERIOD / 2, (following - rise) / 2)
        if high <= 2 * edge or rise <= points[-1][0]:
            raise measure.MeasureError("reference edges are too close together")
        points += [(rise, 0.0), (rise + edge, vcore), (rise + high, vcore), (rise + high + edge, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vrefsrc refsrc 0 pwl({text})"


def periodic(first, stop):
    """Reference edges every period from first to stop."""
    return list(np.arange(first, stop, REF_PERIOD))


def sources(setting, ref_edges, sclk=True):
    """Supplies, iref, the reference and, with sclk, the sampling clock, through 200 ohm with 50 ps edges."""
    half_sclk = SCLK_PERIOD / 2 - 50e-12
    lines = [
        "vdd vdd 0 {vdd}",
        "vcore vcore 0 {vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        "",
        "* reference and sampling clock through 200 ohm, 50 ps edges",
        reference_source(ref_edges, setting.vcore),
        "rref refsrc ref 200",
    ]
    if sclk:
        lines += [
            f"vsclksrc sclksrc 0 pulse(0 {{vcore}} 3n 50p 50p {half_sclk:.6g} {SCLK_PERIOD:.6g})",
            "rsclk sclksrc sclk 200",
        ]
    return lines


def deck(setting, band, vlock, ref_edges, stop, ndiv=N, nodeset=(), save_all=False, forced=False):
    """The whole transistor deck, preset at vlock, with reference rising edges at ref_edges.

    forced holds vctrl at vlock with a source in place of the preset, for an operating point.
    """
    low, high = NDIV[ndiv]
    band_bits = [(band >> bit) & 1 for bit in range(3)]
    tmax = 1 / (STEPS_PER_CYCLE * RATE)
    vectors = ("v(ref) v(xpll.fb) v(vctrl) v(xpll.xfilter.zero) v(c0) v(c90) v(c180) v(c270)"
               " v(q0) v(q1) v(q2) v(q3) v(xpll.sclk_buf) i(vdd) i(vcore)")
    lines = [
        "wimquad loop on transistors",
        *spice.includes(setting),
        "",
    ]
    lines += sources(setting, ref_edges)
    lines += ["", "* preset codes", "vhold hold 0 dc 0"]
    lines += [f"vband{bit} band{bit} 0 dc {level * setting.vcore:.4f}" for bit, level in enumerate(band_bits)]
    lines += [f"vndiv0 ndiv0 0 dc {low * setting.vcore:.4f}", f"vndiv1 ndiv1 0 dc {high * setting.vcore:.4f}"]
    lines += [f"vtrim{phase}_{bit} trim{phase}_{bit} 0 dc 0" for phase in range(4) for bit in range(6)]
    lines += [
        "",
        f"xpll ref sclk iref hold band0 band1 band2 ndiv0 ndiv1 {TRIMS}",
        "+ c0 c90 c180 c270 q0 q1 q2 q3 vctrl vdd vcore 0 wimquad",
    ]
    lines += [f"cload_{pin} {pin} 0 60f" for pin in PHASES]
    # the static divider's clocked stages sit half on at their trip points, where the solver
    # fails; start it at count 1111 with its input stage resolved, so that fb starts low
    # and rises first after four input cycles, once the ring runs
    high = f"{setting.vcore:.3f}"
    lines += [
        "",
        "* preset divider state",
        f".ic v(xpll.xdivn.clk)=0 v(xpll.xdivn.clkb)={high} v(xpll.xdivn.square_p)={high}"
        " v(xpll.xdivn.square_n)=0",
        f".ic v(xpll.xdivn.q1n)=0 v(xpll.xdivn.q2)={high} v(xpll.xdivn.q3n)=0 v(xpll.xdivn.q4)={high}",
    ]
    if forced:
        lines += ["", f"vforce vctrl 0 dc {vlock:.5f}"]
    else:
        lines += [
            "",
            "* preset vctrl on both filter plates, and the detector with up and dn low",
            f".ic v(vctrl)={vlock:.5f} v(xpll.xfilter.zero)={vlock:.5f}",
            f".ic v(xpll.xpfd.state_up)={setting.vcore:.3f} v(xpll.xpfd.state_dn)={setting.vcore:.3f}",
        ]
    lines += [
        *nodeset,
        ".options method=trap",
        ".save all" if save_all else f".save {vectors}",
        ".control",
        "set filetype=binary",
        f"tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}",
        "write loop.raw all" if save_all else f"write loop.raw {vectors}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settling_deck(setting, volts, freqs, vlock, ref_delay, stop, ndiv=N):
    """Transistor detector, pump, filter and V-to-I; ring and dividers as one phase integrator.

    The integrator counts fb cycles at the corner's tuning curve divided by N, so fb rises
    when its voltage passes a whole number. It starts 1 ns of fb phase before that.
    """
    table = ", ".join(f"{v:.5f}, {f / ndiv:.6g}" for v, f in zip(volts, freqs))
    start_phase = 1.0 - (ref_delay + PHASE_ERROR) / REF_PERIOD
    start_phase -= math.floor(start_phase)
    lines = [
        "wimquad settling run, oscillator and dividers behavioural",
        *spice.includes(setting, top=False),
        "",
    ]
    lines += sources(setting, periodic(ref_delay, stop), sclk=False)
    lines += [
        "",
        "xpfd ref fb up upb dn dnb vcore 0 pfd",
        "xpump up upb dn dnb 0 ipump vctrl vcore 0 pump",
        "xfilter vctrl 0 filter",
        "xv2i vctrl iref ipump itune ilatch vcore 0 v2i",
        "",
        "* the top's routes on these nets",
        "cw_ref ref 0 10f",
        "cw_fb fb 0 20f",
        "cw_up up 0 6f",
        "cw_upb upb 0 6f",
        "cw_dn dn 0 6f",
        "cw_dnb dnb 0 6f",
        "cw_ipump ipump 0 10f",
        "cw_vctrl vctrl 0 30f",
        "",
        "* oscillator and dividers: fb cycles from the tuning curve of the chosen band",
        f"bphase 0 phase i = pwl(v(vctrl), {table})",
        "cphase phase 0 1",
        "bfb fb 0 v = {vcore} * (0.5 + 0.5 * tanh(40 * sin(2 * pi * v(phase))))",
        "",
        f".ic v(vctrl)={vlock:.5f} v(xfilter.zero)={vlock:.5f} v(phase)={start_phase:.6f}",
        f".ic v(xpfd.state_up)={setting.vcore:.3f} v(xpfd.state_dn)={setting.vcore:.3f}",
        ".options method=trap",
        ".save v(ref) v(fb) v(vctrl) v(xfilter.zero)",
        ".control",
        "set filetype=binary",
        f"tran 10p {stop:.6g} 0 20p",
        "write settling.raw v(ref) v(fb) v(vctrl) v(xfilter.zero)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def lock_figures(data, setting, ref_start, fb_name, held=HELD):
    time = data["time"]
    half_core = setting.vcore / 2
    ref_edges = measure.crossings(time, data["v(ref)"], half_core, +1)
    ref_edges = ref_edges[ref_edges >= ref_start - 1e-12]
    fb_edges = measure.crossings(time, data[fb_name], half_core, +1)
    decision = measure.lock_decision(ref_edges, fb_edges, held_cycles=held)
    figures = {
        "locked": decision["locked"],
        "slips": decision["slips"],
        "settle_ns": decision["settle"] * 1e9 if decision["locked"] else math.nan,
        "held_error_max_ps": decision["held_error_max"] * 1e12,
        "held_error_mean_ps": decision["held_error_mean"] * 1e12,
    }
    return figures, ref_edges, fb_edges, decision["errors"]


def phase_figures(data, setting, start, stop):
    """Power, spacings, duty cycles and sampler words between two times."""
    time = data["time"]
    half_core = setting.vcore / 2
    half_vdd = setting.vdd / 2
    result = {}
    rails = [(setting.vdd, data["i(vdd)"]), (setting.vcore, data["i(vcore)"])]
    result["power_mw"] = measure.supply_power(time, rails, start, stop) * 1e3
    result["power_vdd_mw"] = measure.supply_power(time, rails[:1], start, stop) * 1e3
    result["power_vcore_mw"] = measure.supply_power(time, rails[1:], start, stop) * 1e3
    inside = (time >= start) & (time <= stop)
    result["vctrl_v"] = float(np.mean(data["v(vctrl)"][inside]))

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

    # words read just before each sampling edge, after the retiming edge
    sclk_edges = measure.crossings(time, data["v(xpll.sclk_buf)"], half_core, +1)
    sclk_edges = sclk_edges[(sclk_edges > start) & (sclk_edges <= stop)]
    bits = [data[f"v(q{index})"] for index in range(4)]
    words = measure.sampled_words(sclk_edges, time, bits, half_core, -100e-12)
    result["sampler_words"] = int(words.size)
    for word in sorted(set(words.tolist())):
        result[f"sampler_word_{word:x}"] = int(np.sum(words == word))
    return result


def in_lock_check(errors, counts, ndiv, c1_start, c1_end, window=50e-12, tail=5):
    """Decision on the transistor cycles of the two-run form.

    They start with fb lagging ref inside the lock window. They pass when every fb period
    holds exactly ndiv oscillator cycles, the filter's integrating plate rises (a lagging
    fb must speed the oscillator up), the error shrinks, and the last `tail` errors lie
    within the window.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.size < tail + 1 or counts.size == 0:
        raise measure.MeasureError("too few cycles for the in-lock check")
    count_ok = bool(np.all(counts == ndiv))
    sign_ok = bool(errors[0] > 0 and c1_end > c1_start and abs(errors[-1]) < abs(errors[0]))
    tail_errors = errors[-tail:]
    held_ok = bool(np.all(np.isfinite(tail_errors)) and np.all(np.abs(tail_errors) <= window))
    return {"count_ok": int(count_ok), "sign_ok": int(sign_ok), "held_ok": int(held_ok),
            "passed": int(count_ok and sign_ok and held_ok)}


def whole_deck_run(setting, band, vlock, ref_edges, stop, folder, nodeset=(), save_all=False,
                   forced=False):
    """Run the whole deck; an operating point that fell back to a transient start fails,
    because that start drops the preset."""
    text = deck(setting, band, vlock, ref_edges, stop, nodeset=nodeset, save_all=save_all, forced=forced)
    run = spice.run(text, folder, "loop")
    if "Transient op started" in run.log:
        raise spice.SimulationError(f"{folder}: the operating point did not converge with the preset")
    return run


def operating_point(setting, band, vlock, folder):
    """.nodeset lines from the preset operating point of the whole deck.

    The ring's only operating point is its metastable balance, and the solver found it
    only by chance with vctrl free behind its preset. With vctrl held by a source and the
    divider preset it converges; handed to every later run as its starting guess, the
    preset operating point then converges at once.
    """
    whole_deck_run(setting, band, vlock, [], 1e-13, folder, save_all=True, forced=True)
    data = read_raw(folder / "loop.raw")
    return [f".nodeset {name}={values[0]:.6g}" for name, values in data.items()
            if name.startswith("v(") and "#" not in name]


def first_fb_edge(folder, setting, after):
    data = read_raw(folder / "loop.raw")
    fb_edges = measure.crossings(data["time"], data["v(xpll.fb)"], setting.vcore / 2, +1)
    fb_edges = fb_edges[fb_edges > after]
    if fb_edges.size == 0:
        raise measure.MeasureError(f"no feedback edge after {after:g} s in {folder}")
    return float(fb_edges[0])


def timing_run(setting, band, vlock, folder, nodeset):
    """Time 20 ns of the whole deck, and find the divider's first two fb edges.

    The dividers start from an arbitrary count, so the second fb edge can follow the first
    by a few nanoseconds. A detector left waiting between them would pump for that long, so
    the reference gets one edge just before the first fb edge, and the preset phase error
    starts at the second. The first run, with no reference, gives the first edge; a second
    run, with that reference edge alone, gives the second.
    """
    run = whole_deck_run(setting, band, vlock, [], TIMING_RUN, folder / "first", nodeset)
    first = first_fb_edge(folder / "first", setting, 1e-9)
    start = first - IN_LOCK_ERROR
    whole_deck_run(setting, band, vlock, [start], first + 1.5 * REF_PERIOD, folder / "second", nodeset)
    second = first_fb_edge(folder / "second", setting, first + 0.5e-9)
    return run, start, second


def report(figures, prefix=""):
    for name, value in figures.items():
        if not (isinstance(value, float) and math.isnan(value)):
            spice.printed(prefix + name, value)


def whole_run(setting, band, vlock, start, ref_start, cycles, nodeset):
    stop = ref_start + cycles * REF_PERIOD + REF_PERIOD / 4
    edges = [start] + periodic(ref_start, stop)
    run = whole_deck_run(setting, band, vlock, edges, stop, setting.folder / "main", nodeset)
    data = read_raw(setting.folder / "main" / "loop.raw")
    figures, ref_edges, _, _ = lock_figures(data, setting, ref_start, "v(xpll.fb)")
    figures.update(phase_figures(data, setting, ref_edges[-HELD - 1], ref_edges[-1]))
    figures["run_us"] = stop * 1e6
    figures["cpu_min"] = run.cpu_seconds / 60
    figures["time_steps"] = run.timepoints
    return figures


def two_runs(setting, band, volts, freqs, vlock, cycles, nodeset):
    """The settling run, then ten transistor cycles started in lock; figures name their run."""
    # fb must start low: a falling fb before the first reference edge can set the detector's dn
    ref_start = 1e-9
    stop = ref_start + cycles * REF_PERIOD + REF_PERIOD / 4
    settling = spice.run(settling_deck(setting, volts, freqs, vlock, ref_start, stop),
                         setting.folder / "settling", "settling")
    data = read_raw(setting.folder / "settling" / "settling.raw")
    figures, ref_edges, _, _ = lock_figures(data, setting, ref_start, "v(fb)")
    held = (data["time"] >= ref_edges[-HELD - 1]) & (data["time"] <= ref_edges[-1])
    vlock_settled = float(np.mean(data["v(xfilter.zero)"][held]))
    result = {f"settling_{name}": value for name, value in figures.items()}
    result["settling_vctrl_v"] = vlock_settled
    result["settling_cpu_min"] = settling.cpu_seconds / 60

    # transistor cycles, preset at the settled vctrl, fb 50 ps behind ref
    timing, start, second_fb = timing_run(setting, band, vlock_settled, setting.folder / "timing_in_lock",
                                          nodeset)
    result["in_lock_timing_cpu_min"] = timing.cpu_seconds / 60
    ref_start = second_fb - IN_LOCK_ERROR
    stop = ref_start + IN_LOCK_CYCLES * REF_PERIOD + REF_PERIOD / 4
    edges = [start] + periodic(ref_start, stop)
    run = whole_deck_run(setting, band, vlock_settled, edges, stop, setting.folder / "in_lock", nodeset)
    data = read_raw(setting.folder / "in_lock" / "loop.raw")
    time = data["time"]
    half_core = setting.vcore / 2
    ref_edges = measure.crossings(time, data["v(ref)"], half_core, +1)
    ref_edges = ref_edges[ref_edges >= ref_start - 1e-12]
    fb_edges = measure.crossings(time, data["v(xpll.fb)"], half_core, +1)
    # the divider's start-up edge lies before the first periodic reference edge; leave it out
    fb_edges = fb_edges[fb_edges >= ref_edges[0] - IN_LOCK_WINDOW]
    errors, slips, _ = measure.phase_errors(ref_edges, fb_edges)
    c0_edges = measure.crossings(time, data["v(c0)"], setting.vdd / 2, +1)
    counts = measure.counts_between(fb_edges, c0_edges)
    plate = np.interp([ref_edges[0], ref_edges[-1]], time, data["v(xpll.xfilter.zero)"])
    check = in_lock_check(errors, counts, N, float(plate[0]), float(plate[1]))
    result.update({f"in_lock_{name}": value for name, value in check.items()})
    result["in_lock_slips"] = slips
    result["in_lock_first_error_ps"] = float(errors[0]) * 1e12
    result["in_lock_last_error_ps"] = float(errors[-1]) * 1e12
    result["in_lock_counts_min"] = int(np.min(counts))
    result["in_lock_counts_max"] = int(np.max(counts))
    result.update({f"in_lock_{name}": value for name, value in
                   phase_figures(data, setting, ref_edges[0], ref_edges[-1]).items()})
    result["in_lock_cpu_min"] = run.cpu_seconds / 60
    result["in_lock_time_steps"] = run.timepoints

    # the rows read these names
    result["locked"] = int(figures["locked"] == 1 and check["passed"] == 1)
    result["power_mw"] = result["in_lock_power_mw"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES + HELD,
                        help="reference cycles after the first reference edge")
    parser.add_argument("--form", choices=("auto", "whole", "two"), default="auto",
                        help="whole transistor run, two-run form, or chosen by the timing run")
    args = parser.parse_args(argv)
    setting = spice.setting("loop", args.corner)

    band, volts, freqs = choose_band(setting)
    vlock = vctrl_at(RATE, volts, freqs)
    spice.printed("band", band)
    spice.printed("vctrl_preset_v", vlock)
    spice.printed("kvco_ghz_per_v", (freqs[-1] - freqs[0]) / (volts[-1] - volts[0]) / 1e9)

    # timing run: reference held low, so the first fb edge marks where the phase error starts
    nodeset = operating_point(setting, band, vlock, setting.folder / "operating_point")
    timing, start, second_fb = timing_run(setting, band, vlock, setting.folder / "timing", nodeset)
    ref_start = second_fb - PHASE_ERROR
    stop = ref_start + args.cycles * REF_PERIOD + REF_PERIOD / 4
    estimate = timing.cpu_seconds * stop / TIMING_RUN / 60
    spice.printed("timing_run_cpu_min", timing.cpu_seconds / 60)
    spice.printed("timing_run_steps", timing.timepoints)
    spice.printed("whole_run_estimate_cpu_min", estimate)

    whole = args.form == "whole" or (args.form == "auto" and estimate <= WHOLE_RUN_LIMIT_MIN)
    if whole:
        spice.printed("form", 1)
        report(whole_run(setting, band, vlock, start, ref_start, args.cycles, nodeset))
    else:
        spice.printed("form", 2)
        report(two_runs(setting, band, volts, freqs, vlock, args.cycles, nodeset))
    return 0


if __name__ == "__main__":
    sys.exit(main())
