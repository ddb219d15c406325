import math

import numpy as np
import pytest

from wimquad import loop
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


def in_lock_geometry(p, first_error=80e-12):
    """The model's plate and phase error over the ten reference cycles of the in-lock run."""
    from model import loop as model_loop
    from model import params
    from wimquad.loop import IN_LOCK_CYCLES, model_prediction

    band, vctrl = model_loop.lock_point(params.nominal(), 24)
    return model_prediction(p, 24, band, vctrl, vctrl - 0.6e-3, first_error, IN_LOCK_CYCLES + 1)


def scaled(pump=1.0, gain=1.0):
    from model import loop as model_loop
    from model import params

    _, vctrl = model_loop.lock_point(params.nominal(), 24)
    source = params.nominal_dict()
    for key in ("up_a", "dn_a"):
        source["pump"][key] = [value * pump for value in source["pump"][key]]
    for curve in source["bands"].values():
        f = np.array(curve["f_hz"])
        centre = np.interp(vctrl, curve["vctrl_v"], f)
        curve["f_hz"] = list(centre + gain * (f - centre))
    return params.from_dict(source)


def test_model_prediction_starts_from_the_given_state():
    time, plate, errors = in_lock_geometry(scaled())
    assert time.size == plate.size == errors.size == 11
    assert time[1] == pytest.approx(10e-9)
    assert errors[0] == pytest.approx(80e-12)
    # a lagging fb pulls the plate up and the error shrinks
    assert plate[-1] > plate[0] + 0.1e-3
    assert 0 < errors[-1] < 0.5 * errors[0]
    leading_time, leading_plate, leading = in_lock_geometry(scaled(), -80e-12)
    assert leading[0] == pytest.approx(-80e-12)
    assert leading_plate[-1] < leading_plate[0] - 0.1e-3
    assert -0.5 * 80e-12 < leading[-1] < 0


@pytest.mark.parametrize("first_error", [50e-12, 80e-12, 100e-12])
def test_plate_comparison_of_the_in_lock_cycles(first_error):
    from model import compare

    time, plate, _ = in_lock_geometry(scaled(), first_error)
    assert compare.response_error_pct(time, plate, time, plate) == pytest.approx(0, abs=1e-9)
    for wrong in (scaled(pump=0.5), scaled(gain=2.0)):
        wrong_time, wrong_plate, _ = in_lock_geometry(wrong, first_error)
        assert compare.response_error_pct(wrong_time, wrong_plate, time, plate) > 20
        assert compare.response_error_pct(time, plate, wrong_time, wrong_plate) > 20


def test_plate_comparison_reads_a_small_drift_small():
    from model import compare

    time, plate, _ = in_lock_geometry(scaled())
    drifting = plate + np.linspace(0, 0.04e-3, plate.size)
    assert compare.response_error_pct(time, plate, time, drifting) < 5


def test_agreement_reads_the_run_at_its_reference_edges():
    from model import loop as model_loop
    from model import params
    from wimquad.loop import agreement

    time, plate, errors = in_lock_geometry(scaled())
    band, vctrl = model_loop.lock_point(params.nominal(), 24)
    edges = 2e-9 + time
    # the deck read 0.1 ns before each edge, with the plate 0.6 mV below vctrl at the first
    data = {"time": edges - 0.1e-9, "v(vctrl)": np.full(edges.size, vctrl), "v(zero)": plate}
    figures = agreement(scaled(), 24, band, data, edges, errors, "v(vctrl)", "v(zero)", "in_lock_")
    assert figures["in_lock_model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["in_lock_error_ps_3"] == pytest.approx(errors[3] * 1e12)
    assert figures["in_lock_model_error_ps_3"] == pytest.approx(errors[3] * 1e12)
    assert len([name for name in figures if name.startswith("in_lock_model_error_ps_")]) == 11
    assert figures["in_lock_model_phase_error_pct"] == pytest.approx(0, abs=1e-6)

    _, half_plate, half_errors = in_lock_geometry(scaled(pump=0.5))
    data["v(zero)"] = half_plate
    assert agreement(scaled(), 24, band, data, edges, errors, "v(vctrl)", "v(zero)")["model_error_pct"] > 20
    assert agreement(scaled(), 24, band, data, edges, half_errors, "v(vctrl)", "v(zero)")["model_phase_error_pct"] > 20
    with pytest.raises(MeasureError):
        agreement(scaled(), 24, band, data, edges, np.full(edges.size, np.nan), "v(vctrl)", "v(zero)")


def test_agreement_gives_no_phase_figure_for_a_slipped_run():
    from model import loop as model_loop
    from model import params
    from wimquad.loop import agreement

    time, plate, errors = in_lock_geometry(scaled())
    band, vctrl = model_loop.lock_point(params.nominal(), 24)
    edges = 2e-9 + time
    data = {"time": edges - 0.1e-9, "v(vctrl)": np.full(edges.size, vctrl), "v(zero)": plate}
    slipped = errors.copy()
    slipped[6] = np.nan
    figures = agreement(scaled(), 24, band, data, edges, slipped, "v(vctrl)", "v(zero)")
    assert math.isnan(figures["model_phase_error_pct"])
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-6)


