"""Model and loop benches: this corner's block fits and the loop model, then the
transistor loop from a preset band, vctrl and a 1 ns phase error, against the model.

The whole transistor deck's forced run is timed first. Where the whole run would take
longer than 30 CPU minutes, the specification's two-run form replaces it: the settling
run with the oscillator and dividers behavioural, fitted to this corner's tuning curve,
then ten reference cycles of the whole transistor deck started in lock.
"""
import argparse
import dataclasses
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import compare
from model import loop as model_loop
from model import noise as model_noise
from model import params as model_params
from model import spur as model_spur
from model.plant import Plant
from wimquad import fit, measure, noise, spice
from wimquad.raw import read_raw

RATES = (24, 28, 32)
NDIV = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
REF_PERIOD = 10e-9
SCLK_PERIOD = 1 / 97.0123e6
PHASE_ERROR = 1e-9
HELD = 20
LOCK_WINDOW = 50e-12
# the run settles for as long as the model takes to stay within half the lock window, so
# that the deck may trail the model by 25 ps when the held cycles start
SETTLE_ERROR = LOCK_WINDOW / 2
# settling and held cycles together, beyond which the bench stops
MAX_RUN_CYCLES = 200
STEPS_PER_CYCLE = 50
WHOLE_RUN_LIMIT_MIN = 30
# the transistor cycles of the two-run form start about 100 ps off at the pin, inside the
# detector's linear range and the lock window; the pin crosses vcore/2 some 28 ps after the
# source's edge starts, and the first reference pulse moves fb about 8 ps earlier
IN_LOCK_ERROR = 135e-12
IN_LOCK_WINDOW = 1e-9
IN_LOCK_CYCLES = 10
PHASES = ("c0", "c90", "c180", "c270")
TRIMS = " ".join(f"trim{phase}_{bit}" for phase in range(4) for bit in range(6))
# the forced-vctrl run measures the ring over its last half, after a start-up of about 5 ns
FORCED_RUN = 16e-9
# lock time limit of the logic's cold start, simulated time
LOCK_LIMIT_US = 40.0


def rate_ratio(text=None):
    """Division ratio of the rate a row asks for (SIGNOFF_RATE_GHZ), 2.4 GHz when unset."""
    text = os.environ.get("SIGNOFF_RATE_GHZ", "2.4") if text is None else text
    try:
        rate = float(text)
    except ValueError:
        raise measure.MeasureError(f"rate {text!r} is not a number") from None
    n = round(rate * 10)
    if n not in NDIV or abs(rate * 10 - n) > 1e-6:
        raise measure.MeasureError(f"rate {text} GHz is not 2.4, 2.8 or 3.2")
    return n


def band_curve(fitted, band):
    curve = fitted["bands"][str(band)]
    return np.array(curve["vctrl_v"]), np.array(curve["f_hz"])


def slope_at(volts, freqs, vctrl):
    """Local slope of a tuning curve from its two nearest points."""
    index = int(np.clip(np.searchsorted(volts, vctrl), 1, volts.size - 1))
    return float((freqs[index] - freqs[index - 1]) / (volts[index] - volts[index - 1]))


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


def deck(setting, n, band, vlock, ref_edges, stop, nodeset=(), save_all=False, forced=False):
    """The whole transistor deck, preset at vlock, with reference rising edges at ref_edges.

    forced holds vctrl at vlock with a source in place of the preset, for an operating point.
    """
    low, high = NDIV[n]
    band_bits = [(band >> bit) & 1 for bit in range(3)]
    tmax = 1 / (STEPS_PER_CYCLE * n / REF_PERIOD)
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
        "* preset divider state, its input stage on vdd",
        f".ic v(xpll.xdivn.clk)=0 v(xpll.xdivn.clkb)={high} v(xpll.xdivn.square_p)={setting.vdd:.3f}"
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


def settling_deck(setting, n, volts, freqs, vlock, ref_delay, stop):
    """Transistor detector, pump, filter and V-to-I; ring and dividers as one phase integrator.

    The integrator counts fb cycles at the corner's tuning curve divided by N, so fb rises
    when its voltage passes a whole number. It starts 1 ns of fb phase before that.
    """
    table = ", ".join(f"{v:.5f}, {f / n:.6g}" for v, f in zip(volts, freqs))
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
    decision = measure.lock_decision(ref_edges, fb_edges, held_cycles=held, window=LOCK_WINDOW)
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


