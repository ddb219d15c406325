import numpy as np
import pytest

from model import compare, loop, params


def step(p, cycles=300):
    """vctrl at every reference edge of a 1 ns step from the lock point, the start included."""
    band, vctrl = loop.lock_point(params.nominal(), 24)
    time, trace, _, _ = loop.response(p, 24, band, vctrl, vctrl, 1e-9, cycles)
    return np.concatenate(([0.0], time)), np.concatenate(([vctrl], trace))


def scaled_tuning(factor):
    """Every band's gain scaled about the lock point, so that the ring starts at the same frequency."""
    _, vctrl = loop.lock_point(params.nominal(), 24)
    source = params.nominal_dict()
    for curve in source["bands"].values():
        f = np.array(curve["f_hz"])
        centre = np.interp(vctrl, curve["vctrl_v"], f)
        curve["f_hz"] = list(centre + factor * (f - centre))
    return params.from_dict(source)


def synthetic(count=11):
    time = np.arange(count) * 10e-9
    trace = 0.6 + 1e-3 * (1 - np.exp(-np.arange(count) / 4))
    return time, trace


def test_known_answers():
    time, trace = synthetic()
    deviation = trace - trace[0]
    assert compare.response_error_pct(time, trace, time, trace) == pytest.approx(0.0, abs=1e-9)
    assert compare.response_error_pct(time, trace[0] + 1.25 * deviation, time, trace) == pytest.approx(25.0)
    assert compare.response_error_pct(time, trace[0] + 0.5 * deviation, time, trace) == pytest.approx(50.0)
    # a model that moves the wrong way reads twice the response
    assert compare.response_error_pct(time, trace[0] - deviation, time, trace) == pytest.approx(200.0)
    # the scale is the transistor run's own deviation
    assert compare.response_error_pct(time, trace, time, trace[0] + 0.5 * deviation) == pytest.approx(100.0)


def test_common_offset_does_not_count():
    time, trace = synthetic()
    model = trace[0] + 1.25 * (trace - trace[0])
    assert compare.response_error_pct(time, model + 0.05, time, trace + 0.05) == pytest.approx(25.0)


def test_model_against_itself_reads_zero():
    time, vctrl = step(params.nominal())
    assert compare.response_error_pct(time, vctrl, time, vctrl) == pytest.approx(0.0, abs=1e-9)


def test_halved_pump_current_reads_beyond_twenty_percent():
    time, vctrl = step(params.nominal())
    source = params.nominal_dict()
    source["pump"]["up_a"] = [50e-6] * 5
    source["pump"]["dn_a"] = [50e-6] * 5
    half_t, half_v = step(params.from_dict(source))
    assert compare.response_error_pct(half_t, half_v, time, vctrl) > 20
    assert compare.response_error_pct(time, vctrl, half_t, half_v) > 20


def test_doubled_kvco_reads_beyond_twenty_percent():
    time, vctrl = step(params.nominal())
    fast_t, fast_v = step(scaled_tuning(2.0))
    assert compare.response_error_pct(fast_t, fast_v, time, vctrl) > 20
    assert compare.response_error_pct(time, vctrl, fast_t, fast_v) > 20


def test_small_gain_change_reads_small():
    time, vctrl = step(params.nominal())
    near_t, near_v = step(scaled_tuning(1.05))
    assert compare.response_error_pct(near_t, near_v, time, vctrl) < 10


def test_garbled_traces_raise():
    time, vctrl = step(params.nominal(), 50)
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


def test_model_must_pair_with_the_run_and_share_its_start():
    time, trace = synthetic()
    # one sample too many, and samples half a period late
    longer_t, longer_v = synthetic(12)
    with pytest.raises(ValueError):
        compare.response_error_pct(longer_t, longer_v, time, trace)
    with pytest.raises(ValueError):
        compare.response_error_pct(time + 5e-9, trace, time, trace)
    with pytest.raises(ValueError):
        compare.response_error_pct(time, trace + 1e-4, time, trace)


def test_sample_at_reads_the_trace_and_refuses_outside():
    time = np.linspace(0.0, 1e-6, 101)
    value = 2.0 * time / 1e-6
    assert compare.sample_at(time, value, [0.25e-6, 0.5e-6]) == pytest.approx([0.5, 1.0])
    with pytest.raises(ValueError):
        compare.sample_at(time, value, [2e-6])
    with pytest.raises(ValueError):
        compare.sample_at(time, value, [])
