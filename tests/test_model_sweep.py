import os
from fractions import Fraction

import numpy as np
import pytest

from model import params, sweep

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_mismatch_is_drawn_from_the_seed_and_added():
    p = params.nominal()
    first = sweep.with_mismatch(p, 7, 3e-12, 0.2e-12)
    again = sweep.with_mismatch(p, 7, 3e-12, 0.2e-12)
    other = sweep.with_mismatch(p, 8, 3e-12, 0.2e-12)
    assert np.array_equal(first.phase_offset_s, again.phase_offset_s)
    assert not np.array_equal(first.phase_offset_s, other.phase_offset_s)
    assert np.all(p.phase_offset_s == 0)


def test_code_table_known_answer():
    linear = sweep.code_table([1.0])
    assert linear.shape == (4, 63)
    assert linear[0, 0] == pytest.approx(-31e-12) and linear[3, 62] == pytest.approx(31e-12)
    uneven = sweep.code_table([1.21, 0.20, 0.70, 0.65]) * 1e12
    # codes -1, 0, +1, +2, +4
    assert uneven[0, [30, 31, 32, 33, 35]] == pytest.approx([-0.65, 0.0, 1.21, 1.41, 2.76])
    assert np.all(uneven == uneven[2])


def test_code_table_rejects_garbled_steps():
    for steps in ([], [1.0, -0.2], [np.nan], [0.0]):
        with pytest.raises(ValueError):
            sweep.code_table(steps)


def test_residual_figures_known_answer_in_both_orders():
    for worst in ([0.2e-12, 1.8e-12, 0.5e-12], [1.8e-12, 0.5e-12, 0.2e-12]):
        median, p95, largest = sweep.residual_figures(worst)
        assert median == pytest.approx(0.5e-12)
        assert p95 == pytest.approx(1.67e-12)
        assert largest == pytest.approx(1.8e-12)


def test_residual_figures_reject_missing_or_garbled_input():
    for worst in ([], [np.nan, 1e-12], [-1e-12], [[1e-12]]):
        with pytest.raises(ValueError):
            sweep.residual_figures(worst)


def test_seed_sweep_counts_each_trim_and_repeats():
    tables = {"1.00": sweep.code_table([1.0])}
    rows = sweep.seeds(params.nominal(), tables, count=3, rates=(24, 32), jobs=1)
    assert [(row["table"], row["rate"]) for row in rows] == [("1.00", 24), ("1.00", 32)]
    for row in rows:
        assert sum(row[outcome] for outcome in sweep.OUTCOMES) == 3
        assert row["timeout"] == 0 and row["over_limit"] == 0
        assert 0 < row["median_s"] <= row["p95_s"] <= row["worst_s"] < 2e-12
    again = sweep.seeds(params.nominal(), tables, count=3, rates=(24, 32), jobs=2)
    for first, second in zip(rows, again):
        assert {key: value for key, value in first.items() if key != "cpu_s"} == \
            {key: value for key, value in second.items() if key != "cpu_s"}


def test_ratios_of_small_denominators_at_2g4():
    # ring over sclk lies from 24.37 to 25.13 at 2.4 GHz
    assert sweep.ratios(24, 3) == [Fraction(49, 2), Fraction(74, 3), Fraction(25)]
    assert len(sweep.ratios(24)) == 962
    assert all(sweep.SCLK_LOW_HZ <= 2.4e9 / ratio <= sweep.SCLK_HIGH_HZ for ratio in sweep.ratios(24))
    with pytest.raises(ValueError):
        sweep.ratios(24, 0)


def test_sampled_spacing_takes_the_aperture_off_each_edge():
    p = sweep.with_offsets(params.nominal(), (0, 3, 0, 0))
    p.aperture_s = np.array([0.0, 0.0, 1e-12, 0.0])
    sampler = sweep.trim.PhaseSampler(p, 2.4e9, 97.3e6)
    assert sweep.sampled_spacing_s(p, sampler) * 1e12 == pytest.approx([107.167, 100.167, 105.167, 104.167], abs=1e-3)


def test_reading_bias_at_a_free_sclk_and_on_a_single_point():
    p = sweep.spread(sweep.with_offsets(params.nominal(), (0, 3, 0, 0)), 0.0)
    assert max(sweep.reading_bias_s(p, 24, 97.3e6, readings=(4, 16))) < 0.3e-12
    # 96 MHz at 2.4 GHz puts every word on one point, so one pair reads the whole period
    p.sclk_jitter_s = 0.0
    bias = sweep.reading_bias_s(p, 24, 96e6, readings=(1, 4))
    assert 309e-12 < bias[0] < 316e-12 and bias[1] == pytest.approx(bias[0])
    with pytest.raises(ValueError):
        sweep.reading_bias_s(p, 24, 96e6, readings=(16, 4))