def whole_deck_run(setting, n, band, vlock, ref_edges, stop, folder, nodeset=(), save_all=False,
                   forced=False):
    """Run the whole deck; an operating point that fell back to a transient start fails,
    because that start drops the preset."""
    text = deck(setting, n, band, vlock, ref_edges, stop, nodeset=nodeset, save_all=save_all, forced=forced)
    run = spice.run(text, folder, "loop")
    if "Transient op started" in run.log:
        raise spice.SimulationError(f"{folder}: the operating point did not converge with the preset")
    return run


def operating_point(setting, n, band, vlock, folder):
    """.nodeset lines from the preset operating point of the whole deck.

    The ring's only operating point is its metastable balance, and the solver found it
    only by chance with vctrl free behind its preset. With vctrl held by a source and the
    divider preset it converges; handed to every later run as its starting guess, the
    preset operating point then converges at once.
    """
    whole_deck_run(setting, n, band, vlock, [], 1e-13, folder, save_all=True, forced=True)
    data = read_raw(folder / "loop.raw")
    return [f".nodeset {name}={values[0]:.6g}" for name, values in data.items()
            if name.startswith("v(") and "#" not in name]


def forced_frequency(setting, n, band, vctrl, folder, nodeset):
    """Ring frequency of the whole deck with vctrl held by a source, at the loop's own step."""
    run = whole_deck_run(setting, n, band, vctrl, [], FORCED_RUN, folder, nodeset, forced=True)
    data = read_raw(folder / "loop.raw")
    edges = measure.crossings(data["time"], data["v(c0)"], setting.vdd / 2, +1)
    edges = edges[edges >= FORCED_RUN / 2]
    if edges.size < 4:
        raise measure.MeasureError(f"{folder}: the ring gives {edges.size} edges in the forced run")
    return float((edges.size - 1) / (edges[-1] - edges[0])), run


def fb_edges_after(folder, setting, after, count=1):
    data = read_raw(folder / "loop.raw")
    fb_edges = measure.crossings(data["time"], data["v(xpll.fb)"], setting.vcore / 2, +1)
    fb_edges = fb_edges[fb_edges > after]
    if fb_edges.size < count:
        raise measure.MeasureError(f"{fb_edges.size} feedback edges after {after:g} s in {folder}, "
                                   f"{count} needed")
    return [float(edge) for edge in fb_edges[:count]]


def fb_timing(folder, setting, ring_hz, target_hz):
    """Reference edge just before the first fb edge, and the second fb edge, for the deck
    preset at the rate, from the forced run's fb edges.

    The dividers start from an arbitrary count, so the second fb edge can follow the first
    by a few nanoseconds. A detector left waiting between them would pump for that long, so
    the reference gets one edge just before the first fb edge, and the preset phase error
    starts at the second. The first edge moves by about 1 ps with the preset step, and the
    time to the second scales with the ring's period. The detector's pulse at that first
    reference edge moves the second edge by about -8 ps, which the in-lock cycles' measured
    first error takes up.
    """
    first, second = fb_edges_after(folder, setting, 1e-9, count=2)
    return first - IN_LOCK_ERROR, first + (second - first) * ring_hz / target_hz


def report(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, (int, float)) and not (isinstance(value, float) and math.isnan(value)):
            spice.printed(prefix + name, value)


def sampled_before(time, value, edges, before=0.1e-9):
    """A node's value just before each edge, where the detector is idle."""
    return np.interp(np.asarray(edges) - before, time, value)


