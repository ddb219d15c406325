import math

import numpy as np
import pytest

from wimquad import osc
from wimquad.measure import MeasureError


def pair(frequency, stop=10e-9, step=1e-12, start=0.0):
    time = np.arange(0.0, stop, step)
    wave = 0.15 * np.sin(2 * math.pi * frequency * (time - start))
    return time, 1.1 + wave, 1.1 - wave


# window frequency

def test_window_frequency_known_answer():
    time, positive, negative = pair(2.5e9)
    assert osc.window_frequency(time, positive, negative, 1e-9, 3e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_window_frequency_takes_the_last_period_of_its_window():
    time, positive, negative = pair(2.0e9)
    later = time >= 5e-9
    _, fast_positive, fast_negative = pair(4.0e9, start=5e-9)
    positive = np.where(later, fast_positive, positive)
    negative = np.where(later, fast_negative, negative)
    assert osc.window_frequency(time, positive, negative, 0.5e-9, 4.9e-9) == pytest.approx(2.0e9, rel=1e-3)
    assert osc.window_frequency(time, positive, negative, 5.5e-9, 9.5e-9) == pytest.approx(4.0e9, rel=1e-3)


def test_window_frequency_refuses_a_ring_still_settling():
    time = np.arange(0.0, 10e-9, 1e-12)
    # period stretches by 1% a cycle
    phase = 2 * math.pi * 2.0e9 * time * (1 - 0.01 * 2.0e9 * time / 2)
    wave = 0.15 * np.sin(phase)
    with pytest.raises(osc.Unsettled):
        osc.window_frequency(time, 1.1 + wave, 1.1 - wave, 1e-9, 4e-9)
    assert osc.window_frequency(time, 1.1 + wave, 1.1 - wave, 1e-9, 4e-9, settled=0.05) > 0


def test_window_frequency_calls_a_dying_ring_stopped():
    time, positive, negative = pair(2.0e9)
    fading = np.exp(-time / 0.5e-9)
    positive = 1.1 + (positive - 1.1) * fading
    negative = 1.1 + (negative - 1.1) * fading
    assert osc.window_frequency(time, positive, negative, 0.2e-9, 1.6e-9) == pytest.approx(2.0e9, rel=1e-3)
    with pytest.raises(MeasureError):
        osc.window_frequency(time, positive, negative, 2.6e-9, 4e-9)


def test_window_frequency_swapped_pair_gives_the_same_frequency():
    time, positive, negative = pair(3.1e9)
    forward = osc.window_frequency(time, positive, negative, 1e-9, 4e-9)
    swapped = osc.window_frequency(time, negative, positive, 1e-9, 4e-9)
    assert swapped == pytest.approx(forward, rel=1e-4)


def test_window_frequency_fails_on_a_stopped_ring_or_garbled_input():
    time = np.arange(0.0, 5e-9, 1e-12)
    flat = np.full_like(time, 1.1)
    with pytest.raises(MeasureError):
        osc.window_frequency(time, flat, flat, 1e-9, 4e-9)
    time, positive, negative = pair(2.0e9)
    with pytest.raises(MeasureError):
        osc.window_frequency(time, positive, negative, 1e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        osc.window_frequency(time, positive[:-5], negative, 1e-9, 4e-9)
    positive = positive.copy()
    positive[100] = math.nan
    with pytest.raises(MeasureError):
        osc.window_frequency(time, positive, negative, 1e-9, 4e-9)


# schedule and sources

def test_schedule_starts_a_high_band_sooner_and_scales():
    assert osc.schedule([(0, 0.6)])[0][2] == pytest.approx(osc.START)
    assert osc.schedule([(7, 0.6)])[0][2] == pytest.approx(osc.START - 7 * osc.START_PER_BAND)
    assert osc.schedule([(7, 0.6)], 0.5)[0][2] == pytest.approx(0.5 * (osc.START - 7 * osc.START_PER_BAND))


def test_schedule_start_settle_and_holds():
    holds = (2e-9,) * 4 + (1e-9,) * 4
    windows = osc.schedule([(0, 0.36), (5, 0.36)], settle=0.5e-9, holds=holds)
    first_end = osc.START + 1.5e-9
    assert windows[0] == pytest.approx((0, 0.36, osc.START, first_end))
    assert windows[1] == pytest.approx((5, 0.36, first_end + 0.5e-9, first_end + 1e-9))


def test_schedule_rejects_bad_points():
    with pytest.raises(MeasureError):
        osc.schedule([])
    with pytest.raises(MeasureError):
        osc.schedule([(8, 0.6)])
    with pytest.raises(MeasureError):
        osc.schedule([(1, 0.6)], scale=0.0)
    with pytest.raises(MeasureError):
        osc.schedule([(1, 0.6)], settle=3e-9)


def test_stepped_source_changes_level_after_each_window():
    windows = [(0, 0.6, 2e-9, 3e-9), (1, 0.6, 3.5e-9, 4.5e-9)]
    text = osc.stepped([0.0, 1.2], windows, edge=1e-10)
    values = [float(item) for item in text[4:-1].split()]
    assert values == pytest.approx([0.0, 0.0, 3e-9, 0.0, 3.1e-9, 1.2])


def test_groups_hold_one_vctrl_and_split_the_bands():
    runs = osc.groups(range(8), (0.3, 0.7), 1.2, extra=[(7, 0.0), (0, 0.0)],
                      heated=[(4, 0.52, 105.0), (4, 0.68, 105.0)])
    for _, _, points in runs:
        assert len({vctrl for _, vctrl in points}) == 1
    held = {name: (temperature, points) for name, temperature, points in runs}
    assert held["v0p3600_upper"] == (None, [(7, 0.36), (6, 0.36), (5, 0.36), (4, 0.36)])
    assert held["v0p3600_lower"] == (None, [(3, 0.36), (2, 0.36), (1, 0.36), (0, 0.36)])
    assert held["v0p0000_extra"] == (None, [(0, 0.0), (7, 0.0)])
    assert held["v0p5200_heated_t105"] == (105.0, [(4, 0.52)])
    assert len(runs) == 7


def test_timing_scales_a_fast_corner_and_keeps_the_slow_one():
    scale, steps = osc.timing(osc.SLOW_TOP, 7)
    assert scale == 1.0
    assert steps[7] == pytest.approx(1 / (osc.STEPS_PER_CYCLE * osc.SLOW_TOP))
    assert steps[0] == osc.LONGEST_STEP
    scale, steps = osc.timing(2 * osc.SLOW_TOP, 7)
    assert scale == pytest.approx(osc.MARGIN / 2)
    assert steps[7] == pytest.approx(1 / (osc.STEPS_PER_CYCLE * 2 * osc.SLOW_TOP))
    assert steps[3] == pytest.approx(steps[7] * osc.BAND_RATIO ** 4)
    assert list(steps) == sorted(steps, reverse=True)
    # a ring slower than the slow corner's top gets longer holds, with the margin
    slower, _ = osc.timing(osc.SLOW_TOP / 1.1, 7)
    assert slower == pytest.approx(osc.MARGIN * 1.1)
    # the same speed seen in a lower band gives the same timing
    lower_band = osc.timing(2 * osc.SLOW_TOP / osc.BAND_RATIO ** 3, 4)
    assert lower_band[0] == pytest.approx(scale)
    assert lower_band[1] == pytest.approx(steps)
    with pytest.raises(MeasureError):
        osc.timing(math.nan, 7)
