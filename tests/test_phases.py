import math

import numpy as np
import pytest

from wimquad import phases
from wimquad.measure import MeasureError

PS = 1e-12
T = 312.5 * PS


def test_trim_word_is_twos_complement():
    assert phases.trim_word(0) == [0, 0, 0, 0, 0, 0]
    assert phases.trim_word(1) == [1, 0, 0, 0, 0, 0]
    assert phases.trim_word(-1) == [1, 1, 1, 1, 1, 1]
    assert phases.trim_word(-31) == [1, 0, 0, 0, 0, 1]
    with pytest.raises(MeasureError):
        phases.trim_word(32)


def test_interpolated_between_measured_codes():
    delays = {-31: -20 * PS, 0: 100 * PS, 2: 102 * PS, 3: 104 * PS, 31: 130 * PS}
    table = phases.interpolated(delays)
    assert table.shape == (63,)
    assert table[31] == 0.0
    assert math.isclose(table[31 + 3], 4 * PS, rel_tol=1e-9)
    assert math.isclose(table[31 + 1], 1 * PS, rel_tol=1e-9)
    assert math.isclose(table[0], -120 * PS, rel_tol=1e-9)
    assert math.isclose(table[31 + 17], 4 * PS + 14 * 26 * PS / 28, rel_tol=1e-9)


def test_interpolated_extends_beyond_the_measured_codes():
    table = phases.interpolated({-16: -18 * PS, -15: -17 * PS, 0: 0.0, 1: 1 * PS, 16: 15 * PS})
    assert math.isclose(table[0], -33 * PS, rel_tol=1e-9)
    assert math.isclose(table[62], 15 * PS + 15 * 14 * PS / 15, rel_tol=1e-9)


def test_interpolated_needs_both_sides():
    with pytest.raises(MeasureError):
        phases.interpolated({0: 0.0, 1: 1e-12, 31: 30e-12})
    with pytest.raises(MeasureError):
        phases.interpolated({-1: 0.0, 1: 1e-12})


def test_predicted_codes_sign_and_apertures():
    # c90 late by 4.5 ps asks for an earlier c90, the others a little later
    codes = phases.predicted_codes([0, 4.5 * PS, 0, 0], [0, 0, 0, 0], step=1 * PS)
    assert codes[1] < 0 and abs(codes[1] - (-3)) <= 1 and codes[0] == codes[2] == codes[3] == 1
    # a sampler that samples late makes its pin look early
    late = phases.predicted_codes([0, 0, 0, 0], [0, 2 * PS, 0, 0], step=1 * PS)
    assert late[1] > 0
    assert phases.predicted_codes([0, 0, 0, 0], [0, 0, 0, 0]) == [0, 0, 0, 0]
    far = phases.predicted_codes([0, 60 * PS, 0, 0], [0, 0, 0, 0], step=1 * PS)
    assert min(far) >= -(31 - phases.NEAR) and max(far) <= 31 - phases.NEAR
    with pytest.raises(MeasureError):
        phases.predicted_codes([0, 0, 0], [0, 0, 0, 0])


def test_sweep_codes_hold_a_reference_and_cover_the_ends():
    plan = phases.sweep_codes([5, -2, 0, 3])
    assert plan[0] == ((0, 0, 0, 0), None)
    assert plan[1:phases.ZERO_WINDOWS] == [((0, 0, 0, 0), 0)] * (phases.ZERO_WINDOWS - 1)
    assert ((0, -3, -1, 2), 0) in plan and ((0, -1, 1, 4), 0) in plan
    assert ((4, 0, 0, 3), 1) in plan and ((6, 0, 0, 3), 1) in plan
    assert all(codes[reference] == 0 for codes, reference in plan if reference is not None)
    assert plan[-2:] == [((-16, -31, -31, -31), None), ((16, 31, 31, 31), None)]


def test_drift_corrected_removes_the_common_drift():
    raw = [[100, 90, 95, 92],
           [101, 93, 96, 93],
           [102.5, 90, 95, 92]]
    corrected = phases.drift_corrected(np.array(raw) * PS, [None, 0, 1])
    assert np.allclose(corrected[1], np.array([100, 92, 95, 92]) * PS)
    assert np.allclose(corrected[2], np.array([102.5, 90, 95, 92]) * PS)
    # a window with no reference takes the last drift, here that of the second window
    again = phases.drift_corrected(np.array(raw[:2] + [[103, 95, 99, 96]]) * PS, [None, 0, None])
    assert np.allclose(again[2], np.array([102, 94, 98, 95]) * PS)
    with pytest.raises(MeasureError):
        phases.drift_corrected(np.array(raw) * PS, [0, 0, 1])
    with pytest.raises(MeasureError):
        phases.drift_corrected(np.array(raw) * PS, [None, 0])


