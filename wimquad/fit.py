"""Block runs that give the loop model its parameters at one corner."""
import argparse
import json
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wimquad import measure, spice
from wimquad.raw import read_raw

REF_HZ = 100e6
REF_PERIOD = 1 / REF_HZ
EDGE = 50e-12
SOURCE_OHM = 200
PARALLEL = 3
NDIV = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
PHASES = ("c0", "c90", "c180", "c270")
TRIM_PORTS = " ".join(["0"] * 24)

# usable vctrl as shares of vcore, and the points swept around it
USABLE = (0.3, 0.7)
# the ends reach where the pump's proportional kick takes vctrl, so the model does not
# extrapolate the ring there
KVCO_SHARES = (0.05, 0.3, 0.4, 0.5, 0.6, 0.7, 0.95)
KVCO_STEP = 6e-12
KVCO_START = 6e-9
KVCO_SETTLE = 1e-9
KVCO_WINDOW = 1.4e-9
PUMP_SHARES = tuple(np.round(np.linspace(0.2, 0.8, 13), 3))
HOLD_STOP = 3e-6
HOLD_POINTS = 301
PFD_CYCLES = 3
PFD_FIRST = 2e-9
CHARGE_CYCLES = 3
# samples of divn's fb edge at the detector's pin, from its mid-rail crossing
FB_EDGE_OFFSETS = tuple(np.round(np.arange(-200, 401, 10) * 1e-12, 15))
# a 10 ps step read the net charge 3% larger than a 2 ps step, and 5 ps within 1%
CHARGE_STEP = 5e-12
DIVIDER_STEP = 6e-12
# the preset count gave the first fb edge 3.2 to 4.6 ns into the run at every corner and rate
DIVIDER_STOP = 6.5e-9
DIVIDER_VECTORS = "v(xosc.ip) v(xosc.in) v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(xdivn.clk) v(fb)"
# top-level route loads on the nets these decks cut out of the top
ROUTES = {
    "ref": 10e-15, "fb": 20e-15, "up": 6e-15, "upb": 6e-15, "dn": 6e-15, "dnb": 6e-15,
    "ipump": 10e-15, "vctrl": 20e-15, "quarter_p": 10e-15, "quarter_n": 10e-15,
}


class FitError(ValueError):
    pass