def ripple_at_reference(time, value, start, stop, frequency=1 / REF_PERIOD):
    """Amplitude of a node's component at the reference frequency between two times,
    its straight-line trend removed first."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if t.size < 10 or stop - start < 0.99 / frequency:
        raise measure.MeasureError("too short a span for the ripple at the reference frequency")
    v = v - np.polyval(np.polyfit(t, v, 1), t)
    phasor = np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t)
    return float(2 * abs(phasor) / (t[-1] - t[0]))


def model_prediction(p, n, band, vctrl, plate, first_error, samples):
    """The model from a run's own state at its first reference edge: the C1 plate and the
    phase error at that edge and the samples - 1 edges that follow it."""
    plant = Plant(p, vctrl=vctrl, c1=plate, phase_s=first_error, ring_noise=False)
    plates, fb_edges = [plate], []
    for _ in range(samples):
        start = plant.time_s
        fb_edges += [start + edge for edge in plant.ref_cycle(False, band, n)]
        plates.append(plant.c1)
    time = np.arange(samples) * p.period_s
    errors, _, _ = measure.phase_errors(time, fb_edges)
    # a leading fb has its first edge before the run starts
    errors[0] = first_error
    return time, np.array(plates[:samples]), errors


def agreement(p, n, band, data, ref_edges, errors, vctrl_name, plate_name, prefix=""):
    """model_error_pct of one run on the C1 plate and model_phase_error_pct on the phase
    error, with the deck's and the model's phase error at every reference edge.

    The model starts from the deck's vctrl, C1 plate and phase error at the first reference
    edge. The plate, not vctrl, is the row's figure, because vctrl just before a reference
    edge sits inside the dn pulse of a leading fb edge in one and outside it in the other.
    A run with a slipped cycle gets no phase figure; its slips and locked show it.
    """
    edges = np.asarray(ref_edges)
    if not math.isfinite(errors[0]):
        raise measure.MeasureError("no phase error at the first reference edge")
    vctrl = float(sampled_before(data["time"], data[vctrl_name], edges[:1])[0])
    measured = sampled_before(data["time"], data[plate_name], edges)
    model_time, model_plate, model_errors = model_prediction(p, n, band, vctrl, float(measured[0]),
                                                             float(errors[0]), edges.size)
    figures = {}
    for index, (deck_error, model_error) in enumerate(zip(errors, model_errors)):
        figures[f"{prefix}error_ps_{index}"] = deck_error * 1e12
        figures[f"{prefix}model_error_ps_{index}"] = model_error * 1e12
    figures[f"{prefix}model_error_pct"] = compare.response_error_pct(model_time, model_plate,
                                                                     edges - edges[0], measured)
    deck_errors = np.asarray(errors, dtype=float)
    phase = math.nan
    if np.all(np.isfinite(deck_errors)) and np.all(np.isfinite(model_errors)):
        phase = compare.response_error_pct(model_time, model_errors, edges - edges[0], deck_errors)
    figures[f"{prefix}model_phase_error_pct"] = phase
    return figures


def scaled_band(fitted, band, factor):
    """The model with one band's tuning curve scaled, so that it runs at the whole deck's
    measured frequency."""
    source = json.loads(json.dumps(fitted))
    curve = source["bands"][str(band)]
    curve["f_hz"] = [value * factor for value in curve["f_hz"]]
    return model_params.from_dict(source)


def search_band(setting, n):
    """The band the search keeps: its vmid frequency nearest the rate, from one tuning run of
    every band at vmid."""
    bands, cpu = fit.kvco(dataclasses.replace(setting, folder=setting.folder / "bands"), range(8),
                          shares=(0.5,), least_points=1)
    target = n / REF_PERIOD
    mids = {int(band): curve["f_hz"][0] for band, curve in bands.items()}
    return min(mids, key=lambda band: abs(mids[band] - target)), cpu


def whole_run(setting, n, band, vlock, start, ref_start, cycles, nodeset, p_deck):
    stop = ref_start + cycles * REF_PERIOD + REF_PERIOD / 4
    edges = [start] + periodic(ref_start, stop)
    run = whole_deck_run(setting, n, band, vlock, edges, stop, setting.folder / "main", nodeset)
    data = read_raw(setting.folder / "main" / "loop.raw")
    figures, ref_edges, _, errors = lock_figures(data, setting, ref_start, "v(xpll.fb)")
    figures.update(phase_figures(data, setting, ref_edges[-HELD - 1], ref_edges[-1]))
    figures.update(agreement(p_deck, n, band, data, ref_edges, errors, "v(vctrl)", "v(xpll.xfilter.zero)"))
    ripple = ripple_at_reference(data["time"], data["v(vctrl)"], ref_edges[-HELD - 1], ref_edges[-1])
    figures.update(ripple_figures(p_deck, band, vlock, ripple))
    figures.update(model_ripple_figures(p_deck, n, band, vlock, data, ref_edges[-HELD - 1:], errors[-HELD - 1:],
                                        "v(xpll.xfilter.zero)"))
    figures["run_us"] = stop * 1e6
    figures["main_cpu_min"] = run.cpu_seconds / 60
    figures["main_time_steps"] = run.timepoints
    return figures


def ripple_figures(p, band, vctrl, ripple):
    """The vctrl ripple at the reference frequency and the spur that it gives, beside the model's."""
    kvco = p.kvco_hz_per_v(band, vctrl)
    beta = kvco * ripple * REF_PERIOD
    return {
        "vctrl_ripple_mv": ripple * 1e3,
        "ripple_spur_dbc": 20 * math.log10(beta / 2) if beta > 0 else -math.inf,
    }


