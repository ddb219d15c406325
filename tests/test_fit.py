import math

import numpy as np
import pytest

from model import spur
from wimquad import fit
from wimquad.fit import FitError
from wimquad.measure import MeasureError


def sine_pair(frequency, stop=6e-9, step=2e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    wave = 0.15 * np.sin(2 * np.pi * frequency * (time - delay))
    return time, 1.35 + wave, 1.35 - wave


def pulse(time, rise, fall, high=1.2, edge=20e-12):
    """0 to high with linear edges starting at rise and fall."""
    up = np.clip((time - rise) / edge, 0.0, 1.0)
    down = np.clip((time - fall) / edge, 0.0, 1.0)
    return high * (up - down)


# tuning curves

def test_window_frequency_known_answer():
    time, positive, negative = sine_pair(2.5e9)
    assert fit.window_frequency(time, positive, negative, 1e-9, 5e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_window_frequency_only_counts_its_window():
    first, positive_a, negative_a = sine_pair(2.0e9, stop=3e-9)
    time = np.concatenate([first, first[-1] + 2e-12 + first])
    second_wave = 0.15 * np.sin(2 * np.pi * 3.0e9 * first)
    positive = np.concatenate([positive_a, 1.35 + second_wave])
    negative = np.concatenate([negative_a, 1.35 - second_wave])
    assert fit.window_frequency(time, positive, negative, 0.2e-9, 2.9e-9) == pytest.approx(2.0e9, rel=1e-3)
    assert fit.window_frequency(time, positive, negative, 3.2e-9, 5.9e-9) == pytest.approx(3.0e9, rel=1e-3)


def test_window_frequency_raises_without_oscillation():
    time = np.arange(0.0, 5e-9, 2e-12)
    flat = np.full(time.size, 1.2)
    with pytest.raises(MeasureError):
        fit.window_frequency(time, flat, flat - 0.01, 1e-9, 5e-9)


def test_schedule_holds_each_point_after_the_start():
    windows = fit.kvco_schedule([5, 4, 3], start=2e-9, settle=0.5e-9, window=1e-9)
    # 5 to 4 flips one bit, 4 to 3 flips all three
    assert np.ravel(windows) == pytest.approx([2e-9, 3e-9, 3.5e-9, 4.5e-9, 5.5e-9, 6.5e-9])
    windows = fit.kvco_schedule([1, 0], start=2e-9, settle=0.5e-9, window=1e-9)
    assert np.ravel(windows) == pytest.approx([2e-9, 3e-9, 3.5e-9, 5.5e-9])
    with pytest.raises(FitError):
        fit.kvco_schedule([])


def test_tuning_runs_hold_vctrl_and_step_bands_down():
    runs = fit.tuning_runs([0, 3, 7, 3], 1.2, shares=(0.3, 0.7))
    assert runs == [(0.36, [7, 3, 0]), (0.84, [7, 3, 0])]
    with pytest.raises(FitError):
        fit.tuning_runs([8], 1.2)
    with pytest.raises(FitError):
        fit.tuning_runs([], 1.2)


def tuning(band, hz_by_share, vcore=1.0):
    return {(band, share * vcore): hz for share, hz in hz_by_share.items()}


def test_curves_drop_a_stopped_point_outside_the_usable_range():
    points = {0.2: math.nan, 0.3: 2.0e9, 0.4: 2.1e9, 0.5: 2.2e9, 0.6: 2.3e9, 0.7: 2.4e9, 0.8: 2.45e9}
    result = fit.curves(tuning(3, points), 1.0)
    assert result["3"]["vctrl_v"] == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    assert result["3"]["f_hz"][0] == pytest.approx(2.0e9)


def test_curves_raise_on_a_stopped_point_inside_the_usable_range():
    points = {0.2: 1.9e9, 0.3: 2.0e9, 0.4: math.nan, 0.5: 2.2e9, 0.6: 2.3e9, 0.7: 2.4e9, 0.8: 2.45e9}
    with pytest.raises(FitError):
        fit.curves(tuning(3, points), 1.0)


def test_curves_raise_when_frequency_falls_with_vctrl():
    points = {0.3: 2.0e9, 0.4: 2.1e9, 0.5: 2.05e9, 0.6: 2.3e9, 0.7: 2.4e9}
    with pytest.raises(FitError):
        fit.curves(tuning(1, points), 1.0)


def test_curves_need_five_points():
    points = {0.3: 2.0e9, 0.5: 2.2e9, 0.7: 2.4e9}
    with pytest.raises(FitError):
        fit.curves(tuning(1, points), 1.0)


# detector reset

def test_overlaps_known_width():
    time = np.arange(0.0, 40e-9, 1e-12)
    ref = sum(pulse(time, start, start + 5e-9) for start in (5e-9, 15e-9, 25e-9, 35e-9))
    up = sum(pulse(time, start + 60e-12, start + 260e-12) for start in (5e-9, 15e-9, 25e-9, 35e-9))
    dn = sum(pulse(time, start + 80e-12, start + 270e-12) for start in (5e-9, 15e-9, 25e-9, 35e-9))
    widths = fit.overlaps(time, ref, up, dn, 0.6)
    assert widths == pytest.approx(np.full(3, 180e-12), abs=0.5e-12)
    assert fit.overlaps(time, ref, dn, up, 0.6) == pytest.approx(widths, abs=0.5e-12)


def test_overlaps_raise_without_overlap_or_edges():
    time = np.arange(0.0, 40e-9, 1e-12)
    starts = (5e-9, 15e-9, 25e-9, 35e-9)
    ref = sum(pulse(time, start, start + 5e-9) for start in starts)
    up = sum(pulse(time, start + 60e-12, start + 160e-12) for start in starts)
    dn = sum(pulse(time, start + 300e-12, start + 400e-12) for start in starts)
    with pytest.raises(MeasureError):
        fit.overlaps(time, ref, up, dn, 0.6)
    with pytest.raises(MeasureError):
        fit.overlaps(time, ref, up, np.zeros_like(time), 0.6)


def test_rest_levels_are_read_before_each_reference_edge():
    time = np.arange(0.0, 30e-9, 1e-12)
    ref_edges = np.array([5e-9, 15e-9, 25e-9])
    low = np.full(time.size, 0.01)
    high = np.full(time.size, 1.19)
    assert fit.rest_levels(time, (low, low), (high, high), ref_edges) == pytest.approx((0.01, 1.19))
    with pytest.raises(MeasureError):
        fit.rest_levels(time, (low,), (high,), ref_edges[:1])


# charge of a locked period

def pump_train(time, edges, up_a=100e-6, dn_a=100e-6, up_width=210e-12, dn_delay=10e-12):
    """up from each edge for up_width, dn from dn_delay after it to the same end, 1 ps edges."""
    current = np.zeros_like(time)
    for edge in edges:
        current += up_a * pulse(time, edge, edge + up_width, high=1.0, edge=1e-12)
        current -= dn_a * pulse(time, edge + dn_delay, edge + up_width, high=1.0, edge=1e-12)
    return current


def test_period_charge_known_pulse_train():
    time = np.arange(0.0, 30e-9, 0.5e-12)
    edges = (5e-9, 15e-9, 25e-9)
    charge, harmonic = fit.period_charge(time, pump_train(time, edges), 15e-9)
    # 100 uA for the 10 ps before dn starts, both then end together
    assert charge == pytest.approx(1e-15, rel=1e-3)
    expected = spur.harmonic_a([(100e-6, 0.0, 210e-12), (-100e-6, 10e-12, 210e-12)], 10e-9)
    assert harmonic == pytest.approx(expected, rel=2e-3)
    assert abs(harmonic) == pytest.approx(2e-7, rel=0.01)


def test_period_charge_tells_twice_the_current_and_a_swapped_sign():
    time = np.arange(0.0, 30e-9, 0.5e-12)
    edges = (5e-9, 15e-9, 25e-9)
    charge, harmonic = fit.period_charge(time, pump_train(time, edges), 15e-9)
    doubled = fit.period_charge(time, pump_train(time, edges, 200e-6, 200e-6), 15e-9)
    swapped = fit.period_charge(time, pump_train(time, edges, -100e-6, -100e-6), 15e-9)
    assert doubled == pytest.approx((2 * charge, 2 * harmonic), rel=1e-6)
    assert swapped == pytest.approx((-charge, -harmonic), rel=1e-6)
    assert fit.period_charge(time, -pump_train(time, edges), 15e-9)[0] < 0


def test_period_charge_raises_on_garbled_or_short_input():
    time = np.arange(0.0, 30e-9, 0.5e-12)
    current = pump_train(time, (5e-9, 15e-9, 25e-9))
    broken = current.copy()
    broken[30000] = math.nan
    with pytest.raises(MeasureError):
        fit.period_charge(time, broken, 15e-9)
    with pytest.raises(MeasureError):
        fit.period_charge(time, current[:-1], 15e-9)
    with pytest.raises(MeasureError):
        fit.period_charge(time[::-1], current, 15e-9)
    # the period from 2.5 ns before the edge to 7.5 ns after it leaves the run
    with pytest.raises(MeasureError):
        fit.period_charge(time, current, 25e-9)


def test_lane_charge_reads_the_last_period_and_the_pin_error():
    time = np.arange(0.0, 40e-9, 0.5e-12)
    edges = (5e-9, 15e-9, 25e-9, 35e-9)
    ref = sum(pulse(time, edge, edge + 5e-9) for edge in (5e-9, 15e-9, 25e-9))
    fb = sum(pulse(time, edge + 12e-12, edge + 5e-9) for edge in (5e-9, 15e-9, 25e-9))
    current = pump_train(time, edges[:2]) + pump_train(time, edges[2:], up_a=120e-6, dn_a=100e-6)
    drift = 2e-3 * time / 10e-9
    vctrl = 0.6 + drift + 1e-4 * np.cos(2 * np.pi * 1e8 * (time - 25e-9))
    figures = fit.lane_charge(time, ref, fb, current, vctrl, 0.6)
    # the last whole period is the one of the edge at 25 ns, where up carries 120 uA
    assert figures["net_c"] == pytest.approx(1e-15 + 20e-6 * 210e-12, rel=2e-3)
    assert figures["drift_c"] == pytest.approx(20e-6 * 210e-12, rel=2e-3)
    assert figures["error_s"] == pytest.approx(12e-12, abs=0.1e-12)
    assert abs(complex(*figures["ripple_v"])) == pytest.approx(1e-4, rel=1e-3)
    late = fit.lane_charge(time, fb, ref, current, vctrl, 0.6)
    assert late["error_s"] == pytest.approx(-12e-12, abs=0.1e-12)


def test_lane_charge_raises_without_an_fb_edge_or_a_second_period():
    time = np.arange(0.0, 40e-9, 0.5e-12)
    ref = sum(pulse(time, edge, edge + 5e-9) for edge in (5e-9, 15e-9, 25e-9))
    current = pump_train(time, (5e-9, 15e-9, 25e-9))
    vctrl = np.full(time.size, 0.6)
    with pytest.raises(MeasureError):
        fit.lane_charge(time, ref, np.zeros(time.size), current, vctrl, 0.6)
    with pytest.raises(MeasureError):
        fit.lane_charge(time[:36000], ref[:36000], ref[:36000], current[:36000], vctrl[:36000], 0.6)


def test_edge_samples_follow_the_last_rising_edge():
    time = np.arange(0.0, 10e-9, 1e-12)
    wave = pulse(time, 2e-9, 4e-9, edge=100e-12) + pulse(time, 6e-9, 8e-9, edge=100e-12)
    samples = fit.edge_samples(time, wave, 0.6, offsets=(-100e-12, -20e-12, 0.0, 30e-12, 200e-12))
    # the second edge crosses 0.6 V at 6.05 ns
    assert samples == pytest.approx([0.0, 0.36, 0.6, 0.96, 1.2], abs=1e-3)
    with pytest.raises(MeasureError):
        fit.edge_samples(time, np.zeros(time.size), 0.6)
    with pytest.raises(MeasureError):
        fit.edge_samples(time[:6100], wave[:6100], 0.6, offsets=(0.0, 100e-12))


def test_edge_source_replays_the_edge_each_period():
    offsets = (-10e-12, 0.0, 10e-12)
    text = fit.edge_source("fb_24", "fb_24", [0.0, 0.6, 1.2], 2, offsets=offsets)
    values = [float(value) for value in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    middle = fit.PFD_FIRST + fit.EDGE / 2
    assert np.interp(middle, times, levels) == pytest.approx(0.6)
    assert np.interp(middle + fit.REF_PERIOD, times, levels) == pytest.approx(0.6)
    assert np.interp(middle + fit.REF_PERIOD / 2 + fit.EDGE, times, levels) == pytest.approx(0.0)
    with pytest.raises(FitError):
        fit.edge_source("fb", "fb", [0.0, 0.6], 2, offsets=offsets)
    with pytest.raises(FitError):
        fit.edge_source("fb", "fb", [0.0, math.nan, 1.2], 2, offsets=offsets)


# pump

def test_pump_currents_signs():
    volts = [0.3, 0.6, 0.9]
    sweeps = {"up": [101e-6, 100e-6, 99e-6], "dn": [-98e-6, -100e-6, -102e-6], "leak": [1e-9, 0.0, -2e-9]}
    result = fit.pump_currents(sweeps, volts)
    assert result["up_a"] == pytest.approx([101e-6, 100e-6, 99e-6])
    assert result["dn_a"] == pytest.approx([98e-6, 100e-6, 102e-6])
    assert result["leak_a"] == pytest.approx([1e-9, 0.0, -2e-9])


def test_pump_currents_raise_on_swapped_or_garbled_sweeps():
    volts = [0.3, 0.6, 0.9]
    swapped = {"up": [-100e-6] * 3, "dn": [100e-6] * 3, "leak": [0.0] * 3}
    with pytest.raises(FitError):
        fit.pump_currents(swapped, volts)
    short = {"up": [100e-6] * 2, "dn": [-100e-6] * 3, "leak": [0.0] * 3}
    with pytest.raises(FitError):
        fit.pump_currents(short, volts)
    with pytest.raises(KeyError):
        fit.pump_currents({"up": [100e-6] * 3, "dn": [-100e-6] * 3}, volts)
    garbled = {"up": [100e-6, math.nan, 100e-6], "dn": [-100e-6] * 3, "leak": [0.0] * 3}
    with pytest.raises(FitError):
        fit.pump_currents(garbled, volts)


# filter

FREQUENCY = np.logspace(3, 8.5, 56)


def test_filter_fit_known_answer():
    y = fit.admittance(FREQUENCY, 4.69e3, 47.0e-12, 1.56e-12)
    values = fit.fit_filter(FREQUENCY, y)
    assert values["r_ohm"] == pytest.approx(4.69e3, rel=1e-4)
    assert values["c1_f"] == pytest.approx(47.0e-12, rel=1e-4)
    assert values["c2_f"] == pytest.approx(1.56e-12, rel=1e-4)
    assert values["error"] < 1e-6


def test_filter_fit_tells_twice_the_resistor():
    values = fit.fit_filter(FREQUENCY, fit.admittance(FREQUENCY, 9.38e3, 47.0e-12, 1.56e-12))
    assert values["r_ohm"] == pytest.approx(9.38e3, rel=1e-3)
    assert values["c1_f"] == pytest.approx(47.0e-12, rel=1e-3)


def test_filter_fit_raises_when_the_shunt_capacitor_is_the_larger():
    with pytest.raises(FitError):
        fit.fit_filter(FREQUENCY, fit.admittance(FREQUENCY, 4.69e3, 1.56e-12, 47.0e-12))


def test_filter_fit_with_a_parasitic_stays_close():
    y = fit.admittance(FREQUENCY, 4.69e3, 47.0e-12, 1.56e-12) + 1 / (1e9 + 1 / (2j * np.pi * FREQUENCY * 1e-15))
    values = fit.fit_filter(FREQUENCY, y)
    assert values["c1_f"] == pytest.approx(47.0e-12, rel=1e-2)


def test_filter_fit_raises_on_garbled_input():
    y = fit.admittance(FREQUENCY, 4.69e3, 47.0e-12, 1.56e-12)
    with pytest.raises(FitError):
        fit.fit_filter(FREQUENCY[:4], y[:4])
    with pytest.raises(FitError):
        fit.fit_filter(FREQUENCY, y[:-1])
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(FitError):
        fit.fit_filter(FREQUENCY, bad)
    with pytest.raises(FitError):
        fit.fit_filter(FREQUENCY, 1 / (1e3 + 0 * FREQUENCY))


def test_read_columns_raises_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(FitError):
        fit.read_columns(tmp_path / "absent.txt", 4)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(FitError):
        fit.read_columns(short, 4)


# divider delay

def divided(time, frequency, ratio, delay, high=1.2):
    """Square wave at frequency / ratio whose edges follow zero crossings by delay."""
    phase = ((time - delay) * frequency / ratio) % 1.0
    return np.where(phase < 0.5, high, 0.0)


def test_stage_delays_known_chain():
    time = np.arange(0.0, 30e-9, 1e-12)
    ring = 2.4e9
    positive = np.sin(2 * np.pi * ring * time)
    half = np.sin(2 * np.pi * ring / 2 * (time - 40e-12))
    quarter = np.sin(2 * np.pi * ring / 4 * (time - 90e-12))
    output = divided(time, ring / 4, 6, 90e-12 + 300e-12)
    stages = [(2 * positive, 0.0, True), (2 * half, 0.0, True), (2 * quarter, 0.0, True)]
    delays, parts = fit.stage_delays(time, stages, output, 0.6)
    assert delays == pytest.approx(np.full(delays.size, 390e-12), abs=2e-12)
    assert parts[-1] == pytest.approx([40e-12, 50e-12, 300e-12], abs=2e-12)


def test_stage_delays_rising_only_stage_beyond_half_a_period():
    time = np.arange(0.0, 30e-9, 1e-12)
    clock = divided(time, 800e6, 1, 0.0)
    output = divided(time, 800e6, 8, 700e-12)
    delays, _ = fit.stage_delays(time, [(clock, 0.6, False)], output, 0.6)
    assert delays == pytest.approx(np.full(delays.size, 700e-12), abs=2e-12)
    either, _ = fit.stage_delays(time, [(clock, 0.6, True)], output, 0.6)
    assert either == pytest.approx(np.full(either.size, 75e-12), abs=2e-12)


def test_stage_delays_raise_without_output_edges():
    time = np.arange(0.0, 5e-9, 1e-12)
    positive = np.sin(2 * np.pi * 2.4e9 * time)
    with pytest.raises(MeasureError):
        fit.stage_delays(time, [(positive, 0.0, True)], np.zeros_like(time), 0.6)
    with pytest.raises(MeasureError):
        fit.stage_delays(time, [], positive, 0.0)


def test_rate_band_prefers_the_band_nearest_vmid():
    curves = {
        "2": {"vctrl_v": [0.36, 0.6, 0.84], "f_hz": [2.2e9, 2.35e9, 2.5e9]},
        "3": {"vctrl_v": [0.36, 0.6, 0.84], "f_hz": [2.35e9, 2.5e9, 2.7e9]},
    }
    band, vctrl = fit.rate_band(curves, 2.4e9, vcore=1.2)
    assert band == 2
    assert vctrl == pytest.approx(0.6 + 0.24 * 0.05 / 0.15)
    swapped = {"3": curves["2"], "2": curves["3"]}
    assert fit.rate_band(swapped, 2.4e9, vcore=1.2)[0] == 3
    with pytest.raises(FitError):
        fit.rate_band(curves, 3.2e9, vcore=1.2)


# parameter file

def test_divider_section_takes_the_longest_delay_in_either_order():
    first = {"24": {"delay_s": 500e-12}, "32": {"delay_s": 530e-12}}
    second = {"32": {"delay_s": 530e-12}, "24": {"delay_s": 500e-12}}
    assert fit.divider_section(first)["delay_s"] == pytest.approx(530e-12)
    assert fit.divider_section(second)["delay_s"] == pytest.approx(530e-12)
    with pytest.raises(FitError):
        fit.divider_section({})
    with pytest.raises(FitError):
        fit.divider_section({"24": {"delay_s": math.nan}})


def test_settle_time_of_an_exponential():
    time = np.linspace(0.0, 3e-6, 301)
    wave = 0.6 * (1 - np.exp(-time / 400e-9))
    # within 1% of 0.6 V once exp(-t / tau) < 0.01, at 1.842 us
    assert fit.settle_time(time, wave, 0.6, 0.006) == pytest.approx(1.85e-6, abs=10e-9)
    assert math.isnan(fit.settle_time(time, wave, 0.7, 0.006))
    with pytest.raises(FitError):
        fit.settle_time(time, wave[:-1], 0.6, 0.006)
