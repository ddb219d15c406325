import math

import numpy as np
import pytest

from wimquad import measure
from wimquad.measure import MeasureError


def square(frequency, duty=0.5, delay=0.0, stop=20e-9, step=1e-12, swing=1.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, swing, 0.0)


# edges

def test_crossings_rising_and_falling_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, +1) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 0.5, -1) == pytest.approx([1.5, 3.5])


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10e-12])
    value = np.array([0.0, 1.2])
    assert measure.crossings(time, value, 0.3, +1)[0] == pytest.approx(2.5e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, direction=0)


# frequency

def test_frequency_known_answer():
    time, value = square(2.4e9, stop=10e-9)
    assert measure.frequency(time, value, 0.5) == pytest.approx(2.4e9, rel=1e-3)


def test_differential_frequency_sign_does_not_matter():
    time = np.arange(0.0, 5e-9, 1e-12)
    positive = 1.35 + 0.15 * np.sin(2 * np.pi * 3.0e9 * time)
    negative = 1.35 - 0.15 * np.sin(2 * np.pi * 3.0e9 * time)
    assert measure.differential_frequency(time, positive, negative) == pytest.approx(3.0e9, rel=1e-3)
    assert measure.differential_frequency(time, negative, positive) == pytest.approx(3.0e9, rel=1e-3)


def test_frequency_fails_without_enough_cycles():
    time, value = square(1e9, stop=2e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.5)
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5)


# power

def test_average_known_answer():
    time = np.linspace(0.0, 1.0, 1001)
    assert measure.average(time, time, 0.0, 1.0) == pytest.approx(0.5)
    assert measure.average(time, time, 0.5, 1.0) == pytest.approx(0.75)


def test_supply_power_turns_source_current_sign():
    time = np.linspace(0.0, 1e-6, 101)
    # a 1.5 V source delivering 2 mA reads -2 mA in ngspice
    rails = [(1.5, np.full_like(time, -2e-3)), (1.2, np.full_like(time, -1e-3))]
    assert measure.supply_power(time, rails, 0.0, 1e-6) == pytest.approx(4.2e-3)


def test_average_fails_outside_run():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5, 2.0)
    with pytest.raises(MeasureError):
        measure.supply_power(time, [], 0.0, 1.0)


# band chain

def test_band_chain_known_answer():
    bands = [(2.0, 2.3), (2.2, 2.5), (2.4, 2.8)]
    chain = measure.band_chain(bands)
    assert chain["low"] == 2.0
    assert chain["high"] == 2.8
    assert chain["overlaps_pct"] == pytest.approx([100 * 0.1 / 2.3, 100 * 0.1 / 2.5])
    assert chain["overlap_pct"] == pytest.approx(100 * 0.1 / 2.5)


def test_band_chain_picks_the_least_overlap_in_either_order():
    small_first = [(2.0, 2.3), (2.29, 2.6), (2.4, 2.9)]
    small_last = [(2.0, 2.3), (2.1, 2.6), (2.59, 2.9)]
    assert measure.band_chain(small_first)["overlap_pct"] == pytest.approx(100 * 0.01 / 2.3)
    assert measure.band_chain(small_last)["overlap_pct"] == pytest.approx(100 * 0.01 / 2.6)


def test_band_chain_gap_is_negative_and_splits_the_range():
    bands = [(2.0, 2.3), (2.4, 2.7), (2.6, 3.2)]
    chain = measure.band_chain(bands)
    assert chain["overlap_pct"] < 0
    assert (chain["low"], chain["high"]) == (2.4, 3.2)


def test_band_chain_rejects_bad_bands():
    with pytest.raises(MeasureError):
        measure.band_chain([(2.0, 2.3)])
    with pytest.raises(MeasureError):
        measure.band_chain([(2.3, 2.0), (2.4, 2.6)])
    with pytest.raises(MeasureError):
        measure.band_chain([(2.4, 2.7), (2.0, 2.3)])
    with pytest.raises(MeasureError):
        measure.band_chain([(2.0, math.nan), (2.4, 2.6)])


# lock decision

def edges_with_errors(errors, period=10e-9, start=5e-9):
    ref = start + period * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


def test_lock_decision_locked_with_small_errors():
    errors = np.concatenate([np.linspace(1e-9, 0, 30), np.full(25, 10e-12)])
    ref, fb = edges_with_errors(errors)
    result = measure.lock_decision(ref, fb)
    assert result["locked"] == 1
    assert result["slips"] == 0
    assert result["held_error_max"] == pytest.approx(10e-12)
    # errors fall below 50 ps at the 29th cycle: 1 ns - 28/29 ns is about 34 ps
    assert result["settle"] == pytest.approx(28 * 10e-9)