def model_ripple_figures(p, n, band, vlock, data, edges, errors, plate_name):
    """ripple_figures of the model's vctrl over the same reference edges, driven by the deck's
    own phase errors from the deck's own filter state half a period before the first edge."""
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        return {}
    vctrl, plate = (float(sampled_before(data["time"], data[name], edges[:1], REF_PERIOD / 2)[0])
                    for name in ("v(vctrl)", plate_name))
    time, wave = model_spur.sequence_vctrl(p, n, vctrl, plate, errors)
    ripple = ripple_at_reference(time, wave, 0.0, (errors.size - 1) * REF_PERIOD)
    return {f"model_{name}": value for name, value in ripple_figures(p, band, vlock, ripple).items()}


def model_table(p, band, volts, points=61):
    """The model's tuning curve of one band on a fine grid over the fitted span, for the
    settling run's oscillator. The fitted points alone would give it straight segments where
    the model's curve bends, about 300 ppm apart near the preset at fast."""
    grid = np.linspace(volts[0], volts[-1], points)
    return grid, np.array([float(p.ring_hz(band, vctrl)) for vctrl in grid])


def run_cycles(p, n, band, vpreset, limit=MAX_RUN_CYCLES):
    """Reference cycles of the settling run: the model's own settling to SETTLE_ERROR from
    the run's preset and phase error, then the held cycles."""
    if band not in p.bands:
        raise measure.MeasureError(f"the model holds no tuning curve for band {band}")
    try:
        settle = model_loop.settling_time_s(p, n, band, vpreset, vpreset, PHASE_ERROR,
                                            tolerance_s=SETTLE_ERROR, cycles=limit + HELD)
        cycles = round(settle / p.period_s) + HELD
    except ValueError:
        cycles = None
    if cycles is None or cycles > limit:
        static = model_spur.static_error_s(p, vpreset, n)
        raise measure.MeasureError(
            f"the model at N = {n} does not stay within {SETTLE_ERROR * 1e12:g} ps of ref early enough "
            f"for a settling run of at most {limit} cycles (its static error is {static * 1e12:.1f} ps)")
    return cycles


def settling_run(setting, n, band, volts, freqs, vpreset, cycles, p_fit):
    """The settling run of the two-run form, with its figures named after it."""
    # fb must start low: a falling fb before the first reference edge can set the detector's dn
    ref_start = 1e-9
    stop = ref_start + cycles * REF_PERIOD + REF_PERIOD / 4
    settling = spice.run(settling_deck(setting, n, volts, freqs, vpreset, ref_start, stop),
                         setting.folder / "settling", "settling")
    data = read_raw(setting.folder / "settling" / "settling.raw")
    figures, ref_edges, _, errors = lock_figures(data, setting, ref_start, "v(fb)")
    result = {f"settling_{name}": value for name, value in figures.items()}
    result.update(agreement(p_fit, n, band, data, ref_edges, errors, "v(vctrl)", "v(xfilter.zero)",
                            "settling_"))
    result["settling_cpu_min"] = settling.cpu_seconds / 60
    return result


