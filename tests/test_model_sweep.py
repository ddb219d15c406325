import numpy as np
import pytest

from model import params, sweep


def test_sclk_points_hold_the_commensurate_centres():
    points = sweep.sclk_points()
    for centre in (96e6, 1e8 * 28 / 29, 1e8 * 32 / 33):
        assert np.min(np.abs(points / centre - 1)) < 1e-12
    assert points.min() == pytest.approx(97e6 * 0.985)
    assert points.max() == pytest.approx(97e6 * 1.015)


def test_mismatch_is_drawn_from_the_seed_and_added():
    p = params.nominal()
    first = sweep.with_mismatch(p, 7, 3e-12, 0.2e-12)
    again = sweep.with_mismatch(p, 7, 3e-12, 0.2e-12)
    other = sweep.with_mismatch(p, 8, 3e-12, 0.2e-12)
    assert np.array_equal(first.phase_offset_s, again.phase_offset_s)
    assert not np.array_equal(first.phase_offset_s, other.phase_offset_s)
    assert np.all(p.phase_offset_s == 0)


def test_sclk_outcomes_free_running_and_commensurate():
    rows = sweep.sclk(params.nominal(), points=np.array([97.3e6, 1e8 * 32 / 33]))
    outcome = {(round(row[0]), row[1]): row[2] for row in rows}
    assert outcome[(97300000, 24)] == "pass"
    assert outcome[(97300000, 32)] == "pass"
    assert outcome[(round(1e8 * 32 / 33), 32)] != "pass"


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
