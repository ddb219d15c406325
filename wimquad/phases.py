"""Phases bench: spacing and duty of the four phases of one mismatch sample, trimmed by ctrl."""
import argparse
import json
import math
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from wimquad import measure, spice
from wimquad.raw import read_raw

PINS = ("c0", "c90", "c180", "c270")
# ring pair whose rising difference makes each pin rise (c180 and c270 take theirs swapped)
INPUTS = (("ip", "in"), ("qp", "qn"), ("in", "ip"), ("qn", "qp"))
RATES = {2.4: 24, 2.8: 28, 3.2: 32}

# the sweep measures every buffer at code 0, at the three codes around the one that its
# untrimmed spacing and sampler aperture predict, and at both ends; c0 takes its ends at
# 16 codes, which ctrl moves it by to learn the step. Other codes are interpolated. The
# buffers' delays drift together by about 1 ps a nanosecond after the start at slow, so a
# buffer held at code 0 in each window measures that drift.
NEAR = 1
STEPS = (0, -1, 1)
ENDS = (-31, 31)
LEARN_MOVE = 16
# trim step assumed for the prediction only
PREDICTION_STEP = 0.9e-12
# a code change takes about three periods to reach the pin's delay in full at slow
WINDOW_PERIODS = 6
SETTLE_PERIODS = 4
# The measured part of a window opens half a period before SETTLE_PERIODS end. Its length then
# holds two c0 edges although the tuned ring may run up to 1% slower than the rate that the
# windows are timed on (TUNE_TOLERANCE), and a code change has still had three and a half
# periods. Only the last full cycle inside it is read, so a window that held two edges
# without the half period reads the same edges with it.
OPEN_EARLY = 0.5
STEPS_PER_CYCLE = 200
TUNE_STEPS_PER_CYCLE = 50
# the V-to-I converter's filtered fixed source settles about 3 ns after the start at slow
START = 3.5e-9
TUNE_STOP = 5.0e-9
TUNE_RUNS = 5
TUNE_TOLERANCE = 0.01
# frequency ratio of adjacent bands and the ring's gain over f, both from the band plan
BAND_RATIO = 1.105
KVCO_SHARE = 0.35
# usable vctrl as shares of vcore
USABLE = (0.3, 0.7)
EDGE = 50e-12
# the ring's spacings in the final run must repeat those of the sweep run, or the two runs
# did not simulate the same mismatch sample
REPEAT_LIMIT = 0.2e-12
# The buffers' bias can still be settling in the first window after the start, so the sweep
# opens with five code-0 windows, and the untrimmed offsets are read in the first window
# whose offsets agree with the window before it.
ZERO_WINDOWS = 5
SETTLED_LIMIT = 0.3e-12

# sampler apertures: the four d edges are bisected at once over this bracket around the clk
# pin's crossing, one transient a step
APERTURE_BRACKET = (-80e-12, 120e-12)
APERTURE_STEPS = 11
APERTURE_CLK = 0.6e-9
# q is read this long after the falling clk edge at the pin
APERTURE_READ = 0.4e-9
# the outputs are retimed on the falling clk edge, so the pulse ends before the read
APERTURE_HIGH = 0.5e-9
DATA_RISE = 30e-12


def trim_word(code):
    """Levels of the six trim pins for a code (twos complement), bit 0 first."""
    if not -31 <= code <= 31:
        raise measure.MeasureError(f"code {code} is outside -31..31")
    value = code & 0x3F
    return [(value >> bit) & 1 for bit in range(6)]


def wrapped(delays, period):
    """Delays of each code taken from code 0's within half a period, because the buffer's
    delay from its ring crossing is read modulo one period."""
    if 0 not in delays:
        raise measure.MeasureError("no delay at code 0")
    base = delays[0]
    return {code: base + (value - base + period / 2) % period - period / 2 for code, value in delays.items()}