def two_runs(setting, n, band, vlock, nodeset, p_deck, timed, settled):
    """Ten transistor cycles started in lock, joined with the settling run's figures.

    timed is (reference edge before the first fb edge, second fb edge) from the forced run.
    """
    result = dict(settled)

    # transistor cycles, preset at the whole deck's own vctrl for the rate, fb about 100 ps behind ref
    start, second_fb = timed
    ref_start = second_fb - IN_LOCK_ERROR
    stop = ref_start + IN_LOCK_CYCLES * REF_PERIOD + REF_PERIOD / 4
    edges = [start] + periodic(ref_start, stop)
    run = whole_deck_run(setting, n, band, vlock, edges, stop, setting.folder / "in_lock", nodeset)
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
    check = in_lock_check(errors, counts, n, float(plate[0]), float(plate[1]))
    result.update({f"in_lock_{name}": value for name, value in check.items()})
    result["in_lock_slips"] = slips
    result["in_lock_first_error_ps"] = float(errors[0]) * 1e12
    result["in_lock_last_error_ps"] = float(errors[-1]) * 1e12
    result["in_lock_counts_min"] = int(np.min(counts))
    result["in_lock_counts_max"] = int(np.max(counts))
    result.update(agreement(p_deck, n, band, data, ref_edges, errors, "v(vctrl)", "v(xpll.xfilter.zero)",
                            "in_lock_"))
    result.update({f"in_lock_{name}": value for name, value in
                   phase_figures(data, setting, ref_edges[0], ref_edges[-1]).items()})
    ripple = ripple_at_reference(time, data["v(vctrl)"], ref_edges[1], ref_edges[-1])
    result.update({f"in_lock_{name}": value for name, value in ripple_figures(p_deck, band, vlock, ripple).items()})
    result.update({f"in_lock_{name}": value for name, value in model_ripple_figures(
        p_deck, n, band, vlock, data, ref_edges[1:], errors[1:], "v(xpll.xfilter.zero)").items()})
    result["in_lock_cpu_min"] = run.cpu_seconds / 60
    result["in_lock_time_steps"] = run.timepoints

    # the rows read these names
    result["locked"] = int(result["settling_locked"] == 1 and check["passed"] == 1)
    result["power_mw"] = result["in_lock_power_mw"]
    result["model_error_pct"] = worst_pct(result["settling_model_error_pct"], result["in_lock_model_error_pct"])
    result["model_phase_error_pct"] = worst_pct(result["settling_model_phase_error_pct"],
                                                result["in_lock_model_phase_error_pct"])
    return result


def worst_pct(*values):
    """The larger of the runs' figures, or nan when any run has none."""
    if not values or not all(math.isfinite(value) for value in values):
        return math.nan
    return max(values)


def lock_points(fitted, vcore, rates=RATES):
    """Band and vctrl of each rate's lock point, as the band search leaves them."""
    return {n: fit.rate_band(fitted["bands"], n / REF_PERIOD, vcore=vcore) for n in rates}


def logic_lock_us(path, n, folder):
    """Cold start of the logic in Icarus against the model with these parameters, built and
    run in this bench's own folder."""
    command = [sys.executable, "-m", "logic.run", "--lock", str(path), "--rate", str(n),
               "--build", str(folder)]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True, check=False)
    found = [line.split("=", 1)[1] for line in done.stdout.splitlines() if line.startswith("lock_us =")]
    if len(found) != 1:
        raise measure.MeasureError(f"logic cold start at N = {n} printed no lock time "
                                   f"(exit {done.returncode}): {done.stderr.strip()[-400:]}")
    return float(found[0]), done.returncode


def model_bench(setting):
    """Every block fit at this corner, then phase margin, lock time, jitter and spur."""
    figures = {}
    fitted = fit.parameters(setting, figures=figures)
    operating = lock_points(fitted, setting.vcore)
    fitted["noise"] = noise.sources(setting, operating)
    path = setting.folder / "parameters.json"
    path.write_text(json.dumps(fitted, indent=1))
    p = model_params.from_dict(fitted)
    report(figures)

    worst = model_loop.worst_phase_margin(p)
    # the three cold starts build and run in folders of their own, so they go at once
    with ThreadPoolExecutor(len(RATES)) as pool:
        cold = {n: pool.submit(logic_lock_us, path, n, setting.folder / f"logic{n}") for n in RATES}
        cold = {n: started.result() for n, started in cold.items()}
    jitters, spurs, locks = [], [], []
    for n in RATES:
        band, vctrl = model_loop.lock_point(p, n)
        case = worst["per_rate"][n]
        jitters.append(model_noise.jitter_ps(p, n, band, vctrl))
        spurs.append(model_spur.spur_dbc(p, n, band, vctrl))
        lock_us, status = cold[n]
        locks.append(lock_us if status == 0 else max(lock_us, LOCK_LIMIT_US))
        spice.printed(f"band_{n}", band)
        spice.printed(f"vctrl_{n}_v", vctrl)
        spice.printed(f"pm_deg_{n}", case["pm_deg"])
        spice.printed(f"crossover_mhz_{n}", case["crossover_hz"] / 1e6)
        spice.printed(f"jitter_ps_{n}", jitters[-1])
        spice.printed(f"spur_dbc_{n}", spurs[-1])
        spice.printed(f"static_error_ps_{n}", model_spur.static_error_s(p, vctrl, n) * 1e12)
        spice.printed(f"lock_us_{n}", locks[-1])
    spice.printed("pm_deg", worst["pm_deg"])
    spice.printed("lock_us", max(locks))
    spice.printed("jitter_ps", max(jitters))
    spice.printed("spur_dbc", max(spurs))
    return 0


