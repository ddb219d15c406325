"""Noise sources of the loop model: ring phase noise, pump current noise and V-to-I noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
ring's phase noise is an estimate: its impulse sensitivity function from charge kicks and
its device noise from .noise at frozen points of the cycle, combined after Hajimiri and
Lee (A General Theory of Phase Noise in Electrical Oscillators, IEEE Journal of
Solid-State Circuits, 1998).
"""
import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wimquad import measure, osc, spice
from wimquad.raw import RawError, read_raw

RATES = (24, 28, 32)
REF_HZ = 1.0e8
REF_DBC_PER_HZ = -150.0
NODES = ("ip", "qp", "in", "qn")
# phase lag of each output behind ip, by the ring's rotational symmetry
LAG = {"ip": 0.0, "qp": 0.5 * math.pi, "in": math.pi, "qn": 1.5 * math.pi}

PER_DECADE = 10
OFFSETS = np.logspace(3, 8, 5 * PER_DECADE + 1)
# white level of the frozen-ring noise, well above the flicker corner
WHITE_HZ = 1.0e9

KICK_CHARGE = 2e-15
KICK_WIDTH = 3e-12
KICK_EDGE = 1e-12
KICKS = 20
CYCLES_BETWEEN = 6
# a kick's amplitude error has decayed to about 2% of its phase step after three cycles
CYCLES_SKIPPED = 3
FINAL_CYCLES = 3
# the ring's period and ilatch still drift at 3 ns (about 0.1% a nanosecond), and a first
# kick fitted across that drift came out 40% of the ISF's rms off; at slow the period still
# shortens by 0.2 ps a cycle at 5 ns and is within 0.02% of its final value from about 7 ns,
# and a first kick at 6 ns, fitted from 4 ns on, came out 11% of the rms off
START_UP = 10e-9
# the kicks are planned on the period of a run of the same deck without them, read from
# FREE_WINDOW before START_UP to FREE_CYCLES planned cycles after it: the lock point leaves
# the ring up to about 0.4% off the rate, which alone turns a kick six cycles later 0.15 rad
# from the phase planned for it
FREE_WINDOW = 2e-9
FREE_CYCLES = 8
STEP = 3.5e-12
FROZEN = 12
# stand-in for the two phase-buffer inputs on each ring output, fitted at every corner
# between these two values, and the second divider's input
STANDIN_TRIAL = (20e-15, 35e-15)
STANDIN_ERROR = 0.005
HALF_LOAD = "20f"
FREQUENCY_STEP = 5e-12
FREQUENCY_STOP = 4.5e-9
FREQUENCY_SETTLE = 2e-9
# largest departure of the double kick's step per charge from the single-kick ISF, as a
# share of the ISF's rms
LINEARITY = 0.1
ISF_ORDER = 5
# largest rms departure of the single kicks from their fitted ISF, as a share of its rms
FIT_RESIDUAL = 0.1


class NoiseError(ValueError):
    pass


@dataclass
class Kicks:
    phase: np.ndarray
    shift: np.ndarray
    charge: np.ndarray
    period: float