def interpolated(delays):
    """Delay of every code relative to code 0, linear between the measured codes and beyond
    the outermost ones along their last two.

    delays maps code to delay and must hold code 0 and a code on each side of it. Returns
    the 63 delays of codes -31..31.
    """
    if 0 not in delays:
        raise measure.MeasureError("no delay at code 0")
    codes = sorted(delays)
    if codes[0] >= 0 or codes[-1] <= 0:
        raise measure.MeasureError(f"codes {codes} do not reach both sides of code 0")
    values = [delays[code] - delays[0] for code in codes]
    table = np.interp(np.arange(-31, 32), codes, values)
    for code in range(-31, 32):
        if code < codes[0]:
            slope = (values[1] - values[0]) / (codes[1] - codes[0])
            table[code + 31] = values[0] + slope * (code - codes[0])
        elif code > codes[-1]:
            slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2])
            table[code + 31] = values[-1] + slope * (code - codes[-1])
    return table


def predicted_codes(offsets, apertures, step=PREDICTION_STEP):
    """Codes that would bring the sampled edges to equal spacing, less their mean, from the
    untrimmed pin offsets and the sampler apertures (both relative, in seconds)."""
    offsets = np.asarray(offsets, dtype=float)
    apertures = np.asarray(apertures, dtype=float)
    if offsets.shape != (4,) or apertures.shape != (4,) or not step > 0:
        raise measure.MeasureError("four offsets, four apertures and a positive step are needed")
    sampled = offsets - apertures
    shift = -(sampled - sampled.mean())
    limit = 31 - NEAR
    return [int(np.clip(round(value / step), -limit, limit)) for value in shift]