def test_spacing_errors_known_answer():
    rises = [0.0, T / 4 + 1 * PS, T / 2, 3 * T / 4]
    errors = phases.spacing_errors(rises, T)
    assert np.allclose(errors, [1 * PS, -1 * PS, 0.0, 0.0], atol=1e-18)
    # c0 late by 2 ps shortens the last spacing and lengthens the first
    errors = phases.spacing_errors([2 * PS, T / 4, T / 2, 3 * T / 4], T)
    assert np.allclose(errors, [-2 * PS, 0, 0, 2 * PS], atol=1e-18)


def test_spacing_errors_refuses_wrong_order_and_garble():
    with pytest.raises(MeasureError):
        phases.spacing_errors([0.0, T / 2, T / 4, 3 * T / 4], T)
    with pytest.raises(MeasureError):
        phases.spacing_errors([0.0, T / 4, T / 2], T)
    with pytest.raises(MeasureError):
        phases.spacing_errors([0.0, T / 4, math.nan, 3 * T / 4], T)


def test_worst_in_both_orders():
    assert phases.worst([1 * PS, -3 * PS]) == 3 * PS
    assert phases.worst([-3 * PS, 1 * PS]) == 3 * PS
    with pytest.raises(MeasureError):
        phases.worst([])


def fake_waves(skew):
    """Two cycles of pins at a quarter period, c90 skewed, each pin 20 ps after its ring crossing."""
    waves = phases.Waves.__new__(phases.Waves)
    starts = np.array([0.0, T, 2 * T])
    rises = [starts + k * T / 4 + (skew if k == 1 else 0.0) for k in range(4)]
    waves.pin_rise = rises
    waves.pin_fall = [edges + 0.45 * T for edges in rises]
    waves.input_rise = [edges - 20 * PS for edges in rises]
    return waves


def test_cycle_and_duty():
    waves = fake_waves(3 * PS)
    rises, period, delays = waves.cycle(0.0, 2.5 * T)
    assert math.isclose(period, T)
    assert np.allclose(phases.spacing_errors(rises, period), [3 * PS, -3 * PS, 0, 0], atol=1e-18)
    assert np.allclose(delays, 20 * PS)
    assert math.isclose(waves.duty(1, 0.0, 2.5 * T), 0.45)


def test_cycle_refuses_missing_pin():
    waves = fake_waves(0.0)
    waves.pin_rise[2] = np.array([])
    with pytest.raises(MeasureError):
        waves.cycle(0.0, 2.5 * T)


def test_next_point_band_then_secant():
    rate = 3.2e9
    band, vctrl = phases.next_point([(4, 0.6, rate * 1.105)], rate, 1.2)
    assert (band, vctrl) == (3, 0.6)
    band, vctrl = phases.next_point([(4, 0.6, rate / 1.105 ** 2)], rate, 1.2)
    assert (band, vctrl) == (6, 0.6)
    band, vctrl = phases.next_point([(4, 0.6, rate * 0.99)], rate, 1.2)
    assert band == 4 and vctrl > 0.6
    band, vctrl = phases.next_point([(4, 0.6, 3.1e9), (4, 0.7, 3.3e9)], rate, 1.2)
    assert band == 4 and math.isclose(vctrl, 0.65)
    with pytest.raises(MeasureError):
        phases.next_point([(4, 0.6, 3.3e9), (4, 0.7, 3.1e9)], rate, 1.2)
    # beyond the usable range the band moves instead, back to vmid
    assert phases.next_point([(2, 0.6, 2.4e9), (2, 0.8, 2.6e9)], rate, 1.2) == (3, 0.6)
    assert phases.next_point([(5, 0.6, 3.9e9), (5, 0.4, 3.7e9)], rate, 1.2) == (4, 0.6)


def test_code_schedule_windows():
    schedule, windows, stop = phases.code_schedule([(0,) * 4, (5,) * 4], T)
    assert schedule[0] == (0.0, (0, 0, 0, 0))
    assert math.isclose(schedule[1][0], phases.START + phases.WINDOW_PERIODS * T)
    assert math.isclose(windows[0][0], phases.START + (phases.SETTLE_PERIODS - 0.5) * T)
    assert math.isclose(windows[1][1] - windows[1][0], 2.5 * T)
    assert stop > windows[-1][1]


def test_window_holds_a_cycle_of_a_ring_slower_than_planned():
    # the ring runs 0.8% slower than the rate the windows are timed on, and c0 rises just before
    # the end of the settling part and just after the window's end: two periods of the plan
    # would hold one c0 edge
    slow = 1.008 * T
    schedule, windows, stop = phases.code_schedule([(0,) * 4, (5,) * 4], T)
    begin, end = windows[1]
    first = begin + 0.5 * T - 1e-13
    c0 = first + slow * np.arange(-2, 4)
    assert np.sum((c0 >= begin + 0.5 * T) & (c0 <= end)) == 1
    series = [c0] + [c0 + slow * k / 4 for k in (1, 2, 3)]
    edges, period = phases.last_cycle(series, begin, end, "rises")
    assert period == pytest.approx(slow, rel=1e-9)
    assert edges[0] == pytest.approx(first, abs=1e-15)
    assert edges[1:] - edges[0] == pytest.approx(slow * np.array([0.25, 0.5, 0.75]), rel=1e-9)


