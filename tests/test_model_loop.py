import math

import numpy as np
import pytest

from model import loop, params

PERIOD = 10e-9
C1 = 47e-12


def least_margin(ratio, zero_hz, crossovers=(2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6)):
    """Least margin over the crossover range for a filter of C1/C2 = ratio,
    the loop gain set for each crossover in turn."""
    r = 1 / (2 * math.pi * zero_hz * C1)
    c2 = C1 / ratio
    margins = []
    for target in crossovers:
        gain = 1 / abs(loop.open_loop(target, 1.0, 1.0, 1, r, C1, c2, PERIOD))
        pm, crossover = loop.margin(gain, 1.0, 1, r, C1, c2, PERIOD)
        assert crossover == pytest.approx(target, rel=1e-6)
        margins.append(pm)
    return min(margins)


def best_least_margin(ratio):
    low, high = math.log(1e5), math.log(3e6)
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - golden * (high - low)
        b = low + golden * (high - low)
        if least_margin(ratio, math.exp(a)) < least_margin(ratio, math.exp(b)):
            low = a
        else:
            high = b
    return least_margin(ratio, math.exp(0.5 * (low + high)))


# margin

@pytest.mark.parametrize("ratio, expected", [(16, 54.3), (30, 61.4)])
def test_best_least_margin_over_the_crossover_range(ratio, expected):
    assert best_least_margin(ratio) == pytest.approx(expected, abs=0.3)


def test_half_period_delay_is_counted():
    r = 1 / (2 * math.pi * 0.72e6 * C1)
    gain = 1 / abs(loop.open_loop(3e6, 1.0, 1.0, 1, r, C1, C1 / 30, PERIOD))
    with_delay, _ = loop.margin(gain, 1.0, 1, r, C1, C1 / 30, PERIOD)
    without, _ = loop.margin(gain, 1.0, 1, r, C1, C1 / 30, 1e-15)
    assert without - with_delay == pytest.approx(180 * 3e6 * PERIOD, abs=0.01)


def test_margin_at_nominal_parameters():
    p = params.nominal()
    band, vctrl = loop.lock_point(p, 24)
    pm, crossover = loop.phase_margin(p, 24, band, vctrl)
    assert band == 2
    assert 60 < pm < 64
    assert 1.5e6 < crossover < 3e6


def test_margin_rejects_a_dead_loop():
    with pytest.raises(ValueError):
        loop.margin(0.0, 1e9, 24, 4.69e3, C1, 1.56e-12, PERIOD)
    with pytest.raises(ValueError):
        loop.margin(math.nan, 1e9, 24, 4.69e3, C1, 1.56e-12, PERIOD)


# worst of

def test_least_picks_the_worst_in_either_order():
    cases = [{"pm_deg": 61.0, "n": 24}, {"pm_deg": 57.5, "n": 32}]
    assert loop.least(cases)["n"] == 32
    assert loop.least(cases[::-1])["n"] == 32
    with pytest.raises(ValueError):
        loop.least([])


def test_worst_margin_finds_the_low_gain_band():
    # band 5 carries 32 x ref; halving its slope must make it the worst
    source = params.nominal_dict()
    curve = source["bands"]["5"]
    middle = np.interp(0.6, curve["vctrl_v"], curve["f_hz"])
    curve["f_hz"] = list(middle + 0.5 * (np.array(curve["f_hz"]) - middle))
    p = params.from_dict(source)
    worst = loop.worst_phase_margin(p)
    assert worst["band"] == 5
    assert worst["pm_deg"] < loop.least(loop.rate_cases(p, 24))["pm_deg"]


def test_worst_margin_fails_when_a_rate_is_out_of_reach():
    source = params.nominal_dict()
    for band in ("4", "5", "6", "7"):
        del source["bands"][band]
    with pytest.raises(ValueError):
        loop.worst_phase_margin(params.from_dict(source))


# step response

def test_response_settles_a_phase_step():
    p = params.nominal()
    band, vctrl = loop.lock_point(p, 24)
    time, v, c1, error = loop.response(p, 24, band, vctrl, vctrl, 1e-9, 400)
    assert time[0] == pytest.approx(10e-9) and time[-1] == pytest.approx(4e-6)
    assert error[0] > 0.5e-9 and abs(error[-1]) < 1e-12
    assert v.max() > vctrl + 0.01
    assert v[-1] == pytest.approx(vctrl, abs=1e-4)


def test_settling_time_grows_when_the_gain_drops():
    p = params.nominal()
    band, vctrl = loop.lock_point(p, 24)
    nominal = loop.settling_time_s(p, 24, band, vctrl, vctrl, 1e-9)
    assert 0.4e-6 < nominal < 1.2e-6
    source = params.nominal_dict()
    source["pump"]["up_a"] = [25e-6] * 5
    source["pump"]["dn_a"] = [25e-6] * 5
    assert loop.settling_time_s(params.from_dict(source), 24, band, vctrl, vctrl, 1e-9) > 1.5 * nominal
    with pytest.raises(ValueError):
        loop.settling_time_s(p, 24, band, vctrl, vctrl, 1e-9, cycles=40)