def spacing_errors(rises, period):
    """Spacing of each phase to the next (c0 to c90, .., c270 to c0) less a quarter period.

    rises holds one rising-edge time of each pin within one cycle, c0 first.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.shape != (4,) or not np.all(np.isfinite(rises)):
        raise measure.MeasureError("one rising edge of each of the four pins is needed")
    if not period > 0:
        raise measure.MeasureError("the period must be positive")
    spacing = np.diff(np.concatenate((rises, [rises[0] + period])))
    if np.any(spacing <= 0) or np.any(spacing >= period):
        raise measure.MeasureError("the pins do not rise in the order c0, c90, c180, c270")
    return spacing - period / 4


def worst(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no spacing errors to judge")
    return float(np.max(np.abs(errors)))


def last_cycle(series, begin, end, verb):
    """The last two edges of the first series inside [begin, end] and the one edge of each
    other series between them, the first series' edge first, with the period they span."""
    first = series[0]
    first = first[(first >= begin) & (first <= end)]
    if first.size < 2:
        raise measure.MeasureError(f"fewer than two {PINS[0]} edges from {begin:g} to {end:g} s")
    start, stop = first[-2], first[-1]
    edges = [start]
    for index in range(1, 4):
        inside = series[index][(series[index] > start) & (series[index] < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{PINS[index]} {verb} {inside.size} times in one {PINS[0]} cycle")
        edges.append(inside[0])
    return np.array(edges), stop - start


class Waves:
    """Pin and ring crossings of one operating run."""

    def __init__(self, path, vdd):
        data = read_raw(path)
        time = data["time"]
        self.pin_rise = [measure.crossings(time, data[f"v({pin})"], vdd / 2, +1) for pin in PINS]
        self.pin_fall = [measure.crossings(time, data[f"v({pin})"], vdd / 2, -1) for pin in PINS]
        self.input_rise = [measure.crossings(time, data[f"v(xosc.{p})"] - data[f"v(xosc.{n})"], 0.0, +1)
                           for p, n in INPUTS]

    def cycle(self, begin, end):
        """Rising edges of the four pins in the last full cycle inside [begin, end], c0 first,
        the period from the c0 edges around it, and each buffer's delay from its ring crossing."""
        rises, period = last_cycle(self.pin_rise, begin, end, "rises")
        delays = []
        for index, rise in enumerate(rises):
            crossings = self.input_rise[index]
            before = crossings[(crossings < rise) & (crossings > rise - period)]
            if before.size == 0:
                raise measure.MeasureError(f"no ring crossing before {PINS[index]} at {rise:g} s")
            delays.append(rise - before[-1])
        return rises, period, np.array(delays)

    def ring_cycle(self, begin, end):
        """Rising crossings of the four ring pairs that drive c0 to c270 in the last full cycle
        of the ip-in pair inside [begin, end], and that cycle's period."""
        return last_cycle(self.input_rise, begin, end, "crosses")

    def duty(self, index, begin, end):
        rise = self.pin_rise[index]
        rise = rise[(rise >= begin) & (rise <= end)]
        fall = self.pin_fall[index]
        fall = fall[(fall >= begin) & (fall <= end)]
        if rise.size < 2:
            raise measure.MeasureError(f"{PINS[index]}: too few edges for its duty cycle")
        return measure.duty_cycle(rise[-2:], fall)


def trim_sources(schedule, vcore):
    """PWL sources of the 24 trim bits behind 200 ohm; schedule is [(time, four codes)]."""
    lines = []
    for phase in range(4):
        for bit in range(6):
            pairs = []
            for index, (time, codes) in enumerate(schedule):
                level = vcore * trim_word(codes[phase])[bit]
                if index == 0:
                    pairs.append((0.0, level))
                else:
                    previous = vcore * trim_word(schedule[index - 1][1][phase])[bit]
                    pairs += [(time, previous), (time + EDGE, level)]
            text = " ".join(f"{t:.5g} {v:.4f}" for t, v in pairs)
            lines.append(f"vtrim{phase}_{bit} tsrc{phase}_{bit} 0 pwl({text})")
            lines.append(f"rtrim{phase}_{bit} tsrc{phase}_{bit} trim{phase}_{bit} 200")
    return lines


def samplers(setting, data):
    """The clock driver and the four samplers, first in every deck of a sample.

    ngspice draws each kit device's mismatch in netlist order, so devices placed first take
    the same draws whatever follows them. The aperture deck, which holds only these, then
    measures the very samplers that sit on the pins in the operating runs.
    """
    lines = ["xsclk sclk sclk_buf vcore 0 sclkdrv"]
    for phase in range(4):
        lines += [f"xsample{phase} {data[phase]} sclk_buf q{phase} vcore_s 0 sampler",
                  f"cload{phase} {data[phase]} 0 60f"]
    return lines


def circuit(setting, band, vctrl, schedule):
    """The sample's operating circuit, with the samplers on the pins and sclk held low, as in
    the loop. Its kit devices and their order are the same in every run, so every run of one
    seed draws the same mismatch; runs differ only in their sources.
    """
    trim_nodes = " ".join(f"trim{phase}_{bit}" for phase in range(4) for bit in range(6))
    lines = [
        *spice.includes(setting),
        "",
        *samplers(setting, PINS),
        f"xosc vctrl iref ipump band0 band1 band2 {trim_nodes}",
        "+ c0 c90 c180 c270 half_p half_n vdd vcore 0 wimquad_osc",
        "xpump 0 vcore 0 vcore 0 ipump vctrl vcore 0 pump",
        "xdiv4 half_p half_n quarter_p quarter_n vdd 0 div2",
        "cquarter_p quarter_p 0 10f",
        "cquarter_n quarter_n 0 10f",
        "",
        f"vdd vdd 0 {setting.vdd}",
        f"vcore vcore 0 {setting.vcore}",
        f"vsampler vcore_s 0 {setting.vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        f"vctrl vctrl 0 dc {vctrl:.5f}",
        "vsclk sclk 0 dc 0",
    ]
    for bit in range(3):
        lines.append(f"vband{bit} bandsrc{bit} 0 dc {setting.vcore * ((band >> bit) & 1)}")
        lines.append(f"rband{bit} bandsrc{bit} band{bit} 200")
    lines += trim_sources(schedule, setting.vcore)
    return lines


def operating_deck(setting, band, vctrl, schedule, stop, step, title):
    lines = [title, *circuit(setting, band, vctrl, schedule), "", ".options method=trap",
             ".control", "set filetype=binary", f"tran {step:.4g} {stop:.5g} 0 {step:.4g}",
             "write phases.raw v(c0) v(c90) v(c180) v(c270) v(xosc.ip) v(xosc.in) v(xosc.qp) v(xosc.qn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def aperture_deck(setting, rate_hz):
    """The four samplers alone, each d a clock at the rate whose rising edge near the clk
    edge sits at its own offset; the four offsets are bisected at once, a d edge before
    the sampling instant reading high."""
    low, high = APERTURE_BRACKET
    period = 1.0 / rate_hz
    lines = ["phases apertures", *spice.includes(setting, top=False), "",
             *samplers(setting, [f"d{phase}" for phase in range(4)]), "",
             f"vcore vcore 0 {setting.vcore}", f"vsampler vcore_s 0 {setting.vcore}",
             f"vsclk sclksrc 0 pulse(0 {setting.vcore} {APERTURE_CLK:.4g} 50p 50p {APERTURE_HIGH:.4g} 10n)",
             "rsclk sclksrc sclk 200"]
    # each d source is altered in place between runs, because a reset would parse the
    # models again at every step
    shape = f"{DATA_RISE:.4g} {DATA_RISE:.4g} {period / 2 - DATA_RISE:.5g} {period:.5g}"
    lead = APERTURE_CLK - DATA_RISE / 2 - period
    for phase in range(4):
        lines += [f"vd{phase} dsrc{phase} 0 pulse(0 {setting.vdd} {lead:.5g} {shape})",
                  f"rd{phase} dsrc{phase} d{phase} 50"]
    lines += ["", ".options method=trap", ".control"]

    # the clk pin's crossing of vcore/2; q is read after the falling clk edge has passed
    lines += ["tran 0.5p 1.6n 0 1p", f"let vh = {setting.vcore / 2}", "let tclk = -1",
              "meas tran tclk when v(sclk_buf)=$&vh rise=1", "set run = $curplot", "setplot const",
              "let base = {$run}.tclk", "destroy all",
              "if base lt 0", "  echo \"error: no clk edge\"", "  quit 1", "end",
              f"let tread = base + {APERTURE_HIGH + APERTURE_READ:.4g}", "let tstop = tread + 20e-12",
              "set tread = \"$&tread\"", "set tstop = \"$&tstop\""]

    lines += ["foreach i 0 1 2 3", f"  let lo{{$i}} = base - {APERTURE_CLK:.4g} + ({low:.4g})",
              f"  let hi{{$i}} = base - {APERTURE_CLK:.4g} + ({high:.4g})", "end",
              "let first = lo0", "let last = hi0",
              "let step = 0", f"while step lt {APERTURE_STEPS}",
              "  foreach i 0 1 2 3",
              "    let off{$i} = (lo{$i} + hi{$i})/2",
              f"    let delay = off{{$i}} + {lead:.5g}",
              f"    alter @vd{{$i}}[pulse] = [ 0 {setting.vdd} $&delay {shape} ]", "  end",
              "  tran 0.5p $tstop 0 1p",
              "  foreach i 0 1 2 3", "    let level{$i} = -1",
              "    meas tran level{$i} find v(q{$i}) at=$tread", "  end",
              "  set run = $curplot", "  setplot const",
              "  foreach i 0 1 2 3",
              "    let qv = {$run}.level{$i}",
              "    if qv lt -0.1", "      echo \"error: q$i not read\"", "      quit 1", "    end",
              f"    if qv gt {setting.vcore / 2}", "      let lo{$i} = off{$i}",
              "    else", "      let hi{$i} = off{$i}", "    end",
              "  end", "  destroy all", "  let step = step + 1", "end"]

    # a sampler that never flipped ends at a bracket end
    lines += ["foreach i 0 1 2 3", "  let a = lo{$i}", "  let b = hi{$i}",
              "  if a eq first", "    echo \"error: sampler $i reads low over the whole bracket\"", "    quit 1", "  end",
              "  if b eq last", "    echo \"error: sampler $i reads high over the whole bracket\"", "    quit 1", "  end",
              "end"]

    # the d pin's crossing of vdd/2 at each final offset, against the clk pin
    lines += ["foreach i 0 1 2 3", f"  let delay = (lo{{$i}} + hi{{$i}})/2 + {lead:.5g}",
              f"  alter @vd{{$i}}[pulse] = [ 0 {setting.vdd} $&delay {shape} ]", "end",
              "tran 0.5p $tstop 0 1p",
              f"let dh = {setting.vdd / 2}",
              "foreach i 0 1 2 3", "  let td{$i} = -1", "  meas tran td{$i} when v(d{$i})=$&dh rise=2", "end",
              "set run = $curplot", "setplot const",
              "foreach i 0 1 2 3", "  let tdata = {$run}.td{$i}",
              "  if tdata lt 0", "    echo \"error: d$i edge not found\"", "    quit 1", "  end",
              "  let ap = (tdata - base)*1e15", "  echo \"aperture_fs_$i = $&ap\"", "end",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def frequency_run(setting, band, vctrl, rate_hz, folder):
    step = 1.0 / (TUNE_STEPS_PER_CYCLE * rate_hz)
    deck = operating_deck(setting, band, vctrl, [(0.0, (0, 0, 0, 0))], TUNE_STOP, step, "phases tuning")
    result = spice.run(deck, folder, "tune")
    data = read_raw(Path(folder) / "phases.raw")
    edges = measure.crossings(data["time"], data["v(xosc.ip)"] - data["v(xosc.in)"], 0.0, +1)
    edges = edges[edges >= START]
    if edges.size < 3:
        raise measure.MeasureError(f"band {band} at {vctrl:.3f} V: the ring gave {edges.size} edges")
    return (edges.size - 1) / (edges[-1] - edges[0]), result.cpu_seconds


def next_point(history, rate_hz, vcore):
    """Band and vctrl of the next tuning run from the runs so far, each (band, vctrl, f).

    A higher band runs faster. The first run moves the band by the ratio of adjacent bands;
    later runs move vctrl by the secant of the band's last two points, and move one band,
    back to vmid, where vctrl would leave the usable range.
    """
    band, vctrl, freq = history[-1]
    shift = round(math.log(rate_hz / freq) / math.log(BAND_RATIO))
    if len(history) == 1 and shift != 0:
        return min(7, max(0, band + shift)), vcore / 2
    same = [entry for entry in history if entry[0] == band]
    slope = KVCO_SHARE * freq
    if len(same) >= 2 and same[-1][1] != same[-2][1]:
        slope = (same[-1][2] - same[-2][2]) / (same[-1][1] - same[-2][1])
        if slope <= 0:
            raise measure.MeasureError(f"band {band} does not tune upward with vctrl")
    target = vctrl + (rate_hz - freq) / slope
    if target > USABLE[1] * vcore and band < 7:
        return band + 1, vcore / 2
    if target < USABLE[0] * vcore and band > 0:
        return band - 1, vcore / 2
    return band, min(0.85 * vcore, max(0.15 * vcore, target))


def tune(setting, rate_hz, folder):
    """Band and vctrl at which this sample's ring runs at the rate."""
    history, cpu = [], 0.0
    band, vctrl = 4, setting.vcore / 2
    for attempt in range(TUNE_RUNS):
        freq, seconds = frequency_run(setting, band, vctrl, rate_hz, Path(folder) / f"tune{attempt}")
        cpu += seconds
        history.append((band, vctrl, freq))
        if abs(freq / rate_hz - 1) <= TUNE_TOLERANCE:
            return band, vctrl, freq, cpu, Path(folder) / f"tune{attempt}"
        band, vctrl = next_point(history, rate_hz, setting.vcore)
    raise measure.MeasureError(f"the ring did not reach {rate_hz / 1e9:g} GHz in {TUNE_RUNS} runs: {history}")


def code_schedule(codes_list, period):
    """Code windows of WINDOW_PERIODS periods each from START; returns the PWL schedule and
    the (begin, end) of each window's measured part."""
    span = WINDOW_PERIODS * period
    schedule, windows = [], []
    for index, codes in enumerate(codes_list):
        begin = 0.0 if index == 0 else START + index * span
        schedule.append((begin, tuple(codes)))
        windows.append((START + index * span + (SETTLE_PERIODS - OPEN_EARLY) * period,
                        START + (index + 1) * span))
    return schedule, windows, START + len(codes_list) * span + 0.1 * period


def operating_run(setting, band, vctrl, rate_hz, codes_list, folder, name):
    period = 1.0 / rate_hz
    schedule, windows, stop = code_schedule(codes_list, period)
    deck = operating_deck(setting, band, vctrl, schedule, stop, period / STEPS_PER_CYCLE, f"phases {name}")
    result = spice.run(deck, folder, name)
    return Waves(Path(folder) / "phases.raw", setting.vdd), windows, result.cpu_seconds


def sweep_codes(predicted):
    """Code windows of the sweep, each with the buffer held at code 0 as its drift reference
    (None for none): code 0 for ZERO_WINDOWS windows, then c90 to c270 around their
    predictions with c0 held, then c0 around its prediction with c90 held, then the two ends."""
    windows = [((0, 0, 0, 0), None)] + [((0, 0, 0, 0), 0)] * (ZERO_WINDOWS - 1)
    for step in STEPS:
        windows.append(((0,) + tuple(code + step for code in predicted[1:]), 0))
    for step in STEPS:
        windows.append(((predicted[0] + step, 0) + tuple(predicted[2:]), 1))
    windows += [((end * LEARN_MOVE // abs(end),) + (end,) * 3, None) for end in ENDS]
    return windows


def drift_corrected(delays, references):
    """Delays of each window less the common drift of the buffers since the first window.

    delays holds the four buffers' delays of each window, the first at code 0 for all four;
    references gives each window's buffer held at code 0, whose change is the drift, or None,
    for which the last drift found is taken.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[1] != 4 or len(references) != delays.shape[0]:
        raise measure.MeasureError("four delays and a reference for every window are needed")
    if references[0] is not None:
        raise measure.MeasureError("the first window is the code-0 reference itself")
    drift, corrected = 0.0, []
    for row, reference in zip(delays, references):
        if reference is not None:
            drift = row[reference] - delays[0][reference]
        corrected.append(row - drift)
    return np.array(corrected)


def settled_window(offsets, limit=SETTLED_LIMIT):
    """Index of the first code-0 window whose four pin offsets agree with the window before
    it within limit, and the largest difference of that pair."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != 4 or offsets.shape[0] < 2 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("two or more windows of four offsets are needed")
    changes = np.max(np.abs(np.diff(offsets, axis=0)), axis=1)
    for index, change in enumerate(changes):
        if change <= limit:
            return index + 1, float(change)
    moves = ", ".join(f"{change * 1e12:.3f}" for change in changes)
    raise measure.MeasureError(f"the untrimmed offsets still move from one code-0 window to the next after "
                               f"{offsets.shape[0]} windows ({moves} ps)")


def sweep(setting, band, vctrl, rate_hz, predicted, folder):
    """Each buffer's delay at its sweep codes, and the code-0 spacing errors and duty cycles."""
    plan = sweep_codes(predicted)
    codes_list = [codes for codes, _ in plan]
    waves, windows, cpu = operating_run(setting, band, vctrl, rate_hz, codes_list, folder, "sweep")
    raw, zero = [], []
    for index, (begin, end) in enumerate(windows):
        rises, period, delay = waves.cycle(begin, end)
        raw.append(delay)
        if index < ZERO_WINDOWS:
            zero.append(rises - rises[0] - np.arange(4) * period / 4)
    settled, change = settled_window(zero)
    begin, end = windows[settled]
    rises, period, _ = waves.cycle(begin, end)
    offsets = zero[settled]
    errors = spacing_errors(rises, period)
    ring = spacing_errors(*waves.ring_cycle(begin, end))
    duty = np.array([waves.duty(phase, begin, end) for phase in range(4)])
    corrected = drift_corrected(raw, [reference for _, reference in plan])
    readings = [dict() for _ in range(4)]
    for codes, row in zip(codes_list, corrected):
        for phase, code in enumerate(codes):
            readings[phase].setdefault(code, []).append(row[phase])
    tables = []
    for phase in range(4):
        delays = wrapped({code: float(np.mean(values)) for code, values in readings[phase].items()}, period)
        tables.append(interpolated(delays))
    return dict(tables=np.array(tables), offsets=offsets, errors=errors, ring=ring, duty=duty,
                settled=settled, settling=change,
                drift=float(np.max(np.abs((np.asarray(raw) - corrected)[:, 0]))),
                measured=[sorted(reading) for reading in readings], cpu=cpu)


def apertures(setting, rate_hz, folder):
    result = spice.run(aperture_deck(setting, rate_hz), folder, "apertures")
    values = {}
    for line in result.log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith("aperture_fs_"):
            values[int(parts[0][-1])] = float(parts[1]) * 1e-15
    if sorted(values) != [0, 1, 2, 3]:
        raise measure.MeasureError(f"apertures of samplers {sorted(values)} only were read")
    return np.array([values[index] for index in range(4)]), result.cpu_seconds


def model_parameters(sweep_result, aperture_s):
    from model import params

    d = params.nominal_dict()
    d["trim"] = {
        "aperture_s": list(aperture_s - aperture_s.mean()),
        "phase_offset_s": list(sweep_result["offsets"]),
        "duty": list(sweep_result["duty"]),
        "code_delay_s": [list(row) for row in sweep_result["tables"]],
        **{key: params.nominal_trim()[key] for key in ("sclk_jitter_s", "sclk_spread_ppm", "sclk_modulation_hz")},
    }
    return d


def trim_codes(parameters, rate, folder):
    """Codes that ctrl in Icarus settles on against the model with this sample's trim section."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "trim_params.json"
    path.write_text(json.dumps(parameters))
    command = [sys.executable, "-m", "logic.run", "--trim", str(path), "--rate", str(rate),
               "--build", str(folder / "logic")]
    process = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    (folder / "trim.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise measure.MeasureError(f"ctrl trim run failed ({process.returncode}): {process.stdout[-400:]}")
    record = None
    for line in process.stdout.splitlines():
        if line.startswith("trim_record = "):
            record = json.loads(line[len("trim_record = "):])
    if record is None:
        raise measure.MeasureError("the ctrl trim run printed no record")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    parser.add_argument("--rate", type=float, default=None, help="GHz; default $SIGNOFF_RATE_GHZ or 3.2")
    args = parser.parse_args(argv)
    rate_ghz = args.rate if args.rate is not None else float(os.environ.get("SIGNOFF_RATE_GHZ", "3.2"))
    if rate_ghz not in RATES:
        parser.error(f"rate {rate_ghz} GHz is not one of {sorted(RATES)}")
    rate_hz = rate_ghz * 1e9
    setting = spice.setting("phases", args.corner)
    folder = Path(setting.folder)
    cpu = {}

    # apertures beside the tuning and the sweep, from the same netlist and seed
    found = {}

    def aperture_thread():
        try:
            found["apertures"], cpu["apertures"] = apertures(setting, rate_hz, folder / "apertures")
        except Exception as error:
            found["error"] = error

    thread = threading.Thread(target=aperture_thread)
    thread.start()
    band, vctrl, freq, cpu["tune"], last = tune(setting, rate_hz, folder)
    print(f"band = {band}  vctrl_v = {vctrl:.4f}  ring_ghz = {freq / 1e9:.4f}", flush=True)

    # the last tuning run's coarse pin edges and the apertures predict each buffer's code
    rough = Waves(last / "phases.raw", setting.vdd)
    rises, period, _ = rough.cycle(START, TUNE_STOP)
    thread.join()
    if "error" in found:
        raise found["error"]
    aperture_s = found["apertures"]
    predicted = predicted_codes(rises - rises[0] - np.arange(4) * period / 4, aperture_s - aperture_s.mean())
    print(f"predicted codes {predicted}", flush=True)
    result = sweep(setting, band, vctrl, freq, predicted, folder / "sweep")
    cpu["sweep"] = result["cpu"]

    for index, pin in enumerate(PINS):
        row = result["tables"][index]
        print(f"{pin}: delay from code -31 to +31 {row[0] * 1e12:+.2f} to {row[-1] * 1e12:+.2f} ps, "
              f"aperture {(aperture_s[index] - aperture_s.mean()) * 1e12:+.3f} ps, "
              f"untrimmed spacing error {result['errors'][index] * 1e12:+.3f} ps, duty {result['duty'][index] * 100:.2f}%")
    spice.printed("untrimmed_spacing_error_ps", worst(result["errors"]) * 1e12)
    spice.printed("untrimmed_spread_ps", float(np.ptp(result["offsets"])) * 1e12)
    spice.printed("aperture_spread_ps", float(np.ptp(aperture_s)) * 1e12)
    spice.printed("settled_window", result["settled"])
    spice.printed("settling_change_ps", result["settling"] * 1e12)
    spice.printed("delay_drift_ps", result["drift"] * 1e12)

    record = trim_codes(model_parameters(result, aperture_s), RATES[rate_ghz], folder / "trim")
    codes = record["codes"]
    print(f"ctrl: codes {codes}, trim_done {record['trim_done']}, trim_fail {record['trim_fail']}, "
          f"cause {record['fail_cause']}, model residual {record['spacing_error_ps']} ps", flush=True)
    if record["trim_done"] != 1:
        raise measure.MeasureError(f"ctrl did not finish its trim: {record}")
    outside = sum(code not in measured for code, measured in zip(codes, result["measured"]))
    spice.printed("codes_interpolated", outside)

    # the trimmed codes from the start, as the pins hold them after a trim, read in the window
    # in which the sweep found the offsets settled; the ring's own spacings, which no code
    # moves, must repeat those of the sweep in that window
    settled = result["settled"]
    waves, windows, cpu["final"] = operating_run(setting, band, vctrl, freq, [tuple(codes)] * (settled + 1),
                                                 folder / "final", "final")
    repeat = worst(spacing_errors(*waves.ring_cycle(*windows[settled])) - result["ring"])
    spice.printed("repeat_error_ps", repeat * 1e12)
    if repeat > REPEAT_LIMIT:
        raise measure.MeasureError(f"the ring's spacings read {repeat * 1e12:.3f} ps apart in two runs of one sample")
    rises, period, _ = waves.cycle(*windows[settled])
    errors = spacing_errors(rises, period)
    expected = spacing_errors([index * period / 4 + result["offsets"][index] + result["tables"][index][code + 31]
                               for index, code in enumerate(codes)], period)
    print("trimmed spacing errors (ps): " + " ".join(f"{value * 1e12:+.3f}" for value in errors)
          + "; from the measured curves: " + " ".join(f"{value * 1e12:+.3f}" for value in expected))
    spice.printed("spacing_error_ps", worst(errors) * 1e12)
    spice.printed("duty_low_pct", float(np.min(result["duty"])) * 100)
    spice.printed("duty_high_pct", float(np.max(result["duty"])) * 100)
    spice.printed("cpu_s", sum(cpu.values()))
    print("cpu by run (s): " + ", ".join(f"{key} {value:.0f}" for key, value in cpu.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"phases: {error}")
        sys.exit(1)
