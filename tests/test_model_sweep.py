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


def test_seed_sweep_counts_each_seed():
    worst, failed = sweep.seeds(params.nominal(), count=2)
    assert worst.size <= 2 and worst.size + sum(failed.values()) >= 2
    assert set(failed) <= {"timeout", "range", "step"}
    assert np.all(worst < 2e-12)