def osc_body(path=spice.ROOT / "cells" / "wimquad.spice"):
    """Ports and element lines of wimquad_osc, to be placed flat in a deck."""
    text = Path(path).read_text()
    found = re.search(r"^\.subckt\s+wimquad_osc\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise NoiseError(f"{path}: no wimquad_osc")
    lines = found.group(1).splitlines()
    header = [lines[0]]
    index = 1
    while index < len(lines) and lines[index].startswith("+"):
        header.append(lines[index][1:])
        index += 1
    ports = " ".join(header).split()
    body = [line for line in lines[index:] if line.strip() and not line.startswith("*")]
    return ports, body


def bench_sources(setting, band, vctrl):
    lines = [
        "vvss vss 0 0",
        f"vdd vdd 0 {setting.vdd}",
        f"vcore vcore 0 {setting.vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        f"vctrl vctrl 0 dc {vctrl:.5f}",
    ]
    lines += [f"vband{bit} band{bit} 0 dc {((band >> bit) & 1) * setting.vcore:.4f}" for bit in range(3)]
    return lines


def ring_deck_body(setting, band, vctrl, standin):
    """wimquad_osc placed flat with the oscillator bench's loads, phase buffers replaced.

    The four phase buffers and everything behind them cost about eight times the ring's own
    simulation time, so each output carries a stand-in capacitance in their place. The
    first divider, its dummy, the route loads and the V-to-I converter stay as transistors.
    With no stand-in the deck carries the oscillator bench's real loads, to fit it against.
    """
    _, body = osc_body()
    lines = bench_sources(setting, band, vctrl)
    if standin is None:
        return lines + ["", *body, "", *osc.loads()]
    kept = [line for line in body if not line.lower().startswith("xbuf")]
    lines += ["", *kept, ""]
    lines += [f"cstandin_{node} {node} 0 {standin:.4g}" for node in NODES]
    lines += [
        "* the pump's reference diode, the second divider's input",
        "xmref ipump ipump 0 0 sg13_lv_nmos w=20u l=2u ng=4 m=1",
        f"chalf_p half_p 0 {HALF_LOAD}",
        f"chalf_n half_n 0 {HALF_LOAD}",
    ]
    return lines


def kick_plan(period, kicks=KICKS, between=CYCLES_BETWEEN):
    """Kick centres, nodes and charges.

    Single kicks turn through the four outputs, and their phases, referred to ip through
    the ring's symmetry, step through the cycle by the golden ratio so that any number of
    them covers it evenly. The kick after the last of them repeats it with twice the charge,
    and one more single kick repeats it again. Each kick moves the ring's phase, by up to
    0.09 rad for a single kick, so the double kick lands that far from the single kick it
    repeats, and the one after it puts a single kick of the same node on its other side.
    """
    golden = (math.sqrt(5) - 1) / 2
    times, nodes, charges = [], [], []
    for index in range(kicks + 2):
        node = NODES[min(index, kicks - 1) % 4]
        offset = (min(index, kicks - 1) * golden + LAG[node] / (2 * math.pi)) % 1.0
        times.append(START_UP + (index * between + offset) * period)
        nodes.append(node)
        charges.append(2 * KICK_CHARGE if index == kicks else KICK_CHARGE)
    stop = times[-1] + (between + FINAL_CYCLES) * period
    return np.array(times), nodes, np.array(charges), stop


def kick_sources(times, nodes, charges):
    """One source of trapezoid current pulses into each kicked node."""
    lines = []
    flat = KICK_WIDTH - KICK_EDGE
    for node in NODES:
        points = ["0 0"]
        for centre, target, charge in zip(times, nodes, charges):
            if target != node:
                continue
            height = charge / KICK_WIDTH
            start = centre - KICK_WIDTH / 2 - KICK_EDGE / 2
            points += [
                f"{start:.6e} 0",
                f"{start + KICK_EDGE:.6e} {height:.6e}",
                f"{start + KICK_EDGE + flat:.6e} {height:.6e}",
                f"{start + 2 * KICK_EDGE + flat:.6e} 0",
            ]
        if len(points) > 1:
            lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def kick_deck(setting, band, vctrl, standin, times, nodes, charges, stop, step=STEP, raw="kick.raw"):
    lines = [
        "ring impulse sensitivity by charge kicks",
        *spice.includes(setting, top=False),
        "",
        *ring_deck_body(setting, band, vctrl, standin),
        "",
        "* start-up push, then the kicks",
        "istart 0 in pwl(0 0 50p 0 60p 2m 100p 2m 110p 0)",
        *kick_sources(times, nodes, charges),
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
        f"write {raw} " + " ".join(f"v({node})" for node in (*NODES, "itune", "ilatch")),
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _edges(time, positive, negative):
    """Alternating zero crossings of a differential pair, the first one rising."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    rising = measure.crossings(time, difference, 0.0, +1)
    falling = measure.crossings(time, difference, 0.0, -1)
    if rising.size < 4 or falling.size < 4:
        raise NoiseError("the ring does not oscillate")
    falling = falling[falling > rising[0]]
    count = min(rising.size, falling.size)
    edges = np.empty(2 * count)
    edges[0::2] = rising[:count]
    edges[1::2] = falling[:count]
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("rising and falling crossings do not alternate")
    return edges


def _fit(edges, index, after):
    """Period, drift, centre and the offsets before and after a kick of t = A + P c + D (c - m)^2."""
    cycles = index / 2.0
    centre = float(cycles.mean())
    matrix = np.column_stack([
        cycles, (cycles - centre) ** 2, (index % 2).astype(float),
        (~after).astype(float), after.astype(float),
    ])
    solution, *_ = np.linalg.lstsq(matrix, edges, rcond=None)
    period, drift, _, first, second = solution
    return period, drift, centre, first, second


def kick_shifts(time, positive, negative, kicks, charges, cycles_skipped=CYCLES_SKIPPED):
    """Phase of each kick in the cycle and the phase step it leaves, from the zero crossings.

    Phase 0 is the rising zero crossing of positive - negative. For every kick one period,
    a slow drift and two offsets are fitted to the quiet crossings before it and to those
    after it from cycles_skipped cycles on, until the next kick. A step that advances the
    crossings is positive.
    """
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kicks.size < 1 or kicks.shape != charges.shape:
        raise NoiseError("kick times and charges must be non-empty and of equal length")
    if np.any(np.diff(kicks) <= 0) or np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise NoiseError("kicks must be in time order and carry a finite charge")
    edges = _edges(time, positive, negative)
    index = np.arange(edges.size)
    period = 2 * float(np.median(np.diff(edges)))
    guard = 0.25 * period
    spacing = kicks[1] - kicks[0] if kicks.size > 1 else 12 * period
    bounds = np.concatenate(([kicks[0] - spacing], kicks, [np.inf]))
    phases, shifts, periods = [], [], []
    for number, kick in enumerate(kicks):
        before = (edges > bounds[number] + cycles_skipped * period) & (edges < kick - guard)
        after = (edges > kick + cycles_skipped * period) & (edges < bounds[number + 2] - guard)
        if np.sum(before) < 4 or np.sum(after) < 4:
            raise NoiseError(f"kick {number} at {kick:g} s has too few quiet crossings around it")
        chosen = before | after
        period_fit, drift, centre, first, second = _fit(edges[chosen], index[chosen], after[chosen])
        # cycle count of the kick on the curve through the crossings before it
        cycles = (kick - first) / period_fit
        for _ in range(3):
            cycles = (kick - first - drift * (cycles - centre) ** 2) / period_fit
        local = period_fit + 2 * drift * (cycles - centre)
        phases.append(2 * math.pi * (cycles % 1.0))
        shifts.append(-2 * math.pi * (second - first) / local)
        periods.append(local)
    return Kicks(np.array(phases), np.array(shifts), charges, float(np.median(periods)))


def isf(kicks, nodes):
    """Impulse sensitivity of ip (rad/C) against phase, each kick mapped through the ring's
    rotational symmetry; returns phase and value sorted by phase."""
    if len(nodes) != kicks.phase.size:
        raise NoiseError("one node is needed for every kick")
    phase = np.array([(p - LAG[node]) % (2 * math.pi) for p, node in zip(kicks.phase, nodes)])
    value = kicks.shift / kicks.charge
    order = np.argsort(phase)
    return phase[order], value[order]


def fourier(phase, value, order=ISF_ORDER):
    """Least-squares Fourier series of samples over one period of 2 pi, as a function."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.ndim != 1 or phase.shape != value.shape or phase.size < 2 * order + 2:
        raise NoiseError(f"an order-{order} ISF needs at least {2 * order + 2} samples of equal length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(value))):
        raise NoiseError("sample holds a non-finite value")

    def basis(at):
        at = np.asarray(at, dtype=float)
        columns = [np.ones_like(at)]
        for harmonic in range(1, order + 1):
            columns += [np.cos(harmonic * at), np.sin(harmonic * at)]
        return np.stack(columns, axis=-1)

    matrix = basis(phase)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise NoiseError("kick phases do not cover the cycle")
    coefficients, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return lambda at: basis(at) @ coefficients


def fit_residual(phase, value):
    """Rms departure of the samples from their fitted ISF, as a share of the ISF's rms."""
    curve = fourier(phase, value)
    grid = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    rms = float(np.sqrt(np.mean(curve(grid) ** 2)))
    if rms == 0:
        raise NoiseError("the kicks leave no phase step")
    return float(np.sqrt(np.mean((np.asarray(value) - curve(phase)) ** 2)) / rms)


def node_weights(isf_phase, isf_value, frozen_phase):
    """ISF of each output node at the frozen phases, shape (points, nodes) in NODES order."""
    curve = fourier(isf_phase, isf_value)
    return np.column_stack([curve(np.asarray(frozen_phase) - LAG[node]) for node in NODES])


def phase_noise(offsets, weights, node_psd, white_psd):
    """L(f) in dBc/Hz after Hajimiri and Lee from the ISF and cyclostationary node noise.

    weights: ISF (rad/C) of each node at each frozen phase, shape (points, nodes).
    node_psd: noise current into each node (A^2/Hz, single-sided) at the offsets,
    shape (points, nodes, offsets). white_psd: the white level of each, shape (points, nodes).
    The white part uses the rms of the effective ISF and the flicker part its DC value,
    node by node, with the nodes taken as independent sources.
    """
    offsets = np.asarray(offsets, dtype=float)
    weights = np.asarray(weights, dtype=float)
    node_psd = np.asarray(node_psd, dtype=float)
    white_psd = np.asarray(white_psd, dtype=float)
    if weights.ndim != 2 or node_psd.shape != (*weights.shape, offsets.size) \
            or white_psd.shape != weights.shape:
        raise NoiseError("ISF and node noise shapes do not agree")
    for name, array in (("offsets", offsets), ("ISF", weights), ("node noise", node_psd),
                        ("white level", white_psd)):
        if not np.all(np.isfinite(array)):
            raise NoiseError(f"{name} holds a non-finite value")
    if np.any(offsets <= 0) or np.any(node_psd < 0) or np.any(white_psd < 0):
        raise NoiseError("offsets must be positive and spectra non-negative")
    white = np.mean(weights ** 2 * white_psd, axis=0).sum()
    flicker_psd = np.clip(node_psd - white_psd[..., None], 0.0, None)
    dc = np.mean(weights[..., None] * np.sqrt(flicker_psd), axis=0)
    flicker = np.sum(dc ** 2, axis=0)
    phase_psd = (white + flicker) / (2 * math.pi * offsets) ** 2
    return 10 * np.log10(phase_psd / 2)


def linearity(kicks, nodes):
    """Departure of the double kick's step per charge from the single kicks' ISF at its
    phase, as a share of the ISF's rms.

    The ISF there is the fitted series plus the departures of the two single kicks on
    either side of it in phase, interpolated.
    """
    single = kicks.charge == kicks.charge.min()
    if single.size < 3 or np.sum(~single) != 1 or not single[0]:
        raise NoiseError("one kick after the first, and only it, must carry double charge")
    double_at = int(np.flatnonzero(~single)[0])
    kept = Kicks(kicks.phase[single], kicks.shift[single], kicks.charge[single], kicks.period)
    phase, value = isf(kept, [node for node, flag in zip(nodes, single) if flag])
    curve = fourier(phase, value)
    grid = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    rms = float(np.sqrt(np.mean(curve(grid) ** 2)))
    if rms == 0:
        raise NoiseError("the single kicks leave no phase step")

    # the series misses the steep edge of the ISF by up to a tenth of its rms, which is as
    # much as the check allows, so the departures of the two neighbours are added to it
    double = (kicks.phase[double_at] - LAG[nodes[double_at]]) % (2 * math.pi)
    departure = value - curve(phase)
    wrapped = np.concatenate((phase[-1:] - 2 * math.pi, phase, phase[:1] + 2 * math.pi))
    local = float(np.interp(double, wrapped, np.concatenate((departure[-1:], departure, departure[:1]))))
    step = kicks.shift[double_at] / kicks.charge[double_at]
    return float((step - curve(double) - local) / rms)


def frozen_points(time, voltages, period, phases, after):
    """Node voltages at the given phases of one cycle that starts at a rising crossing of
    ip - in later than after."""
    edges = _edges(time, voltages["ip"], voltages["in"])
    rising = edges[0::2]
    starts = rising[(rising > after) & (rising + period < time[-1])]
    if starts.size == 0:
        raise NoiseError("no whole quiet cycle to freeze")
    instants = starts[0] + np.asarray(phases) / (2 * math.pi) * period
    return {name: np.interp(instants, time, value) for name, value in voltages.items()}


def frozen_deck(setting, band, points):
    """The ring alone with its outputs and bias lines held at each frozen point; .noise of the
    current into every output node. The bias lines are held so that the V-to-I converter's
    noise, which the model takes on vctrl, is not counted twice."""
    count = len(points["ip"])
    lines = [
        "ring noise at frozen points of its cycle",
        *spice.includes(setting, top=False),
        "",
        "vvss vss 0 0",
        f"vdd vdd 0 {setting.vdd}",
        f"vcore vcore 0 {setting.vcore}",
    ]
    lines += [f"vband{bit} band{bit} 0 dc {((band >> bit) & 1) * setting.vcore:.4f}" for bit in range(3)]
    lines.append("xring itune ilatch band0 band1 band2 ip in qp qn vdd vcore vss ring")
    for node in (*NODES, "itune", "ilatch"):
        lines.append(f"vh_{node} {node} 0 dc {points[node][0]:.6f} ac 1")
    for node in NODES:
        lines.append(f"hp_{node} p_{node} 0 vh_{node} 1")
    lines += [".options sparse", ".control", "set filetype=binary"]
    analysis = 0
    for point in range(count):
        for node in (*NODES, "itune", "ilatch"):
            lines.append(f"alter vh_{node} dc={points[node][point]:.6f}")
        for node in NODES:
            analysis += 1
            lines.append(f"noise v(p_{node}) vh_{node} dec {PER_DECADE} {OFFSETS[0]:.4g} {WHITE_HZ:.4g}")
            lines.append(f"setplot noise{2 * analysis - 1}")
            lines.append(f"write frozen_{point}_{node}.raw onoise_spectrum")
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def spectrum(path, vector="onoise_spectrum"):
    """Frequency and PSD (unit^2/Hz) of one noise spectrum in a noise raw file."""
    try:
        data = read_raw(path)
    except (RawError, OSError) as error:
        raise NoiseError(str(error)) from None
    frequency = data.get("frequency")
    density = data.get(vector)
    if frequency is None or density is None:
        raise NoiseError(f"{path}: no noise spectrum")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise NoiseError(f"{path}: garbled noise spectrum")
    return frequency, density ** 2


def on_offsets(frequency, psd):
    """PSD at OFFSETS and at WHITE_HZ, read from a sweep that holds them."""
    values = []
    for target in (*OFFSETS, WHITE_HZ):
        nearest = int(np.argmin(np.abs(np.log(frequency / target))))
        if abs(frequency[nearest] / target - 1) > 1e-3:
            raise NoiseError(f"noise sweep lacks {target:g} Hz")
        values.append(psd[nearest])
    return np.array(values[:-1]), values[-1]


def pump_deck(setting):
    """Pump with up and dn both on, vctrl held at vmid, fed by the V-to-I converter's ipump."""
    vmid = setting.vcore / 2
    lines = [
        "pump output noise, both sources on",
        *spice.includes(setting, top=False),
        "",
        "vvss vss 0 0",
        f"vcore vcore 0 {setting.vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        f"vhold vctrl 0 dc {vmid:.5f} ac 1",
        "hprobe probe 0 vhold 1",
        "xv2i vctrl iref ipump itune ilatch vcore vss v2i",
        "* detector outputs at vcore levels, both asserted",
        "xpump vcore 0 vcore 0 0 ipump vctrl vcore vss pump",
        ".options sparse",
        ".control",
        "set filetype=binary",
        f"noise v(probe) vhold dec {PER_DECADE} {OFFSETS[0]:.4g} {WHITE_HZ:.4g}",
        "setplot noise1",
        "write pump_noise.raw onoise_spectrum",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def v2i_deck(setting):
    """V-to-I converter at vmid, loaded by the ring's tails, its itune noise referred to vctrl."""
    vmid = setting.vcore / 2
    lines = [
        "v2i noise referred to vctrl",
        *spice.includes(setting, top=False),
        "",
        "vvss vss 0 0",
        f"vdd vdd 0 {setting.vdd}",
        f"vcore vcore 0 {setting.vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        f"vctrl vctrl 0 dc {vmid:.5f} ac 1",
        "vband0 band0 0 dc 0",
        "vband1 band1 0 dc 0",
        "vband2 band2 0 dc 0",
        "xv2i vctrl iref ipump itune ilatch vcore vss v2i",
        "xring itune ilatch band0 band1 band2 ip in qp qn vdd vcore vss ring",
        "xmref ipump ipump 0 0 sg13_lv_nmos w=20u l=2u ng=4 m=1",
        ".options sparse",
        ".control",
        "set filetype=binary",
        f"noise v(itune) vctrl dec {PER_DECADE} {OFFSETS[0]:.4g} {WHITE_HZ:.4g}",
        "setplot noise1",
        "write v2i_noise.raw onoise_spectrum inoise_spectrum",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@dataclass
class RingResult:
    band: int
    vctrl: float
    ring_hz: float
    dbc_per_hz: np.ndarray
    linearity: float
    residual: float
    isf_rms: float
    isf_dc: float
    cpu_seconds: float


def free_period(time, positive, negative):
    """Period of the ring from its rising crossings in the window before the kicks start."""
    try:
        return 1.0 / measure.differential_frequency(time, positive, negative,
                                                    after=START_UP - FREE_WINDOW, least_cycles=4)
    except measure.MeasureError as error:
        raise NoiseError(f"free run: {error}") from None


def ring(setting, rate, band, vctrl, standin, folder, step=STEP):
    """Free-running L(f) of the ring at one band and vctrl, from its ISF and frozen noise."""
    folder = Path(folder)
    planned = 1.0 / (rate * REF_HZ)
    free_run = spice.run(kick_deck(setting, band, vctrl, standin, [], [], [],
                                   START_UP + FREE_CYCLES * planned, step, "free.raw"), folder, "free")
    free = read_raw(folder / "free.raw")
    times, nodes, charges, stop = kick_plan(free_period(free["time"], free["v(ip)"], free["v(in)"]))
    deck = kick_deck(setting, band, vctrl, standin, times, nodes, charges, stop, step)
    kick_run = spice.run(deck, folder, "kick")
    data = read_raw(folder / "kick.raw")
    voltages = {name: data[f"v({name})"] for name in (*NODES, "itune", "ilatch")}
    kicks = kick_shifts(data["time"], voltages["ip"], voltages["in"], times, charges)
    ratio = linearity(kicks, nodes)
    if abs(ratio) > LINEARITY:
        raise NoiseError(f"n = {rate}: the double kick departs by {ratio:.3f} of the ISF's rms")
    single = charges == KICK_CHARGE
    isf_phase, isf_value = isf(
        Kicks(kicks.phase[single], kicks.shift[single], kicks.charge[single], kicks.period),
        [node for node, flag in zip(nodes, single) if flag],
    )
    residual = fit_residual(isf_phase, isf_value)
    if residual > FIT_RESIDUAL:
        raise NoiseError(f"n = {rate}: the single kicks depart from their ISF by {residual:.3f} of its rms")

    frozen_phase = 2 * math.pi * np.arange(FROZEN) / FROZEN
    points = frozen_points(data["time"], voltages, kicks.period, frozen_phase,
                           times[-1] + CYCLES_SKIPPED * kicks.period)
    noise_run = spice.run(frozen_deck(setting, band, points), folder, "frozen")
    node_psd = np.empty((FROZEN, len(NODES), OFFSETS.size))
    white_psd = np.empty((FROZEN, len(NODES)))
    for point in range(FROZEN):
        for column, node in enumerate(NODES):
            frequency, psd = spectrum(folder / f"frozen_{point}_{node}.raw")
            node_psd[point, column], white_psd[point, column] = on_offsets(frequency, psd)
    weights = node_weights(isf_phase, isf_value, frozen_phase)
    dbc = phase_noise(OFFSETS, weights, node_psd, white_psd)

    # isf figures for the record
    grid = np.linspace(0, 2 * math.pi, 512, endpoint=False)
    sampled = fourier(isf_phase, isf_value)(grid)
    return RingResult(
        band=band, vctrl=vctrl, ring_hz=1.0 / kicks.period, dbc_per_hz=dbc, linearity=ratio,
        residual=residual,
        isf_rms=float(np.sqrt(np.mean(sampled ** 2))), isf_dc=float(np.mean(sampled)),
        cpu_seconds=free_run.cpu_seconds + kick_run.cpu_seconds + noise_run.cpu_seconds,
    )


def pump_noise(setting, folder):
    result = spice.run(pump_deck(setting), folder, "pump")
    frequency, psd = spectrum(Path(folder) / "pump_noise.raw")
    return on_offsets(frequency, psd)[0], result.cpu_seconds


def v2i_noise(setting, folder):
    result = spice.run(v2i_deck(setting), folder, "v2i")
    frequency, psd = spectrum(Path(folder) / "v2i_noise.raw", "inoise_spectrum")
    return on_offsets(frequency, psd)[0], result.cpu_seconds


def checked_operating(operating, vcore):
    """(band, vctrl) of each rate, or NoiseError."""
    if not isinstance(operating, dict):
        raise NoiseError("operating must map each rate to (band, vctrl)")
    chosen = {}
    for rate in RATES:
        entry = operating.get(rate, operating.get(str(rate)))
        if entry is None:
            raise NoiseError(f"no operating point for n = {rate}")
        try:
            band, vctrl = entry
            band_number, volts = int(band), float(vctrl)
        except (TypeError, ValueError):
            raise NoiseError(f"operating point of n = {rate} is not (band, vctrl): {entry!r}") from None
        if band_number != band or not 0 <= band_number <= 7:
            raise NoiseError(f"band {band!r} of n = {rate} is not 0 to 7")
        if not (math.isfinite(volts) and 0.0 <= volts <= vcore):
            raise NoiseError(f"vctrl {vctrl!r} of n = {rate} lies outside 0 to vcore")
        chosen[rate] = (band_number, volts)
    return chosen


@dataclass
class Sources:
    section: dict
    rings: dict
    standin: "Standin"
    cpu_seconds: float


def measure_sources(setting, operating, folder=None):
    chosen = checked_operating(operating, setting.vcore)
    folder = Path(folder) if folder else Path(setting.folder) / "noise"
    loads = standin(setting, *chosen[28], folder / "loads")
    # each run has a folder of its own, so the kick runs and the .noise runs go at once
    with ThreadPoolExecutor(len(RATES) + 2) as pool:
        kicks = {rate: pool.submit(ring, setting, rate, *chosen[rate], loads.farads, folder / f"n{rate}")
                 for rate in RATES}
        pump_run = pool.submit(pump_noise, setting, folder / "pump")
        v2i_run = pool.submit(v2i_noise, setting, folder / "v2i")
        rings = {rate: kick.result() for rate, kick in kicks.items()}
        pump_psd, pump_cpu = pump_run.result()
        v2i_psd, v2i_cpu = v2i_run.result()
    section = {
        "f_hz": [float(value) for value in OFFSETS],
        "pump_a2_per_hz": [float(value) for value in pump_psd],
        "vctrl_v2_per_hz": [float(value) for value in v2i_psd],
        "ring_dbc_per_hz": {str(rate): [float(value) for value in rings[rate].dbc_per_hz]
                            for rate in RATES},
        "ref_dbc_per_hz": REF_DBC_PER_HZ,
    }
    cpu = loads.cpu_seconds + pump_cpu + v2i_cpu + sum(result.cpu_seconds for result in rings.values())
    return Sources(section, rings, loads, cpu)


def sources(setting, operating):
    """The "noise" section of the parameter file; operating maps n to (band, vctrl)."""
    return measure_sources(setting, operating).section


def frequency_deck(setting, runs, standin, stop=FREQUENCY_STOP):
    """Transients of the kick bench without kicks, one for each (name, band, vctrl), with a
    stand-in of this many farads or, for None, the real loads."""
    lines = [
        "ring frequency for the lock points",
        *spice.includes(setting, top=False),
        "",
        *ring_deck_body(setting, 0, setting.vcore / 2, standin),
        "istart 0 in pwl(0 0 50p 0 60p 2m 100p 2m 110p 0)",
        ".options method=trap",
        ".control",
        "set filetype=binary",
    ]
    for name, band, vctrl in runs:
        for bit in range(3):
            lines.append(f"alter vband{bit} dc={((band >> bit) & 1) * setting.vcore:.4f}")
        lines.append(f"alter vctrl dc={vctrl:.5f}")
        lines.append(f"tran {FREQUENCY_STEP:.3g} {stop:.3g}")
        lines.append(f"write {name}.raw v(ip) v(in)")
        lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(setting, runs, folder, standin, name="frequency"):
    result = spice.run(frequency_deck(setting, runs, standin), folder, name)
    found = {}
    for name, band, vctrl in runs:
        data = read_raw(Path(folder) / f"{name}.raw")
        try:
            found[(band, round(vctrl, 5))] = measure.differential_frequency(
                data["time"], data["v(ip)"], data["v(in)"], after=FREQUENCY_SETTLE)
        except measure.MeasureError:
            found[(band, round(vctrl, 5))] = math.nan
    return found, result.cpu_seconds


def nearest_band(frequencies_at_vmid, target):
    """Band whose vmid frequency is nearest the target; a band that did not run is skipped."""
    usable = {band: hz for band, hz in frequencies_at_vmid.items() if math.isfinite(hz) and hz > 0}
    if not usable:
        raise NoiseError("no band oscillates at vmid")
    return min(usable, key=lambda band: abs(usable[band] - target))


def lock_points(setting, folder, standin=sum(STANDIN_TRIAL) / 2):
    """Band whose vmid frequency is nearest each rate, and vctrl at the rate on its curve."""
    vmid = round(setting.vcore / 2, 5)
    middle, cpu = frequencies(setting, [(f"b{band}", band, vmid) for band in range(8)], folder, standin)
    bands = {rate: nearest_band({band: middle[(band, vmid)] for band in range(8)}, rate * REF_HZ)
             for rate in RATES}
    shares = (0.35, 0.65)
    runs = [(f"b{band}_{index}", band, round(share * setting.vcore, 5))
            for band in sorted(set(bands.values())) for index, share in enumerate(shares)]
    curve, more = frequencies(setting, runs, folder, standin, "curve")
    curve.update(middle)
    chosen = {}
    for rate, band in bands.items():
        volts = sorted([vmid] + [round(share * setting.vcore, 5) for share in shares])
        freqs = [curve[(band, volts_at)] for volts_at in volts]
        if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
            raise NoiseError(f"band {band} does not rise with vctrl")
        usable = (0.3 * setting.vcore, 0.7 * setting.vcore)
        vctrl = float(np.clip(np.interp(rate * REF_HZ, freqs, volts), *usable))
        chosen[rate] = (band, vctrl)
    return chosen, cpu + more


@dataclass
class Standin:
    farads: float
    real_hz: float
    error: float
    cpu_seconds: float


def fit_standin(real_hz, trials):
    """Stand-in capacitance at which the frequency matches real_hz, from (farads, hz) trials
    on a line of period against capacitance."""
    (low, low_hz), (high, high_hz) = trials
    values = (real_hz, low_hz, high_hz, low, high)
    if not all(math.isfinite(value) and value > 0 for value in values) or high <= low:
        raise NoiseError("stand-in trials must be positive, finite and in order")
    if not low_hz > high_hz:
        raise NoiseError("the ring does not slow down with its load")
    slope = (1 / high_hz - 1 / low_hz) / (high - low)
    farads = low + (1 / real_hz - 1 / low_hz) / slope
    if not 0 < farads < 4 * high:
        raise NoiseError(f"stand-in of {farads * 1e15:.1f} fF is out of range")
    return farads


def standin(setting, band, vctrl, folder):
    """Stand-in for the phase buffers, fitted to the real loads at one point and checked."""
    key = (band, round(vctrl, 5))
    found, cpu = frequencies(setting, [("real", band, vctrl)], folder, None, "real")
    real = found[key]
    trials = []
    for index, farads in enumerate(STANDIN_TRIAL):
        found, more = frequencies(setting, [(f"trial{index}", band, vctrl)], folder, farads, f"trial{index}")
        trials.append((farads, found[key]))
        cpu += more
    farads = fit_standin(real, trials)
    found, more = frequencies(setting, [("fitted", band, vctrl)], folder, farads, "fitted")
    error = found[key] / real - 1
    if abs(error) > STANDIN_ERROR:
        raise NoiseError(f"stand-in of {farads * 1e15:.1f} fF leaves the ring {100 * error:+.2f}% off")
    return Standin(farads, real, error, cpu + more)


def parse_operating(texts):
    """Operating points given as N:BAND:VCTRL."""
    operating = {}
    for text in texts:
        try:
            rate, band, vctrl = text.split(":")
            operating[int(rate)] = (int(band), float(vctrl))
        except ValueError:
            raise NoiseError(f"operating point {text!r} is not N:BAND:VCTRL") from None
    return operating


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise sources of the loop model at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="JSON file for the noise section")
    parser.add_argument("--operating", action="append", default=[], metavar="N:BAND:VCTRL",
                        help="lock point of a rate; without it a frequency run chooses them")
    parser.add_argument("--netlists", type=Path, help="folder of cell netlists in place of build/cells")
    parser.add_argument("--folder", type=Path, help="run folder in place of build/work/noise/CORNER")
    args = parser.parse_args(argv)
    setting = spice.setting("noise", args.corner)
    folder = (args.folder or spice.ROOT / "build" / "work" / "noise" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(setting.header.read_text())
    setting.header = header
    if args.netlists:
        cells = sorted(args.netlists.glob("*.spice"))
        if not cells:
            raise NoiseError(f"no cell netlists in {args.netlists}")
        setting.netlist = folder / "cells.spice"
        setting.netlist.write_text("".join(f'.include "{path.resolve()}"\n' for path in cells))
    start = time.process_time()

    if args.operating:
        operating = parse_operating(args.operating)
    else:
        operating, cpu = lock_points(setting, folder / "lock")
        spice.printed("lock_point_cpu_s", cpu)
    for rate, (band, vctrl) in sorted(operating.items()):
        print(f"operating n{rate} = band {band} vctrl {vctrl:.5f}", flush=True)
    found = measure_sources(setting, operating, folder)
    spice.printed("standin_ff", found.standin.farads * 1e15)
    spice.printed("real_load_ghz", found.standin.real_hz / 1e9)
    spice.printed("standin_error_pct", 100 * found.standin.error)
    spice.printed("standin_cpu_s", found.standin.cpu_seconds)

    section = found.section
    at = {offset: int(np.argmin(np.abs(OFFSETS - offset))) for offset in (1e6, 1e7)}
    for rate, result in found.rings.items():
        spice.printed(f"ring_n{rate}_band", result.band)
        spice.printed(f"ring_n{rate}_vctrl_v", result.vctrl)
        spice.printed(f"ring_n{rate}_ghz", result.ring_hz / 1e9)
        spice.printed(f"ring_n{rate}_l1m_dbc", result.dbc_per_hz[at[1e6]])
        spice.printed(f"ring_n{rate}_l10m_dbc", result.dbc_per_hz[at[1e7]])
        spice.printed(f"ring_n{rate}_kick_linearity", result.linearity)
        spice.printed(f"ring_n{rate}_isf_fit_residual", result.residual)
        spice.printed(f"ring_n{rate}_isf_rms_rad_per_fc", result.isf_rms * 1e-15)
        spice.printed(f"ring_n{rate}_isf_dc_rad_per_fc", result.isf_dc * 1e-15)
    spice.printed("pump_1m_a_per_rthz", math.sqrt(section["pump_a2_per_hz"][at[1e6]]))
    spice.printed("v2i_1m_v_per_rthz", math.sqrt(section["vctrl_v2_per_hz"][at[1e6]]))
    spice.printed("noise_cpu_s", found.cpu_seconds)
    spice.printed("python_cpu_s", time.process_time() - start)
    document = {
        "corner": setting.corner, "temp_c": setting.temp, "vdd": setting.vdd,
        "vcore": setting.vcore,
        "operating": {str(rate): list(point) for rate, point in operating.items()},
        "noise": section,
    }
    Path(args.out).write_text(json.dumps(document, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
