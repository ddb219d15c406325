"""Edge times, frequency, band chain, power and lock decision from simulated waveforms."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def crossings(time, value, level, direction=+1):
    """Interpolated times at which value crosses level; direction +1 rising, -1 falling."""
    if direction not in (+1, -1):
        raise MeasureError("direction must be +1 or -1")
    time, value = _checked(time, value)
    above = value >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    span = v1 - v0
    fraction = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1), 0.0)
    return t0 + fraction * (t1 - t0)


def frequency(time, value, level, after=0.0, least_cycles=3):
    """Mean frequency from rising crossings after a given time."""
    edges = crossings(time, value, level, +1)
    edges = edges[edges >= after]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after {after:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, positive, negative, after=0.0, least_cycles=3):
    """Frequency of a differential pair from its zero crossings."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    return frequency(time, positive - negative, 0.0, after, least_cycles)


def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoidal rule."""
    time, value = _checked(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def supply_power(time, rails, start, stop):
    """Power drawn from the rails, each given as (volts, current out of the source's + node).

    ngspice gives a voltage source's current flowing into its positive terminal, so a
    source that delivers power reads negative; the sign is turned here.
    """
    if not rails:
        raise MeasureError("no supply rail given")
    return sum(-volts * average(time, current, start, stop) for volts, current in rails)


def band_chain(bands):
    """Continuous range and least overlap of bands given as (f_low, f_high) in band order.

    Overlap of neighbours is (f_high of the lower band - f_low of the next) over the
    f_high of the lower band, in percent; a gap gives a negative overlap. Bands must
    rise in frequency with their code.
    """
    if len(bands) < 2:
        raise MeasureError("a band chain needs two bands or more")
    for low, high in bands:
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise MeasureError(f"band ({low}, {high}) does not tune upward")
    overlaps = []
    for (low, high), (next_low, next_high) in zip(bands, bands[1:]):
        if next_high <= high or next_low <= low:
            raise MeasureError("bands do not rise with their code")
        overlaps.append(100.0 * (high - next_low) / high)
    # longest run of bands joined without a gap
    best = (0, 0)
    start = 0
    for index, overlap in enumerate(overlaps + [-1.0]):
        if overlap < 0:
            if bands[index][1] - bands[start][0] > bands[best[1]][1] - bands[best[0]][0]:
                best = (start, index)
            start = index + 1
    return {
        "low": bands[best[0]][0],
        "high": bands[best[1]][1],
        "overlap_pct": min(overlaps),
        "overlaps_pct": overlaps,
    }


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, fb edge time minus ref edge time, and the slipped cycles.

    Each fb edge is given to the reference cycle (from half a period before the ref edge
    to half a period after) that holds it. A cycle with no fb edge or with two is a slip.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 3:
        raise MeasureError("fewer than three reference edges")
    if fb_edges.size == 0:
        raise MeasureError("no feedback edge")
    period = float(np.median(np.diff(ref_edges)))
    if period <= 0:
        raise MeasureError("reference edges do not advance")
    errors = np.full(ref_edges.size, np.nan)
    slips = 0
    for index, edge in enumerate(ref_edges):
        inside = fb_edges[(fb_edges >= edge - period / 2) & (fb_edges < edge + period / 2)]
        if inside.size == 1:
            errors[index] = inside[0] - edge
        else:
            slips += 1
    return errors, slips, period


def lock_decision(ref_edges, fb_edges, held_cycles=20, window=50e-12):
    """locked is 1 when the last held_cycles errors lie within +/- window and no cycle slipped.

    The first reference edge and any that precede the first fb edge by more than half a
    period are left out of the slip count, because the run starts from a preset phase.
    """
    errors, _, period = phase_errors(ref_edges, fb_edges)
    ref_edges = np.asarray(ref_edges, dtype=float)
    counted = ref_edges >= np.min(fb_edges) - period / 2
    counted[0] = False
    slips = int(np.sum(np.isnan(errors) & counted))
    if np.sum(counted) < held_cycles:
        raise MeasureError(f"run holds fewer than {held_cycles} reference cycles")
    held = errors[-held_cycles:]
    within = np.abs(errors) <= window
    locked = bool(np.all(np.isfinite(held)) and np.all(np.abs(held) <= window) and slips == 0)
    settle = math.nan
    if locked:
        # first edge after which every error stays within the window
        outside = np.nonzero(~within)[0]
        first = outside[-1] + 1 if outside.size else 0
        settle = float(ref_edges[first] - ref_edges[0])
    return {
        "locked": int(locked),
        "slips": slips,
        "settle": settle,
        "held_error_max": float(np.nanmax(np.abs(held))) if np.any(np.isfinite(held)) else math.nan,
        "held_error_mean": float(np.nanmean(held)) if np.any(np.isfinite(held)) else math.nan,
        "errors": errors,
    }


def phase_spacings(edges, period):
    """Mean spacing from each phase to the next in the ring order c0, c90, c180, c270, c0.

    edges is a list of four arrays of rising-edge times, one for each phase in that order.
    Each spacing is taken edge by edge, from every edge of one phase to the first edge of
    the next phase that follows it, and averaged.
    """
    if len(edges) != 4:
        raise MeasureError("four phases are needed")
    spacings = []
    for index in range(4):
        this = np.asarray(edges[index], dtype=float)
        following = np.asarray(edges[(index + 1) % 4], dtype=float)
        if this.size < 2 or following.size < 2:
            raise MeasureError(f"phase {index} has too few edges")
        gaps = []
        for edge in this:
            later = following[following > edge]
            if later.size:
                gaps.append(later[0] - edge)
        if not gaps:
            raise MeasureError(f"no edge of phase {(index + 1) % 4} follows phase {index}")
        spacings.append(float(np.mean(gaps)))
    total = sum(spacings)
    if abs(total - period) > 0.05 * period:
        raise MeasureError(f"spacings add to {total:g} s, not the period {period:g} s")
    return spacings


def duty_cycle(rising, falling):
    """Mean share of each period spent high, from rising and falling edge times."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < 2 or falling.size < 1:
        raise MeasureError("too few edges for a duty cycle")
    highs, periods = [], []
    for first, second in zip(rising, rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise MeasureError("edges do not alternate")
        highs.append(fall[0] - first)
        periods.append(second - first)
    return float(np.sum(highs) / np.sum(periods))


def counts_between(marks, edges):
    """Number of edges in each interval from one mark to the next."""
    marks = np.asarray(marks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if marks.size < 2:
        raise MeasureError("fewer than two marks")
    if np.any(np.diff(marks) <= 0):
        raise MeasureError("marks do not advance")
    return np.diff(np.searchsorted(edges, marks, side="left"))


def sampled_words(sclk_time, bits_time, bits, level, delay):
    """Words read from the sampler outputs at each sclk edge time plus a delay.

    bits is a list of arrays, bit 0 first, on the time base bits_time.
    """
    if not bits:
        raise MeasureError("no sampler output")
    bits_time = np.asarray(bits_time, dtype=float)
    words = np.zeros(len(sclk_time), dtype=int)
    for index, bit in enumerate(bits):
        _checked(bits_time, bit)
        levels = np.interp(np.asarray(sclk_time) + delay, bits_time, bit)
        words |= (levels > level).astype(int) << index
    return words