def premise_deck(folder, name, first_extra, late_device):
    """Two kit transistors under mismatch, an optional transistor before them and an
    optional one after them."""
    models = phases.spice.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"mismatch draw order {name}",
             f".lib {models}/cornerMOSlv.lib mos_ss_mismatch",
             ".option seed=5",
             "vg g 0 0.6", "vd d 0 0.6"]
    if first_extra:
        lines.append("xfirst d g 0 0 sg13_lv_nmos w=1u l=0.13u")
    lines += ["xa da g 0 0 sg13_lv_nmos w=1u l=0.13u", "xb db g 0 0 sg13_lv_nmos w=1u l=0.13u",
              "vda d da 0", "vdb d db 0",
              *(["xlate d g 0 0 sg13_lv_nmos w=2u l=0.13u"] if late_device else []),
              ".control", "op", "print i(vda) i(vdb)", ".endc", ".end", ""]
    result = phases.spice.run("\n".join(lines), folder / name, "premise")
    values = {}
    for line in result.log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("i(vda)", "i(vdb)"):
            values[parts[0].strip()] = float(parts[1])
    assert len(values) == 2, result.log[-500:]
    return values


def test_mismatch_draws_follow_netlist_order(tmp_path):
    """The phases bench measures the samplers in a deck of their own, which holds only the
    devices placed first in the operating deck: a device's draw must not depend on what
    follows it, and must depend on what precedes it."""
    base = premise_deck(tmp_path, "base", False, True)
    other = premise_deck(tmp_path, "other", False, False)
    shifted = premise_deck(tmp_path, "shifted", True, True)
    assert base == other
    assert base["i(vda)"] != base["i(vdb)"]
    assert not math.isclose(base["i(vda)"], shifted["i(vda)"], rel_tol=1e-6)


def test_wrapped_delays_across_a_period():
    delays = {0: 300 * PS, 31: 8 * PS, -31: 280 * PS}
    result = phases.wrapped(delays, T)
    assert math.isclose(result[31] - result[0], 20.5 * PS, rel_tol=1e-9)
    assert math.isclose(result[-31] - result[0], -20 * PS, rel_tol=1e-9)
    with pytest.raises(MeasureError):
        phases.wrapped({1: 0.0}, T)


def test_ring_cycle_reads_the_four_pairs():
    waves = fake_waves(0.0)
    waves.input_rise[2] = waves.input_rise[2] + 1.5 * PS
    crossings, period = waves.ring_cycle(0.0, 2.5 * T)
    assert math.isclose(period, T)
    assert np.allclose(phases.spacing_errors(crossings, period), [0, 1.5 * PS, -1.5 * PS, 0], atol=1e-18)
    waves.input_rise[3] = np.array([])
    with pytest.raises(MeasureError):
        waves.ring_cycle(0.0, 2.5 * T)


def test_settled_window_takes_the_first_pair_that_agrees():
    ps = 1e-12
    moving = [[0, 2.0 * ps, -1.0 * ps, 0], [0, 1.0 * ps, -0.5 * ps, 0], [0, 0.9 * ps, -0.4 * ps, 0]]
    assert phases.settled_window(moving) == (2, pytest.approx(0.1 * ps))
    still = [[0, 1.0 * ps, 0, 0], [0, 1.2 * ps, 0, 0], [0, 3.0 * ps, 0, 0]]
    assert phases.settled_window(still) == (1, pytest.approx(0.2 * ps))
    # the change is taken on the phase that moves most, in either direction
    with pytest.raises(MeasureError):
        phases.settled_window([[0, 0, 0, 0.4 * ps], [0, 0, 0, 0]])
    with pytest.raises(MeasureError):
        phases.settled_window([[0, 0, 0, -0.4 * ps], [0, 0, 0, 0]])
    assert phases.settled_window([[0, 0, 0, -0.4 * ps], [0, 0, 0, 0], [0, 0, 0, 0.25 * ps]]) == \
        (2, pytest.approx(0.25 * ps))


def test_settled_window_refuses_garbled_offsets():
    for garbled in ([[0, 0, 0, 0]], [[0, 0, 0], [0, 0, 0]], [[0, 0, 0, float("nan")], [0, 0, 0, 0]], []):
        with pytest.raises(MeasureError):
            phases.settled_window(garbled)