def test_spread_clears_a_large_denominator():
    # 100 MHz x 34/35 at 2.8 GHz reads several ps without spread
    p = sweep.spread(sweep.with_offsets(params.nominal(), (0, 3, 0, 0)), 0.0)
    sclk = 2.8e9 * 17 / 490
    assert sweep.reading_bias_s(p, 28, sclk, readings=(4,))[0] > 3e-12
    assert sweep.reading_bias_s(sweep.spread(p, 1000), 28, sclk, readings=(4,))[0] < 1e-12


def test_zone_counts_read_the_include_file():
    zones = sweep.zone_counts(os.path.join(CASES, "zones_good.svh"))
    assert zones == {24: [(125818, 125841), (126551, 126554)], 28: [], 32: [(127100, 127110)]}
    for name in ("zones_garbled.svh", "zones_missing_rate.svh", "zones_reversed.svh"):
        with pytest.raises(ValueError):
            sweep.zone_counts(os.path.join(CASES, name))
    with pytest.raises(OSError):
        sweep.zone_counts(os.path.join(CASES, "no_such_file.svh"))


def test_sclk_count_and_refusal():
    # 97 MHz over 2^17 cycles of 100 MHz: 0.97 x 131072 = 127139.84
    assert sweep.sclk_count(97e6) == 127139
    zones = {24: [(125818, 125841)], 28: [], 32: []}
    assert sweep.refused(zones, 24, 96e6)
    assert not sweep.refused(zones, 28, 96e6)
    assert not sweep.refused(zones, 24, 96e6 * 1.0005)


def test_summary_counts_silent_wrong_trims_and_the_worst():
    results = [{"ending": "quiet", "cause": "", "worst_s": 1.2e-12},
               {"ending": "pair", "cause": "", "worst_s": 2.5e-12},
               {"ending": "budget", "cause": "", "worst_s": 0.4e-12},
               {"ending": "quiet", "cause": "", "worst_s": 2.000000000000006e-12},
               {"ending": "fail", "cause": "range", "worst_s": 9e-12},
               {"ending": "refused", "cause": "sclk_ratio", "worst_s": None}]
    for order in (results, results[::-1]):
        figures = sweep.summary(order)
        assert figures["silent_wrong"] == 1 and figures["fail_beyond"] == 1
        assert figures["worst_s"] == 2.5e-12
        assert figures["endings"] == {"quiet": 2, "pair": 1, "budget": 1, "fail": 1, "refused": 1}
        assert figures["causes"] == {"range": 1, "sclk_ratio": 1}
    with pytest.raises(ValueError):
        sweep.summary([])


def test_sclk_refuses_in_a_zone_and_trims_elsewhere():
    zones = {24: [(sweep.sclk_count(96e6) - 1, sweep.sclk_count(96e6) + 1)], 28: [], 32: []}
    cases = [(24, Fraction(25), 0.0, 0), (24, Fraction(2400, 973), 0.0, 1)]
    first, second = sweep.sclk(params.nominal(), cases, zones, processes=1)
    assert first == {"ending": "refused", "cause": "sclk_ratio", "worst_s": None}
    assert second["ending"] in ("quiet", "pair") and second["worst_s"] <= 2e-12 + sweep.RESOLUTION_S


def test_teeth_of_q_9_at_2g4_lie_1_458_ppm_apart():
    rows = [row for row in sweep.teeth(24, 9) if row[0] == Fraction(221, 9)]
    offsets = np.array([offset for _, offset, _ in rows])
    assert np.diff(offsets[::2]) == pytest.approx(1.458, abs=1e-3)
    assert np.diff(offsets) == pytest.approx(0.729, abs=1e-3)
    assert 399 < offsets.max() <= 400 and offsets.min() == pytest.approx(-offsets.max())
    for ratio, offset, sclk_hz in rows:
        assert sclk_hz == pytest.approx(2.4e9 / 221 * 9 * (1 + offset * 1e-6), rel=1e-12)


def test_teeth_lie_in_the_sclk_range_in_rising_order():
    rows = sweep.teeth(32, 3, spread_ppm=270, modulation_hz=33e3)
    sclk = [sclk_hz for *_, sclk_hz in rows]
    assert sclk == sorted(sclk) and sweep.SCLK_LOW_HZ <= sclk[0] and sclk[-1] <= sweep.SCLK_HIGH_HZ
    assert {ratio.denominator for ratio, *_ in rows} == {1, 2, 3}
    assert {ratio for ratio, *_ in rows} == set(sweep.ratios(32, 3))
    assert all(abs(offset) <= 370 for _, offset, _ in rows)


def test_teeth_reject_a_wrong_q_or_garbled_input():
    for keywords in ({"largest": 0}, {"spread_ppm": -1.0}, {"spread_ppm": float("nan")}, {"modulation_hz": 0.0},
                     {"modulation_hz": float("nan")}, {"margin_ppm": -5.0}):
        with pytest.raises(ValueError):
            sweep.teeth(24, **keywords)
    with pytest.raises(ValueError):
        sweep.teeth_sweep(params.nominal(), {24: [], 28: [], 32: []}, largest=4, every=5)