def test_worst_pct_takes_the_larger_run_in_either_order():
    from wimquad.loop import worst_pct

    assert worst_pct(1.9, 4.0) == 4.0
    assert worst_pct(4.0, 1.9) == 4.0
    assert math.isnan(worst_pct(math.nan, 4.0))
    assert math.isnan(worst_pct(4.0, math.nan))
    assert math.isnan(worst_pct())


def test_phase_comparison_reads_the_static_offset_of_the_charge_run():
    from model import compare

    time, _, errors = in_lock_geometry(scaled())
    # the deck's charge run leaves fb 11 ps early in lock (1.1 fC at 100 uA)
    _, _, offset = in_lock_geometry(charged(1.1e-15))
    assert offset[-1] < errors[-1] - 3e-12
    assert compare.response_error_pct(time, errors, time, offset) > 5
    assert compare.response_error_pct(time, offset, time, offset) == pytest.approx(0, abs=1e-9)


def charged(net_c, error_s=0.0):
    from model import params
    source = params.nominal_dict()
    source["charge"] = {"24": {"vctrl_v": 0.55, "net_c": net_c, "error_s": error_s, "harmonic_a": [0.0, 0.0]}}
    return params.from_dict(source)


def settling_point():
    from model import loop as model_loop
    from model import params
    return model_loop.lock_point(params.nominal(), 24)


def test_run_cycles_follow_the_model_settling():
    from wimquad.loop import HELD, run_cycles

    band, vctrl = settling_point()
    # 61 cycles to stay within 25 ps of ref at the design's values, then the held ones
    nominal = run_cycles(scaled(), 24, band, vctrl)
    assert nominal == 61 + HELD
    slower = run_cycles(scaled(pump=0.5), 24, band, vctrl)
    faster = run_cycles(scaled(pump=2.0), 24, band, vctrl)
    assert slower - HELD > 1.25 * (nominal - HELD)
    assert faster - HELD < 0.8 * (nominal - HELD)
    assert run_cycles(scaled(gain=0.5), 24, band, vctrl) > nominal


def test_run_cycles_fail_beyond_the_limit():
    from wimquad.loop import run_cycles

    band, vctrl = settling_point()
    assert run_cycles(scaled(), 24, band, vctrl, limit=81) == 81
    with pytest.raises(MeasureError, match="at most 80 cycles"):
        run_cycles(scaled(), 24, band, vctrl, limit=80)
    # a static error beyond the settling error never settles
    with pytest.raises(MeasureError, match="static error is -30.0 ps"):
        run_cycles(charged(3.0e-15), 24, band, vctrl)
    with pytest.raises(MeasureError, match="band 9"):
        run_cycles(scaled(), 24, 9, vctrl)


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


def test_model_table_follows_the_model_curve_between_the_fitted_points():
    from model import params
    from wimquad.loop import model_table

    p = params.nominal()
    band = 2
    volts = p.bands[band].x
    grid, freqs = model_table(p, band, volts)
    assert grid[0] == pytest.approx(volts[0]) and grid[-1] == pytest.approx(volts[-1])
    assert np.all(np.diff(freqs) > 0)
    middle = 0.5 * (volts[1] + volts[2])
    assert np.interp(middle, grid, freqs) == pytest.approx(p.ring_hz(band, middle), rel=2e-5)
    assert freqs[0] == pytest.approx(p.ring_hz(band, volts[0]), rel=1e-12)
    with pytest.raises(KeyError):
        model_table(p, 9, volts)


def test_model_ripple_figures_from_the_deck_errors():
    from model import params
    p = params.nominal()
    time = np.linspace(0.0, 120e-9, 12001)
    data = {"time": time, "v(vctrl)": np.full(time.size, 0.55), "v(plate)": np.full(time.size, 0.55)}
    edges = 10e-9 + np.arange(11) * 10e-9
    figures = loop.model_ripple_figures(p, 24, 2, 0.55, data, edges, [10e-12] * 11, "v(plate)")
    doubled = loop.model_ripple_figures(p, 24, 2, 0.55, data, edges, [20e-12] * 11, "v(plate)")
    assert set(figures) == {"model_vctrl_ripple_mv", "model_ripple_spur_dbc"}
    assert doubled["model_ripple_spur_dbc"] - figures["model_ripple_spur_dbc"] == pytest.approx(6.0, abs=0.5)
    assert loop.model_ripple_figures(p, 24, 2, 0.55, data, edges, [10e-12, math.nan] * 5 + [0.0], "v(plate)") == {}