def loop_bench(setting, n, form):
    """The transistor loop at one rate, with the model fitted to the blocks it uses."""
    band, search_cpu = search_band(setting, n)
    figures = {"search_cpu_s": search_cpu}
    fitted = fit.parameters(setting, bands=(band,), rates=(n,), figures=figures)
    report(figures)
    _, vpreset = lock_points(fitted, setting.vcore, rates=(n,))[n]
    volts, freqs = band_curve(fitted, band)
    (setting.folder / "parameters.json").write_text(json.dumps(fitted, indent=1))
    p_fit = model_params.from_dict(fitted)
    spice.printed("rate_ghz", n / REF_PERIOD / 1e9)
    spice.printed("band", band)
    spice.printed("vctrl_preset_v", vpreset)
    spice.printed("kvco_ghz_per_v", p_fit.kvco_hz_per_v(band, vpreset) / 1e9)
    cycles = run_cycles(p_fit, n, band, vpreset)
    spice.printed("settling_cycles", cycles)

    # the settling run needs only the fits, so it runs beside the transistor runs
    with ThreadPoolExecutor(1) as beside:
        settling = None
        if form != "whole":
            settling = beside.submit(settling_run, setting, n, band, *model_table(p_fit, band, volts),
                                   vpreset, cycles, p_fit)

        # the whole deck's own ring at the preset, and one correction step to the rate (FL4)
        nodeset = operating_point(setting, n, band, vpreset, setting.folder / "operating_point")
        ring_hz, forced = forced_frequency(setting, n, band, vpreset, setting.folder / "forced", nodeset)
        target = n / REF_PERIOD
        vlock = vpreset + (target - ring_hz) / slope_at(volts, freqs, vpreset)
        p_deck = scaled_band(fitted, band, ring_hz / float(p_fit.ring_hz(band, vpreset)))
        spice.printed("forced_ring_ghz", ring_hz / 1e9)
        spice.printed("forced_cpu_min", forced.cpu_seconds / 60)
        spice.printed("vctrl_lock_v", vlock)
        spice.printed("preset_step_mv", (vlock - vpreset) * 1e3)
        spice.printed("model_static_error_ps", model_spur.static_error_s(p_deck, vlock, n) * 1e12)
        spice.printed("model_spur_dbc", model_spur.spur_dbc(p_deck, n, band, vlock))

        # the forced run's fb edges time the preset phase error, and its CPU the whole run
        start, second_fb = fb_timing(setting.folder / "forced", setting, ring_hz, target)
        ref_start = second_fb - PHASE_ERROR
        stop = ref_start + cycles * REF_PERIOD + REF_PERIOD / 4
        estimate = forced.cpu_seconds * stop / FORCED_RUN / 60
        spice.printed("first_fb_ns", (start + IN_LOCK_ERROR) * 1e9)
        spice.printed("whole_run_estimate_cpu_min", estimate)

        whole = form == "whole" or (form == "auto" and estimate <= WHOLE_RUN_LIMIT_MIN)
        if whole:
            spice.printed("form", 1)
            report(whole_run(setting, n, band, vlock, start, ref_start, cycles, nodeset, p_deck))
        else:
            spice.printed("form", 2)
            report(two_runs(setting, n, band, vlock, nodeset, p_deck, (start, second_fb), settling.result()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("model", "loop"), help="the model alone, or the model and the transistor loop")
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    parser.add_argument("--rate", default=None, help="rate in GHz when run by hand (SIGNOFF_RATE_GHZ in a row)")
    # the form is fixed, because a choice by measured CPU time would follow the machine's load
    parser.add_argument("--form", choices=("auto", "whole", "two"), default="two",
                        help="two-run form (default), whole transistor run, or chosen by the forced run's CPU time")
    args = parser.parse_args(argv)
    setting = spice.setting(args.bench, args.corner)
    # the transistor loop's chain of runs is the longest of a sign-off, so its runs take
    # free simulator slots first
    if args.bench == "loop":
        os.environ.setdefault("WIMQUAD_PRIORITY", "0")
    if args.bench == "model":
        return model_bench(setting)
    return loop_bench(setting, rate_ratio(args.rate), args.form)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