def test_lock_decision_catches_error_of_either_sign():
    for sign in (+1, -1):
        errors = np.full(30, 10e-12)
        errors[-3] = sign * 60e-12
        ref, fb = edges_with_errors(errors)
        result = measure.lock_decision(ref, fb)
        assert result["locked"] == 0
        assert result["held_error_max"] == pytest.approx(60e-12)


def test_lock_decision_worst_held_error_in_both_orders():
    errors = np.full(30, 0.0)
    errors[-20], errors[-1] = 40e-12, -20e-12
    first = measure.lock_decision(*edges_with_errors(errors))
    errors[-20], errors[-1] = -20e-12, 40e-12
    last = measure.lock_decision(*edges_with_errors(errors))
    assert first["held_error_max"] == pytest.approx(40e-12)
    assert last["held_error_max"] == pytest.approx(40e-12)


def test_lock_decision_counts_a_slipped_cycle():
    ref, fb = edges_with_errors(np.full(40, 5e-12))
    fb = np.delete(fb, 10)
    result = measure.lock_decision(ref, fb)
    assert result["slips"] == 1
    assert result["locked"] == 0


def test_lock_decision_needs_a_long_enough_run():
    ref, fb = edges_with_errors(np.full(15, 5e-12))
    with pytest.raises(MeasureError):
        measure.lock_decision(ref, fb)
    with pytest.raises(MeasureError):
        measure.lock_decision(ref, [])


# spacing and duty

def test_phase_spacings_known_answer_and_order():
    period = 1 / 2.4e9
    quarter = period / 4
    start = 50e-12
    offsets = [0.0, quarter + 2e-12, 2 * quarter, 3 * quarter - 1e-12]
    edges = [start + offset + period * np.arange(20) for offset in offsets]
    spacings = measure.phase_spacings(edges, period)
    assert spacings[0] == pytest.approx(quarter + 2e-12, abs=1e-15)
    assert spacings[1] == pytest.approx(quarter - 2e-12, abs=1e-15)
    assert spacings[2] == pytest.approx(quarter - 1e-12, abs=1e-15)
    assert spacings[3] == pytest.approx(quarter + 1e-12, abs=1e-15)


def test_phase_spacings_reject_wrong_phase_order():
    period = 1 / 2.4e9
    quarter = period / 4
    offsets = [0.0, 2 * quarter, quarter, 3 * quarter]
    edges = [offset + period * np.arange(20) for offset in offsets]
    with pytest.raises(MeasureError):
        measure.phase_spacings(edges, period)


def test_duty_cycle_known_answer_not_inverted():
    time, value = square(1e9, duty=0.4, stop=10e-9)
    rising = measure.crossings(time, value, 0.5, +1)
    falling = measure.crossings(time, value, 0.5, -1)
    assert measure.duty_cycle(rising, falling) == pytest.approx(0.4, abs=2e-3)
    assert measure.duty_cycle(falling, rising) == pytest.approx(0.6, abs=2e-3)


def test_duty_cycle_fails_on_missing_edges():
    with pytest.raises(MeasureError):
        measure.duty_cycle([0.0, 1.0, 2.0], [0.5])


# sampler words

def test_sampled_words_bit_order():
    time = np.linspace(0.0, 10e-9, 1001)
    bit0 = np.where(time > 5e-9, 1.2, 0.0)
    bit1 = np.full_like(time, 1.2)
    words = measure.sampled_words([2e-9, 8e-9], time, [bit0, bit1], 0.6, 0.5e-9)
    assert list(words) == [0b10, 0b11]


def test_counts_between_known_answer():
    edges = np.arange(0.0, 100.0, 1.0) + 0.5
    marks = [0.0, 24.0, 48.0, 73.0]
    assert list(measure.counts_between(marks, edges)) == [24, 24, 25]


def test_counts_between_rejects_bad_marks():
    with pytest.raises(MeasureError):
        measure.counts_between([1.0], [0.5])
    with pytest.raises(MeasureError):
        measure.counts_between([2.0, 1.0], [0.5])


def test_drift_known_answer_and_sign():
    from wimquad.osc import drift
    # hotter ring runs slow: the same frequency needs a higher vctrl
    assert drift((0.52, 0.68), (2.0e9, 2.2e9), 2.15e9) == pytest.approx(0.64)
    assert drift((0.52, 0.68), (2.0e9, 2.2e9), 2.05e9) == pytest.approx(0.56)
    with pytest.raises(MeasureError):
        drift((0.52, 0.68), (2.2e9, 2.0e9), 2.1e9)
    with pytest.raises(MeasureError):
        drift((0.52, 0.68), (math.nan, 2.0e9), 2.1e9)