def _timed(deck, folder, name):
    """Run one deck in a worker process; return the run and the CPU seconds of its ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, cpu


def run_decks(jobs, pool=None):
    """Run (deck, folder, name) jobs at most PARALLEL at a time; return the CPU seconds of each."""
    if pool is None:
        with ProcessPoolExecutor(PARALLEL) as own:
            return run_decks(jobs, own)
    futures = [pool.submit(_timed, *job) for job in jobs]
    return [future.result()[1] for future in futures]


def route(net):
    return f"cw_{net} {net} 0 {ROUTES[net]:.3g}"


def supplies():
    return [
        "vdd vdd 0 {vdd}",
        "vcore vcore 0 {vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
    ]


def level_source(name, levels, windows, edge=100e-12):
    """PWL source text holding levels[k] from the end of window k-1 to the end of window k."""
    pairs = [(0.0, levels[0])]
    for index in range(1, len(windows)):
        change = windows[index - 1][1]
        pairs += [(change, levels[index - 1]), (change + edge, levels[index])]
    text = " ".join(f"{time:.5g} {level:.4f}" for time, level in pairs)
    return f"{name} pwl({text})"


# tuning curves

def kvco_schedule(bands, start=KVCO_START, settle=KVCO_SETTLE, window=KVCO_WINDOW):
    """Measurement window (begin, end) of each band held in turn in one transient.

    A step that flips several band bits passes through other codes on the way, so its
    settling time grows by half for every further bit.
    """
    if not bands:
        raise FitError("a tuning run needs at least one band")
    windows = []
    end = 0.0
    for index, band in enumerate(bands):
        if index == 0:
            wait = start
        else:
            flipped = bin(band ^ bands[index - 1]).count("1")
            wait = settle * (1 + 0.5 * (flipped - 1))
        begin = end + wait
        # band 0 runs near 1.4 GHz at the slow corner, so its window is doubled to hold two edges
        end = begin + (2 * window if band == 0 else window)
        windows.append((begin, end))
    return windows


def kvco_deck(setting, vctrl, bands, step=KVCO_STEP, samplers=False, second_divider=True,
              start=KVCO_START, settle=KVCO_SETTLE, window=KVCO_WINDOW):
    """One transient at a fixed vctrl stepping the band code through bands."""
    windows = kvco_schedule(bands, start, settle, window)
    lines = ["ring tuning with its loads", *spice.includes(setting), "", *supplies()]
    lines.append(f"vctrl vctrl 0 dc {vctrl:.5f}")
    for bit in range(3):
        levels = [((band >> bit) & 1) * setting.vcore for band in bands]
        lines.append(level_source(f"vband{bit} bandsrc{bit} 0", levels, windows))
        lines.append(f"rband{bit} bandsrc{bit} band{bit} {SOURCE_OHM}")
    lines += [
        "",
        f"xosc vctrl iref ipump band0 band1 band2 {TRIM_PORTS}",
        "+ c0 c90 c180 c270 half_p half_n vdd vcore 0 wimquad_osc",
        "xpump 0 vcore 0 vcore 0 ipump vctrl vcore 0 pump",
        route("ipump"),
    ]
    if second_divider:
        lines += ["xdiv4 half_p half_n quarter_p quarter_n vdd 0 div2", route("quarter_p"), route("quarter_n")]
    if samplers:
        lines.append("xsclk 0 sclk_buf vcore 0 sclkdrv")
    for phase, pin in enumerate(PHASES):
        if samplers:
            lines.append(f"xsample{phase} {pin} sclk_buf q{phase} vcore 0 sampler")
        lines.append(f"cload{phase} {pin} 0 60f")
    # a stop on the step grid, because a last step far shorter than the rest stalled a run
    stop = math.ceil((windows[-1][1] + step) / step) * step
    lines += [
        "",
        ".options method=trap",
        ".save v(xosc.ip) v(xosc.in)",
        ".control",
        "set filetype=binary",
        f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        "write kvco.raw v(xosc.ip) v(xosc.in)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), windows


def window_frequency(time, positive, negative, begin, end, least_periods=2):
    """Frequency of a differential pair from its rising zero crossings inside [begin, end]."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    edges = measure.crossings(time, difference, 0.0, +1)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < least_periods + 1:
        raise measure.MeasureError(f"only {edges.size} rising edges from {begin:g} to {end:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tuning_runs(bands, vcore, shares=KVCO_SHARES):
    """(vctrl, bands) of each tuning run, one run for each vctrl.

    vctrl stays fixed in a run, because the V-to-I converter's output node takes several
    ns to follow a step, while a band step settles in a few ring cycles. Bands go from the
    top down, so the ring starts in its fastest band.
    """
    bands = sorted(set(bands), reverse=True)
    if not bands or any(band not in range(8) for band in bands):
        raise FitError(f"bands must be codes 0 to 7, not {bands}")
    return [(round(share * vcore, 4), bands) for share in shares]


def curves(frequencies, vcore, usable=USABLE, least_points=5):
    """Tuning curves keyed by band from {(band, vctrl): Hz or nan}.

    A point without oscillation is dropped outside the usable vctrl and raises inside it;
    every curve must rise with vctrl.
    """
    result = {}
    for band in sorted({band for band, _ in frequencies}):
        points = sorted((volts, hz) for (code, volts), hz in frequencies.items() if code == band)
        kept = []
        for volts, hz in points:
            inside = usable[0] * vcore - 1e-6 <= volts <= usable[1] * vcore + 1e-6
            if not math.isfinite(hz) or hz <= 0:
                if inside:
                    raise FitError(f"band {band}: no oscillation at vctrl = {volts:.3f} V")
                continue
            kept.append((volts, hz))
        if len(kept) < least_points:
            raise FitError(f"band {band}: only {len(kept)} points oscillate")
        hz = np.array([value for _, value in kept])
        if np.any(np.diff(hz) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vctrl")
        result[str(band)] = {"vctrl_v": [volts for volts, _ in kept], "f_hz": hz.tolist()}
    return result


def kvco(setting, bands, pool=None, shares=KVCO_SHARES, least_periods=1, least_points=5, **options):
    jobs, schedules = [], []
    for index, (vctrl, order) in enumerate(tuning_runs(bands, setting.vcore, shares)):
        text, windows = kvco_deck(setting, vctrl, order, **options)
        jobs.append((text, setting.folder / f"kvco{index}", "kvco"))
        schedules.append((vctrl, order, windows))
    cpu = run_decks(jobs, pool)
    frequencies = {}
    for (_, folder, _), (vctrl, order, windows) in zip(jobs, schedules):
        data = read_raw(folder / "kvco.raw")
        for band, (begin, end) in zip(order, windows):
            try:
                frequencies[(band, vctrl)] = window_frequency(
                    data["time"], data["v(xosc.ip)"], data["v(xosc.in)"], begin, end, least_periods)
            except measure.MeasureError:
                frequencies[(band, vctrl)] = math.nan
    return curves(frequencies, setting.vcore, least_points=least_points), sum(cpu)


# detector reset

def pfd_deck(setting, cycles=PFD_CYCLES):
    """ref and fb with edges together through 200 ohm, the detector loaded by pump and filter."""
    high = REF_PERIOD / 2 - EDGE
    stop = PFD_FIRST + (cycles - 0.5) * REF_PERIOD
    vmid = setting.vcore / 2
    lines = ["detector reset with its pump", *spice.includes(setting, top=False), "", *supplies()]
    for net in ("ref", "fb"):
        lines += [
            f"v{net}src {net}src 0 pulse(0 {{vcore}} {PFD_FIRST:.4g} {EDGE:.3g} {EDGE:.3g} {high:.4g} {REF_PERIOD:.4g})",
            f"r{net} {net}src {net} {SOURCE_OHM}",
            route(net),
        ]
    lines += [
        "",
        "xpfd ref fb up upb dn dnb vcore 0 pfd",
        "xpump up upb dn dnb 0 ipump vctrl vcore 0 pump",
        "xfilter vctrl 0 filter",
        "xv2i vctrl iref ipump itune ilatch vcore 0 v2i",
        *(route(net) for net in ("up", "upb", "dn", "dnb", "ipump", "vctrl")),
        f".ic v(vctrl)={vmid:.4f} v(xfilter.zero)={vmid:.4f}",
        "",
        ".options method=trap",
        ".save v(ref) v(up) v(upb) v(dn) v(dnb)",
        ".control",
        "set filetype=binary",
        f"tran 1p {stop:.4g} 0 5p",
        "write pfd.raw v(ref) v(up) v(upb) v(dn) v(dnb)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def overlaps(time, ref, up, dn, level):
    """Width with both up and dn above level after each ref rising edge but the first."""
    ref_edges = measure.crossings(time, ref, level, +1)
    if ref_edges.size < 3:
        raise measure.MeasureError("fewer than three reference edges")
    period = float(np.median(np.diff(ref_edges)))
    edges = {name: (measure.crossings(time, wave, level, +1), measure.crossings(time, wave, level, -1))
             for name, wave in (("up", up), ("dn", dn))}
    widths = []
    for start in ref_edges[1:]:
        rises, falls = [], []
        for rising, falling in edges.values():
            rise = rising[(rising >= start - period / 4) & (rising < start + period / 2)]
            if rise.size != 1:
                raise measure.MeasureError(f"no single rising edge after the ref edge at {start:g} s")
            fall = falling[(falling > rise[0]) & (falling < start + period / 2)]
            if fall.size != 1:
                raise measure.MeasureError(f"no single falling edge after the ref edge at {start:g} s")
            rises.append(rise[0])
            falls.append(fall[0])
        width = min(falls) - max(rises)
        if width <= 0:
            raise measure.MeasureError(f"up and dn do not overlap after {start:g} s")
        widths.append(width)
    return np.array(widths)


def rest_levels(time, low_waves, high_waves, ref_edges, before=1e-9):
    """Mean settled levels of outputs that rest low and of those that rest high."""
    instants = np.asarray(ref_edges[1:], dtype=float) - before
    if instants.size == 0:
        raise measure.MeasureError("no reference edge to take rest levels before")
    low = float(np.mean([np.interp(instants, time, wave) for wave in low_waves]))
    high = float(np.mean([np.interp(instants, time, wave) for wave in high_waves]))
    return low, high


def pfd(setting, pool=None):
    folder = setting.folder / "pfd"
    (cpu,) = run_decks([(pfd_deck(setting), folder, "pfd")], pool)
    data = read_raw(folder / "pfd.raw")
    level = setting.vcore / 2
    time = data["time"]
    widths = overlaps(time, data["v(ref)"], data["v(up)"], data["v(dn)"], level)
    ref_edges = measure.crossings(time, data["v(ref)"], level, +1)
    low, high = rest_levels(time, (data["v(up)"], data["v(dn)"]), (data["v(upb)"], data["v(dnb)"]), ref_edges)
    if not (high - low > 0.8 * setting.vcore):
        raise FitError(f"detector outputs rest at {low:.3f} and {high:.3f} V")
    return {"reset_s": float(widths[-1]), "reset_spread_s": float(np.ptp(widths)),
            "low_v": low, "high_v": high}, cpu


# charge of a locked period

def edge_source(name, node, samples, cycles, offsets=FB_EDGE_OFFSETS):
    """PWL source that replays a sampled rising edge once a period, its mid-rail crossing
    where the reference source's edge is half done, and falls back over EDGE half a period later."""
    if len(samples) != len(offsets):
        raise FitError(f"fb edge holds {len(samples)} samples, {len(offsets)} expected")
    if not all(math.isfinite(value) for value in samples):
        raise FitError("fb edge holds a non-finite sample")
    points = [(0.0, samples[0])]
    for cycle in range(cycles):
        middle = PFD_FIRST + EDGE / 2 + cycle * REF_PERIOD
        points += [(middle + offset, value) for offset, value in zip(offsets, samples)]
        fall = middle + REF_PERIOD / 2
        points += [(fall, samples[-1]), (fall + EDGE, samples[0])]
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"v{name} {node} 0 pwl({text})"


def charge_deck(setting, lanes, cycles=CHARGE_CYCLES, step=CHARGE_STEP):
    """ref and fb with edges together into detector, pump and filter, one lane for each
    (preset vctrl, fb edge), the pump's output current through a sense source.

    ref comes through 200 ohm with 50 ps edges as in the loop bench. fb replays divn's own
    edge at the pin, because the detector's offset moves with the slew of fb, through 200 ohm
    too, so that the detector's kickback reaches its input as it does from divn's driver.
    """
    high = REF_PERIOD / 2 - EDGE
    stop = PFD_FIRST + (cycles - 0.2) * REF_PERIOD
    lines = ["net charge of a period at zero phase error", *spice.includes(setting, top=False), "",
             "vdd vdd 0 {vdd}", "vcore vcore 0 {vcore}",
             f"vrefsrc refsrc 0 pulse(0 {{vcore}} {PFD_FIRST:.4g} {EDGE:.3g} {EDGE:.3g} "
             f"{high:.4g} {REF_PERIOD:.4g})"]
    vectors = []
    for name, (vctrl, fb_edge) in lanes.items():
        def lane(net):
            return f"{net}_{name}"

        lines += [
            "",
            f"iiref_{name} 0 {lane('iref')} dc 50u",
            f"riref_{name} {lane('iref')} 0 1meg",
            f"rref_{name} refsrc {lane('ref')} {SOURCE_OHM}",
            edge_source(f"fb_{name}", lane("fbsrc"), fb_edge, cycles),
            f"rfb_{name} {lane('fbsrc')} {lane('fb')} {SOURCE_OHM}",
            f"xpfd_{name} {lane('ref')} {lane('fb')} {lane('up')} {lane('upb')} {lane('dn')} {lane('dnb')} vcore 0 pfd",
            f"xpump_{name} {lane('up')} {lane('upb')} {lane('dn')} {lane('dnb')} 0 {lane('ipump')} {lane('out')} vcore 0 pump",
            f"vsense_{name} {lane('out')} {lane('vctrl')} dc 0",
            f"xfilter_{name} {lane('vctrl')} 0 filter",
            f"xv2i_{name} {lane('vctrl')} {lane('iref')} {lane('ipump')} {lane('itune')} {lane('ilatch')} vcore 0 v2i",
            *(f"cw_{net}_{name} {lane(net)} 0 {ROUTES[net]:.3g}"
              for net in ("ref", "fb", "up", "upb", "dn", "dnb", "ipump", "vctrl")),
            f".ic v({lane('vctrl')})={vctrl:.5f} v(xfilter_{name}.zero)={vctrl:.5f}",
        ]
        vectors += [f"v({lane('ref')})", f"v({lane('fb')})", f"v({lane('vctrl')})", f"i(vsense_{name})"]
    saved = " ".join(vectors)
    lines += [
        "",
        ".options method=trap",
        f".save {saved}",
        ".control",
        "set filetype=binary",
        f"tran 1p {stop:.4g} 0 {step:.3g}",
        f"write charge.raw {saved}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def window(time, value, start, stop):
    """Samples of a waveform over [start, stop], the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("waveform holds a non-finite sample or time that does not rise")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def period_charge(time, current, edge, period=REF_PERIOD, before=0.25):
    """Net charge of one period around a reference edge, and the complex amplitude of the
    current at 1 / period, (2 / T) times the integral of i exp(-j w (t - edge)).

    The period starts a share `before` of itself ahead of the edge, so that every pulse of
    the edge lies well inside it.
    """
    start = edge - before * period
    t, i = window(time, current, start, start + period)
    omega = 2 * np.pi / period
    charge = float(np.trapezoid(i, t))
    phasor = complex(2 / period * np.trapezoid(i * np.exp(-1j * omega * (t - edge)), t))
    return charge, phasor


def ripple_phasor(time, value, edge, period=REF_PERIOD, before=0.25):
    """Complex amplitude of a node at 1 / period over the same period.

    The drift is taken as the line through the period's two ends, because a fitted line
    over a single period would take up part of the ripple itself.
    """
    start = edge - before * period
    t, v = window(time, value, start, start + period)
    v = v - (v[0] + (v[-1] - v[0]) * (t - t[0]) / period)
    omega = 2 * np.pi / period
    return complex(2 / period * np.trapezoid(v * np.exp(-1j * omega * (t - edge)), t))


def lane_charge(time, ref, fb, current, vctrl, level, period=REF_PERIOD):
    """Figures of one lane from its last whole period: the net charge, the current's and
    vctrl's amplitudes at f_ref, fb's pin edge against ref's (positive when fb lags), and
    the change of the net charge from the period before."""
    ref_edges = measure.crossings(time, ref, level, +1)
    fb_edges = measure.crossings(time, fb, level, +1)
    whole = ref_edges[(ref_edges - 0.25 * period >= time[0]) & (ref_edges + 0.75 * period <= time[-1])]
    if whole.size < 2:
        raise measure.MeasureError(f"{whole.size} whole periods in the charge run, at least 2 needed")
    edge = float(whole[-1])
    nearest = fb_edges[np.abs(fb_edges - edge) < 0.25 * period]
    if nearest.size != 1:
        raise measure.MeasureError(f"no single fb edge near the ref edge at {edge:g} s")
    charge, harmonic = period_charge(time, current, edge, period)
    earlier, _ = period_charge(time, current, float(whole[-2]), period)
    ripple = ripple_phasor(time, vctrl, edge, period)
    return {"net_c": charge, "error_s": float(nearest[0] - edge),
            "harmonic_a": [harmonic.real, harmonic.imag], "ripple_v": [ripple.real, ripple.imag],
            "drift_c": charge - earlier}


def charge(setting, lanes, pool=None):
    """Net charge and current amplitude at f_ref of a period at zero phase error, for each
    lane's (preset vctrl, fb edge)."""
    if not lanes:
        raise FitError("the charge run needs at least one preset vctrl")
    folder = setting.folder / "charge"
    (cpu,) = run_decks([(charge_deck(setting, lanes), folder, "charge")], pool)
    data = read_raw(folder / "charge.raw")
    result = {}
    for name, (vctrl, _) in lanes.items():
        figures = lane_charge(data["time"], data[f"v(ref_{name})"], data[f"v(fb_{name})"],
                              data[f"i(vsense_{name})"], data[f"v(vctrl_{name})"], setting.vcore / 2)
        result[name] = {"vctrl_v": vctrl, **figures}
    return result, cpu


# pump

def pump_deck(setting, low, high, shares=PUMP_SHARES):
    """DC sweeps of vctrl with up on, dn on and both off, hold low, bias from the V-to-I converter."""
    volts = [share * setting.vcore for share in shares]
    step = (volts[-1] - volts[0]) / (len(volts) - 1)
    lines = ["pump currents against vctrl", *spice.includes(setting, top=False), "", *supplies()]
    for net, level in (("up", low), ("upb", high), ("dn", low), ("dnb", high), ("hold", 0.0)):
        lines += [f"v{net} {net}src 0 dc {level:.4f}", f"r{net} {net}src {net} {SOURCE_OHM}"]
    lines += [
        "xpump up upb dn dnb hold ipump vctrl vcore 0 pump",
        "xv2i vctrl iref ipump itune ilatch vcore 0 v2i",
        "vforce vctrl 0 dc 0.6",
        "",
        ".control",
        "set filetype=binary",
    ]
    sweep = f"dc vforce {volts[0]:.5f} {volts[-1] + step / 2:.5f} {step:.5f}"
    states = (("up", {"up": high, "upb": low}), ("dn", {"dn": high, "dnb": low}), ("leak", {}))
    for name, levels in states:
        for net in ("up", "upb", "dn", "dnb"):
            rest = high if net.endswith("b") else low
            lines.append(f"alter v{net} dc={levels.get(net, rest):.4f}")
        lines += [sweep, f"write pump_{name}.raw i(vforce)", "destroy all"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines), volts


def pump_currents(sweeps, volts):
    """up_a, dn_a and leak_a from the current into the forcing source of each sweep.

    ngspice reads a source's current flowing into its positive node, so current that the
    pump pushes into vctrl reads positive.
    """
    count = len(volts)
    result = {"vctrl_v": [float(value) for value in volts]}
    for name, sign in (("up", 1.0), ("dn", -1.0), ("leak", 1.0)):
        current = np.asarray(sweeps[name], dtype=float)
        if current.shape != (count,) or not np.all(np.isfinite(current)):
            raise FitError(f"pump sweep {name} holds {current.size} values for {count} points")
        result[f"{name}_a"] = (sign * current).tolist()
    middle = count // 2
    for name in ("up_a", "dn_a"):
        if not result[name][middle] > 0:
            raise FitError(f"pump {name} is {result[name][middle]:g} A at vmid, not a positive current")
    return result


def pump(setting, low, high, pool=None):
    folder = setting.folder / "pump"
    text, volts = pump_deck(setting, low, high)
    (cpu,) = run_decks([(text, folder, "pump")], pool)
    sweeps = {}
    for name in ("up", "dn", "leak"):
        data = read_raw(folder / f"pump_{name}.raw")
        sweeps[name] = data["i(vforce)"]
    return pump_currents(sweeps, volts), cpu


# filter

def filter_deck(setting):
    vmid = setting.vcore / 2
    return "\n".join([
        "loop filter impedance",
        *spice.includes(setting, top=False),
        "",
        "xfilter vctrl 0 filter",
        f"vtest vctrl 0 dc {vmid:.4f} ac 1",
        "",
        ".control",
        "ac dec 10 1k 1g",
        "let admittance = -i(vtest)",
        "let yre = real(admittance)",
        "let yim = imag(admittance)",
        "wrdata filter.txt yre yim",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def admittance(frequency, r_ohm, c1_f, c2_f):
    """Y of R in series with C1, all in shunt with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(frequency, y):
    """R, C1 and C2 of the filter from its admittance, C1 being the larger capacitor in series with R.

    A linear fit of Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 gives the start, and a few
    Gauss-Newton steps on the relative error finish it.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != y.shape or frequency.size < 6:
        raise FitError("the filter fit needs six or more admittance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(y))) or np.any(frequency <= 0):
        raise FitError("filter admittance holds a non-finite value or a frequency that is not positive")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(y)
    matrix = np.column_stack([-s * y, s, s * s]) * weight[:, None]
    target = y * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)
    tau, total, product = solution / scale
    if not (tau > 0 and total > 0 and product > 0):
        raise FitError("filter admittance does not fit a series RC in shunt with a capacitor")
    c2 = product / tau
    c1 = total - c2
    if not c1 > 0:
        raise FitError("filter admittance gives no series capacitor")
    values = np.log([tau / c1, c1, c2])

    def residual(logs):
        model = admittance(frequency, *np.exp(logs))
        error = (model - y) * weight
        return np.concatenate([error.real, error.imag])

    for _ in range(20):
        base = residual(values)
        jacobian = np.column_stack([(residual(values + delta) - base) / 1e-6
                                    for delta in np.eye(3) * 1e-6])
        change, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        values = values + change
        if np.max(np.abs(change)) < 1e-9:
            break
    r_ohm, c1_f, c2_f = np.exp(values)
    error = float(np.max(np.abs(admittance(frequency, r_ohm, c1_f, c2_f) - y) * weight))
    if c2_f > c1_f:
        raise FitError("filter fit gives the shunt capacitor larger than the series one")
    return {"r_ohm": float(r_ohm), "c1_f": float(c1_f), "c2_f": float(c2_f), "error": error}


def read_columns(path, columns):
    """Rows of a wrdata file as an array of the given column count."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if table.shape[0] < 1 or table.shape[1] != columns:
        raise FitError(f"{path}: {table.shape[1]} columns, not {columns}")
    return table


def filter_table(path, worst_error=0.02):
    """R, C1 and C2 fitted to the admittance that the filter deck wrote (frequency, real part,
    frequency, imaginary part)."""
    table = read_columns(path, 4)
    frequency = table[:, 0]
    if not np.array_equal(frequency, table[:, 2]):
        raise FitError(f"{path}: the two frequency columns differ")
    y = table[:, 1] + 1j * table[:, 3]
    # the kit's parasitics leave the three-element model above the loop's band
    inside = frequency <= 300e6
    values = fit_filter(frequency[inside], y[inside])
    if values["error"] > worst_error:
        raise FitError(f"filter fit misses by {100 * values['error']:.2f}% below 300 MHz")
    return values


def filter_values(setting, pool=None, worst_error=0.02):
    folder = setting.folder / "filter"
    (cpu,) = run_decks([(filter_deck(setting), folder, "filter")], pool)
    return filter_table(folder / "filter.txt", worst_error), cpu


# hold

def hold_deck(setting, low, high, stop=HOLD_STOP):
    """vctrl and C1 from 0 V with hold asserted, the detector's outputs at rest."""
    lines = ["hold settling from a cold filter", *spice.includes(setting, top=False), "", *supplies()]
    for net, level in (("up", low), ("upb", high), ("dn", low), ("dnb", high), ("hold", high)):
        lines += [f"v{net} {net}src 0 dc {level:.4f}", f"r{net} {net}src {net} {SOURCE_OHM}"]
    lines += [
        "xpump up upb dn dnb hold ipump vctrl vcore 0 pump",
        "xfilter vctrl 0 filter",
        "xv2i vctrl iref ipump itune ilatch vcore 0 v2i",
        *(route(net) for net in ("up", "upb", "dn", "dnb", "ipump", "vctrl")),
        ".ic v(vctrl)=0 v(xfilter.zero)=0",
        "",
        ".options method=trap",
        ".save v(vctrl) v(xfilter.zero)",
        ".control",
        "set filetype=binary",
        f"tran 1n {stop:.4g} 0 2n",
        "write hold.raw v(vctrl) v(xfilter.zero)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def hold(setting, low, high, pool=None, points=HOLD_POINTS, stop=HOLD_STOP):
    folder = setting.folder / "hold"
    (cpu,) = run_decks([(hold_deck(setting, low, high, stop), folder, "hold")], pool)
    data = read_raw(folder / "hold.raw")
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise FitError(f"hold run ends at {time[-1]:g} s")
    grid = np.linspace(0.0, stop, points)
    return {
        "t_s": grid.tolist(),
        "vctrl_v": np.interp(grid, time, data["v(vctrl)"]).tolist(),
        "c1_v": np.interp(grid, time, data["v(xfilter.zero)"]).tolist(),
    }, cpu


# feedback divider

def divider_deck(setting, band, vctrl, ndiv, stop):
    """The ring in one band at a fixed vctrl driving div2, div2 and divn into the detector's fb input."""
    low, high = NDIV[ndiv]
    core = f"{setting.vcore:.4f}"
    lines = ["feedback divider delay from the ring", *spice.includes(setting), "", *supplies()]
    lines += [f"vctrl vctrl 0 dc {vctrl:.5f}"]
    lines += [f"vband{bit} band{bit} 0 dc {((band >> bit) & 1) * setting.vcore:.4f}" for bit in range(3)]
    lines += [f"vndiv0 ndiv0 0 dc {low * setting.vcore:.4f}", f"vndiv1 ndiv1 0 dc {high * setting.vcore:.4f}"]
    lines += [
        "",
        f"xosc vctrl iref ipump band0 band1 band2 {TRIM_PORTS}",
        "+ c0 c90 c180 c270 half_p half_n vdd vcore 0 wimquad_osc",
        "xpump 0 vcore 0 vcore 0 ipump vctrl vcore 0 pump",
        "xdiv4 half_p half_n quarter_p quarter_n vdd 0 div2",
        "xdivn quarter_p quarter_n ndiv0 ndiv1 fb vdd vcore 0 divn",
        "xpfd 0 fb up upb dn dnb vcore 0 pfd",
        *(route(net) for net in ("ipump", "quarter_p", "quarter_n", "fb")),
        "cw_half_p half_p 0 6f",
        "cw_half_n half_n 0 6f",
    ]
    lines += [f"cload{phase} {pin} 0 60f" for phase, pin in enumerate(PHASES)]
    # the counter has no operating point that Newton finds with its input stage at the trip
    # point, so its input stage and count are preset
    lines += [
        f".ic v(xdivn.clk)=0 v(xdivn.clkb)={core} v(xdivn.square_p)={setting.vdd:.4f} v(xdivn.square_n)=0",
        f".ic v(xdivn.q1n)=0 v(xdivn.q2)={core} v(xdivn.q3n)=0 v(xdivn.q4)={core}",
        "",
        ".options method=trap",
        f".save {DIVIDER_VECTORS}",
        ".control",
        "set filetype=binary",
        f"tran {DIVIDER_STEP:.3g} {stop:.5g} 0 {DIVIDER_STEP:.3g}",
        f"write divider.raw {DIVIDER_VECTORS}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stage_delays(time, stages, output, level):
    """Delay from the driving crossing of the first stage to each rising edge of output.

    stages lists (wave, level, both) from the ring onward. A stage with both set is taken
    to answer the last crossing of its input in either direction, which holds while it is
    faster than half of its input period; without both, only rising crossings of its
    input count, which holds while it is faster than a whole input period.
    """
    if not stages:
        raise measure.MeasureError("no driving stage")
    crossings = []
    for wave, threshold, both in stages:
        rising = measure.crossings(time, wave, threshold, +1)
        if both:
            rising = np.sort(np.concatenate([rising, measure.crossings(time, wave, threshold, -1)]))
        crossings.append(rising)
    edges = measure.crossings(time, output, level, +1)
    if edges.size == 0:
        raise measure.MeasureError("the output never rises")
    delays, parts = [], []
    for edge in edges:
        instant = edge
        steps = []
        for driving in reversed(crossings):
            earlier = driving[driving < instant]
            if earlier.size == 0:
                break
            steps.append(instant - earlier[-1])
            instant = earlier[-1]
        if len(steps) == len(crossings):
            delays.append(edge - instant)
            parts.append(steps[::-1])
    if not delays:
        raise measure.MeasureError("no output edge has a full chain of driving crossings")
    return np.array(delays), np.array(parts)


def edge_samples(time, wave, level, offsets=FB_EDGE_OFFSETS):
    """A wave around its last rising crossing of level, at the given offsets from it."""
    edges = measure.crossings(time, wave, level, +1)
    if edges.size == 0:
        raise measure.MeasureError("the wave never rises through its level")
    instants = edges[-1] + np.asarray(offsets)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise measure.MeasureError(f"the edge at {edges[-1]:g} s lies too near an end of the run")
    return np.interp(instants, time, wave).tolist()


def rate_band(curves_by_band, rate_hz, usable=USABLE, vcore=1.2):
    """Band whose usable range holds the rate nearest its middle, and the vctrl that gives it."""
    best = None
    for band, curve in curves_by_band.items():
        volts = np.asarray(curve["vctrl_v"])
        hz = np.asarray(curve["f_hz"])
        if not hz[0] <= rate_hz <= hz[-1]:
            continue
        vctrl = float(np.interp(rate_hz, hz, volts))
        if not usable[0] * vcore <= vctrl <= usable[1] * vcore:
            continue
        distance = abs(vctrl - 0.5 * vcore)
        if best is None or distance < best[2]:
            best = (int(band), vctrl, distance)
    if best is None:
        raise FitError(f"no fitted band reaches {rate_hz / 1e9:g} GHz inside the usable vctrl")
    return best[0], best[1]


def divider(setting, curves_by_band, rates, pool=None):
    jobs, plans = [], []
    for ndiv in rates:
        if ndiv not in NDIV:
            raise FitError(f"no divider setting for N = {ndiv}")
        band, vctrl = rate_band(curves_by_band, ndiv * REF_HZ, vcore=setting.vcore)
        jobs.append((divider_deck(setting, band, vctrl, ndiv, DIVIDER_STOP), setting.folder / f"divider{ndiv}", "divider"))
        plans.append((ndiv, band, vctrl))
    cpu = run_decks(jobs, pool)
    result = {}
    for (_, folder, _), (ndiv, band, vctrl) in zip(jobs, plans):
        data = read_raw(folder / "divider.raw")
        time = data["time"]
        stages = [(data[f"v({positive})"] - data[f"v({negative})"], 0.0, True)
                  for positive, negative in (("xosc.ip", "xosc.in"), ("half_p", "half_n"),
                                             ("quarter_p", "quarter_n"))]
        # the counter's stages change state on the rising edge of its own clock
        stages.append((data["v(xdivn.clk)"], setting.vcore / 2, False))
        delays, parts = stage_delays(time, stages, data["v(fb)"], setting.vcore / 2)
        delay = float(delays[-1])
        result[str(ndiv)] = {"band": band, "vctrl_v": vctrl, "delay_s": delay,
                             "stage_s": parts[-1].tolist(), "edges": int(delays.size),
                             "fb_edge_v": edge_samples(time, data["v(fb)"], setting.vcore / 2)}
    return result, sum(cpu)


# parameter file

def divider_section(by_rate):
    """Divider section: the longest delay over the rates run, and each rate's own figures."""
    if not by_rate:
        raise FitError("no divider delay was measured")
    delays = [entry["delay_s"] for entry in by_rate.values()]
    if not all(math.isfinite(delay) and delay > 0 for delay in delays):
        raise FitError(f"divider delays {delays} are not all positive")
    return {"delay_s": max(delays), "by_rate": by_rate}


def settle_time(time, wave, target, tolerance):
    """First time after which wave stays within tolerance of target; nan if it never does."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(wave, dtype=float) - target)
    if time.shape != error.shape or time.size == 0 or not np.all(np.isfinite(error)):
        raise FitError("settling needs equal, finite time and value arrays")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] + 1 == time.size:
        return math.nan
    return float(time[outside[-1] + 1])


def parameters(setting, bands=range(8), rates=(24, 28, 32), figures=None):
    """Parameter file of the loop model at this corner, without its noise and trim sections."""
    figures = {} if figures is None else figures
    with ProcessPoolExecutor(PARALLEL) as pool, ThreadPoolExecutor(1) as thread:
        tuning = thread.submit(kvco, setting, list(bands), pool)
        detector, detector_cpu = pfd(setting, pool)
        currents, pump_cpu = pump(setting, detector["low_v"], detector["high_v"], pool)
        filter_fit, filter_cpu = filter_values(setting, pool)
        settling, hold_cpu = hold(setting, detector["low_v"], detector["high_v"], pool)
        curves_by_band, kvco_cpu = tuning.result()
        delays, divider_cpu = divider(setting, curves_by_band, rates, pool)
        lanes = {rate: (entry["vctrl_v"], entry["fb_edge_v"]) for rate, entry in delays.items()}
        charges, charge_cpu = charge(setting, lanes, pool)
    figures.update({
        "fit_kvco_cpu_s": kvco_cpu, "fit_pfd_cpu_s": detector_cpu, "fit_pump_cpu_s": pump_cpu,
        "fit_filter_cpu_s": filter_cpu, "fit_hold_cpu_s": hold_cpu, "fit_divider_cpu_s": divider_cpu,
        "fit_charge_cpu_s": charge_cpu,
    })
    figures["fit_cpu_s"] = sum(figures[name] for name in list(figures) if name.endswith("_cpu_s"))
    return {
        "corner": setting.corner,
        "temp_c": setting.temp,
        "vdd": setting.vdd,
        "vcore": setting.vcore,
        "ref_hz": REF_HZ,
        "bands": curves_by_band,
        "pump": currents,
        "pfd": {"reset_s": detector["reset_s"]},
        "divider": divider_section(delays),
        "filter": {key: filter_fit[key] for key in ("r_ohm", "c1_f", "c2_f")},
        "hold": settling,
        "charge": charges,
    }


def summary(parameters):
    """Figures of a parameter file for the log, in sign-off's name = value form."""
    vcore = parameters["vcore"]
    figures = {}
    for band, curve in parameters["bands"].items():
        volts = np.asarray(curve["vctrl_v"])
        hz = np.asarray(curve["f_hz"])
        inside = (volts >= USABLE[0] * vcore - 1e-6) & (volts <= USABLE[1] * vcore + 1e-6)
        low, high = hz[inside][0], hz[inside][-1]
        middle = float(np.interp(0.5 * vcore, volts, hz))
        figures[f"fit_f_b{band}_low_ghz"] = low / 1e9
        figures[f"fit_f_b{band}_high_ghz"] = high / 1e9
        figures[f"fit_kvco_b{band}_per_v"] = (high - low) / (volts[inside][-1] - volts[inside][0]) / middle
    pump_fit = parameters["pump"]
    volts = np.asarray(pump_fit["vctrl_v"])
    up = np.asarray(pump_fit["up_a"])
    dn = np.asarray(pump_fit["dn_a"])
    inside = (volts >= USABLE[0] * vcore - 1e-6) & (volts <= USABLE[1] * vcore + 1e-6)
    figures["fit_up_ua"] = float(np.interp(0.5 * vcore, volts, up)) * 1e6
    figures["fit_dn_ua"] = float(np.interp(0.5 * vcore, volts, dn)) * 1e6
    figures["fit_mismatch_pct"] = float(np.max(np.abs(up - dn)[inside] / ((up + dn)[inside] / 2))) * 100
    figures["fit_leak_na"] = float(np.max(np.abs(pump_fit["leak_a"])[inside])) * 1e9
    figures["fit_reset_ps"] = parameters["pfd"]["reset_s"] * 1e12
    for rate, entry in parameters["divider"]["by_rate"].items():
        figures[f"fit_divider_n{rate}_ps"] = entry["delay_s"] * 1e12
        figures[f"fit_divider_n{rate}_band"] = entry["band"]
    filter_fit = parameters["filter"]
    figures["fit_r_kohm"] = filter_fit["r_ohm"] / 1e3
    figures["fit_c1_pf"] = filter_fit["c1_f"] * 1e12
    figures["fit_c2_pf"] = filter_fit["c2_f"] * 1e12
    for rate, entry in parameters["charge"].items():
        figures[f"fit_charge_fc_n{rate}"] = entry["net_c"] * 1e15
        figures[f"fit_charge_error_ps_n{rate}"] = entry["error_s"] * 1e12
        figures[f"fit_charge_harmonic_na_n{rate}"] = abs(complex(*entry["harmonic_a"])) * 1e9
        figures[f"fit_charge_ripple_uv_n{rate}"] = abs(complex(*entry["ripple_v"])) * 1e6
        figures[f"fit_charge_drift_fc_n{rate}"] = entry["drift_c"] * 1e15
    settling = parameters["hold"]
    vmid = vcore / 2
    for name, key in (("vctrl", "vctrl_v"), ("c1", "c1_v")):
        figures[f"fit_hold_{name}_1pct_ns"] = settle_time(settling["t_s"], settling[key], vmid, 0.01 * vmid) * 1e9
        figures[f"fit_hold_{name}_end_v"] = settling[key][-1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block fits of the loop model at one corner")
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    parser.add_argument("--out", required=True, type=Path, help="parameter file to write")
    parser.add_argument("--bands", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--rates", default="24,28,32")
    parser.add_argument("--folder", type=Path, help="run folder in place of the bench's own")
    parser.add_argument("--cells", type=Path, help="folder of cell netlists in place of build/cells")
    args = parser.parse_args(argv)
    setting = spice.setting("fit", args.corner)
    if args.cells is not None:
        cells = sorted(args.cells.resolve().glob("*.spice"))
        if not cells:
            raise FitError(f"no cell netlists in {args.cells}")
        setting.netlist.write_text("".join(f'.include "{path}"\n' for path in cells))
    if args.folder is not None:
        setting.folder = args.folder.resolve()
        setting.folder.mkdir(parents=True, exist_ok=True)
    bands = [int(band) for band in args.bands.split(",")]
    rates = [int(rate) for rate in args.rates.split(",")]
    figures = {}
    result = parameters(setting, bands, rates, figures)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1) + "\n")
    for name, value in {**summary(result), **figures}.items():
        spice.printed(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
