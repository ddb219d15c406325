import numpy as np
import pytest

from wimquad.loop import in_lock_check, rate_ratio, ripple_at_reference, slope_at
from wimquad.measure import MeasureError
from wimquad.raw import RawError


def test_in_lock_check_passes_a_correcting_loop():
    errors = np.array([50, 35, 22, 14, 9, 6, 4, 3, 2, 1]) * 1e-12
    result = in_lock_check(errors, [24] * 9, 24, 0.680, 0.681)
    assert result == {"count_ok": 1, "sign_ok": 1, "held_ok": 1, "passed": 1}


def test_in_lock_check_catches_a_wrong_count():
    errors = np.linspace(50e-12, 1e-12, 10)
    result = in_lock_check(errors, [24, 24, 23, 24], 24, 0.680, 0.681)
    assert result["count_ok"] == 0
    assert result["passed"] == 0


def test_in_lock_check_catches_the_wrong_sign():
    errors = np.linspace(50e-12, 1e-12, 10)
    # a lagging fb that pulls the integrating plate down is a swapped pump
    assert in_lock_check(errors, [24] * 9, 24, 0.681, 0.680)["sign_ok"] == 0
    # an error that grows is no correction either
    growing = np.linspace(20e-12, 45e-12, 10)
    assert in_lock_check(growing, [24] * 9, 24, 0.680, 0.681)["sign_ok"] == 0


def test_in_lock_check_catches_a_late_error_of_either_sign():
    for sign in (+1, -1):
        errors = np.linspace(50e-12, 1e-12, 10)
        errors[-2] = sign * 60e-12
        assert in_lock_check(errors, [24] * 9, 24, 0.680, 0.681)["held_ok"] == 0


def test_in_lock_check_needs_cycles():
    with pytest.raises(MeasureError):
        in_lock_check([50e-12, 10e-12], [24], 24, 0.68, 0.69)


def test_slope_at_takes_the_nearest_pair():
    volts = np.array([0.4, 0.5, 0.6])
    freqs = np.array([2.0e9, 2.2e9, 2.5e9])
    assert slope_at(volts, freqs, 0.45) == pytest.approx(2e9)
    assert slope_at(volts, freqs, 0.58) == pytest.approx(3e9)
    # outside the curve the end pair serves
    assert slope_at(volts, freqs, 0.7) == pytest.approx(3e9)


def test_rate_ratio_reads_the_row_and_refuses_other_rates():
    assert rate_ratio("3.2") == 32
    assert rate_ratio("2.8") == 28
    assert rate_ratio("2.4") == 24
    for text in ("3.0", "2.45", "fast", ""):
        with pytest.raises(MeasureError):
            rate_ratio(text)


def test_ripple_at_reference_reads_the_amplitude_not_the_drift():
    time = np.arange(0.0, 100e-9, 5e-12)
    ripple = 0.6 + 2e-3 * np.cos(2 * np.pi * 100e6 * time + 0.3) + 1e4 * time
    assert ripple_at_reference(time, ripple, 10e-9, 90e-9) == pytest.approx(2e-3, rel=0.01)
    # a component at twice the reference frequency is not read as ripple
    double = 0.6 + 2e-3 * np.cos(2 * np.pi * 200e6 * time)
    assert ripple_at_reference(time, double, 10e-9, 90e-9) < 2e-5
    with pytest.raises(MeasureError):
        ripple_at_reference(time, ripple, 10e-9, 15e-9)


def test_reference_source_edges_and_levels():
    from wimquad.loop import reference_source
    text = reference_source([5e-9, 8e-9, 18e-9], 1.2)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    # each rising edge starts low at its time and is high 50 ps later
    for rise in (5e-9, 8e-9, 18e-9):
        index = times.index(pytest.approx(rise))
        assert levels[index] == 0.0 and levels[index + 1] == 1.2
        assert times[index + 1] - rise == pytest.approx(50e-12)
    # the short first period keeps half of it high
    assert times[times.index(pytest.approx(5e-9)) + 2] == pytest.approx(6.5e-9)


def test_reference_source_without_edges_is_low():
    from wimquad.loop import reference_source
    assert reference_source([], 1.2).endswith("dc 0")


def test_reference_source_rejects_edges_out_of_order():
    from wimquad.loop import reference_source
    with pytest.raises(MeasureError):
        reference_source([8e-9, 5e-9], 1.2)
    with pytest.raises(MeasureError):
        reference_source([5e-9, 5.05e-9], 1.2)


def test_plate_comparison_reads_a_halved_pump_beyond_twenty_percent():
    from model import compare, params
    from wimquad.loop import model_prediction

    nominal = params.nominal_dict()
    halved = params.nominal_dict()
    for key in ("up_a", "dn_a"):
        halved["pump"][key] = [value / 2 for value in halved["pump"][key]]
    time, plate = model_prediction(params.from_dict(nominal), 24, 2, 0.55, 1e-9, 80)
    same_time, same_plate = model_prediction(params.from_dict(nominal), 24, 2, 0.55, 1e-9, 80)
    half_time, half_plate = model_prediction(params.from_dict(halved), 24, 2, 0.55, 1e-9, 80)
    assert compare.response_error_pct(same_time, same_plate, time, plate) == pytest.approx(0, abs=1e-9)
    assert compare.response_error_pct(half_time, half_plate, time, plate) > 30
    assert compare.response_error_pct(time, plate, half_time, half_plate) > 30


def fb_square(tmp_path, rises, stop=16e-9, step=5e-12, vcore=1.2):
    from tests.test_raw import raw_bytes

    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + 2e-9)] = vcore
    folder = tmp_path / "forced"
    folder.mkdir()
    (folder / "loop.raw").write_bytes(raw_bytes(["time", "v(xpll.fb)"], np.column_stack([time, level])))
    return folder


def test_fb_timing_scales_the_second_edge_to_the_rate(tmp_path):
    from types import SimpleNamespace
    from wimquad.loop import IN_LOCK_ERROR, fb_timing

    folder = fb_square(tmp_path, [4e-9, 14e-9])
    setting = SimpleNamespace(vcore=1.2)
    start, second = fb_timing(folder, setting, 2.38e9, 2.4e9)
    assert start == pytest.approx(4e-9 - IN_LOCK_ERROR, abs=3e-12)
    # a ring 0.83% slow in the forced run gives a second edge 83 ps early at the rate
    assert second == pytest.approx(4e-9 + 10e-9 * 2.38 / 2.4, abs=3e-12)
    _, faster = fb_timing(folder, setting, 2.42e9, 2.4e9)
    assert faster - second == pytest.approx(10e-9 * 0.04 / 2.4, abs=3e-12)


def test_fb_timing_needs_two_feedback_edges(tmp_path):
    from types import SimpleNamespace
    from wimquad.loop import fb_timing

    folder = fb_square(tmp_path, [4e-9])
    with pytest.raises(MeasureError):
        fb_timing(folder, SimpleNamespace(vcore=1.2), 2.4e9, 2.4e9)
    (folder / "loop.raw").write_bytes(b"")
    with pytest.raises(RawError):
        fb_timing(folder, SimpleNamespace(vcore=1.2), 2.4e9, 2.4e9)
