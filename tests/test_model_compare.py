import numpy as np
import pytest

from model import compare, loop, params


def step(p, cycles=300):
    band, vctrl = loop.lock_point(p, 24)
    return loop.response(p, 24, band, vctrl, vctrl, 1e-9, cycles)


def scaled_tuning(factor):
    source = params.nominal_dict()
    for curve in source["bands"].values():
        f = np.array(curve["f_hz"])
        centre = np.interp(0.6, curve["vctrl_v"], f)
        curve["f_hz"] = list(centre + factor * (f - centre))
    return params.from_dict(source)


def test_model_against_itself_reads_zero():
    time, vctrl, _, _ = step(params.nominal())
    assert compare.response_error_pct(time, vctrl, time, vctrl) == pytest.approx(0.0, abs=1e-9)


def test_halved_pump_current_reads_beyond_twenty_percent():
    time, vctrl, _, _ = step(params.nominal())
    source = params.nominal_dict()
    source["pump"]["up_a"] = [50e-6] * 5
    source["pump"]["dn_a"] = [50e-6] * 5
    half_t, half_v, _, _ = step(params.from_dict(source))
    assert compare.response_error_pct(half_t, half_v, time, vctrl) > 20
    assert compare.response_error_pct(time, vctrl, half_t, half_v) > 20


def test_doubled_kvco_reads_beyond_twenty_percent():
    time, vctrl, _, _ = step(params.nominal())
    fast_t, fast_v, _, _ = step(scaled_tuning(2.0))
    assert compare.response_error_pct(fast_t, fast_v, time, vctrl) > 20


def test_small_gain_change_reads_small():
    time, vctrl, _, _ = step(params.nominal())
    near_t, near_v, _, _ = step(scaled_tuning(1.05))
    assert compare.response_error_pct(near_t, near_v, time, vctrl) < 10


def test_offset_final_value_does_not_count():
    time, vctrl, _, _ = step(params.nominal())
    assert compare.response_error_pct(time, vctrl + 0.05, time, vctrl) == pytest.approx(0.0, abs=1e-6)


def test_garbled_traces_raise():
    time, vctrl, _, _ = step(params.nominal(), 50)
    with pytest.raises(ValueError):
        compare.response_error_pct(time, vctrl[:-1], time, vctrl)
    with pytest.raises(ValueError):
        compare.response_error_pct(time, vctrl, time[::-1], vctrl)
    bad = vctrl.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        compare.response_error_pct(time, vctrl, time, bad)
    with pytest.raises(ValueError):
        compare.response_error_pct(time, vctrl, time, np.full(time.size, 0.6))
    with pytest.raises(ValueError):
        compare.response_error_pct(time[:20], vctrl[:20], time, vctrl)


def test_sample_at_reads_the_trace_and_refuses_outside():
    time = np.linspace(0.0, 1e-6, 101)
    value = 2.0 * time / 1e-6
    assert compare.sample_at(time, value, [0.25e-6, 0.5e-6]) == pytest.approx([0.5, 1.0])
    with pytest.raises(ValueError):
        compare.sample_at(time, value, [2e-6])
    with pytest.raises(ValueError):
        compare.sample_at(time, value, [])
