import math

import numpy as np
import pytest

from model import loop, noise, params, spur


# integration

def test_flat_phase_noise_known_answer():
    f = np.logspace(3, 8, 11)
    sigma = noise.jitter_from_dbc(f, np.full(f.size, -110.0), 2.4e9, 1e4, 50e6)
    expected = math.sqrt(2 * 10 ** (-110 / 10) * (50e6 - 1e4)) / (2 * math.pi * 2.4e9)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_twenty_decibel_slope_known_answer():
    f = np.logspace(3, 8, 6)
    level = -90 - 20 * np.log10(f / 1e6)
    sigma = noise.jitter_from_dbc(f, level, 3.2e9, 1e4, 50e6)
    power = 2 * 10 ** (-9.0) * 1e12 * (1 / 1e4 - 1 / 50e6)
    assert sigma == pytest.approx(math.sqrt(power) / (2 * math.pi * 3.2e9), rel=1e-9)


def test_integration_rejects_a_short_or_garbled_table():
    f = np.logspace(3, 8, 6)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(6), 1e2, 1e7)
    with pytest.raises(ValueError):
        noise.integrate(f, np.array([1, 1, np.nan, 1, 1, 1.0]), 1e4, 1e7)
    with pytest.raises(ValueError):
        noise.integrate(f, np.array([1, 1, 0, 1, 1, 1.0]), 1e4, 1e7)
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones(6), 1e4, 1e7)


# shaping

def test_ring_noise_is_high_passed_and_reference_low_passed():
    p = params.nominal()
    band, vctrl = loop.lock_point(p, 24)
    f = np.array([1e4, 50e6])
    parts = noise.sources(p, 24, band, vctrl, f)
    free = 2 * 10 ** (np.interp(np.log(f), np.log(p.noise_f_hz), p.ring_dbc_per_hz[24]) / 10)
    assert parts["ring"][0] < 1e-3 * free[0]
    assert parts["ring"][1] == pytest.approx(free[1], rel=0.05)
    assert parts["reference"][0] == pytest.approx(24 ** 2 * 2e-15, rel=0.01)
    assert parts["reference"][1] < 1e-2 * parts["reference"][0]


def test_resistor_noise_follows_temperature():
    hot = params.nominal_dict()
    hot["temp_c"] = 105.0
    cold = params.nominal_dict()
    cold["temp_c"] = -40.0
    f = np.array([1e6])
    ratio = noise.sources(params.from_dict(hot), 24, 2, 0.55, f)["resistor"] \
        / noise.sources(params.from_dict(cold), 24, 2, 0.55, f)["resistor"]
    assert ratio[0] == pytest.approx(378.15 / 233.15, rel=1e-9)


def test_nominal_jitter_estimate():
    p = params.nominal()
    band, vctrl = loop.lock_point(p, 24)
    parts = noise.contributions_ps(p, 24, band, vctrl)
    assert noise.jitter_ps(p, 24, band, vctrl) == pytest.approx(math.sqrt(sum(v * v for v in parts.values())))
    assert 1.0 < noise.jitter_ps(p, 24, band, vctrl) < 3.0


# spur

def test_static_error_signs():
    source = params.nominal_dict()
    source["pump"]["leak_a"] = [100e-9] * 5
    assert spur.static_error_s(params.from_dict(source), 0.6) == pytest.approx(-10e-12)
    source["pump"]["leak_a"] = [-100e-9] * 5
    assert spur.static_error_s(params.from_dict(source), 0.6) == pytest.approx(10e-12)


def test_first_harmonic_of_a_short_pulse():
    assert spur.first_harmonic_a([(1e-4, 0.0, 10e-12)], 10e-9) == pytest.approx(2e-7, rel=1e-4)
    assert spur.first_harmonic_a([(1e-4, 0.0, 5e-9)], 10e-9) == pytest.approx(2 * 1e-4 / math.pi, rel=1e-9)


def test_spur_hand_case():
    # 100 nA of leakage is balanced by 10 ps of extra dn: I1 = 2 x 100 nA
    source = params.nominal_dict()
    source["pump"]["leak_a"] = [100e-9] * 5
    p = params.from_dict(source)
    band, vctrl = 2, 0.55
    s = 2j * math.pi * 1e8
    r, c1, c2 = 4.69e3, 47e-12, 1.56e-12
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    beta = p.kvco_hz_per_v(band, vctrl) * abs(z) * 2e-7 / 1e8
    assert spur.spur_dbc(p, 24, band, vctrl) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    assert -66 < spur.spur_dbc(p, 24, band, vctrl) < -60


def test_spur_grows_with_mismatch():
    source = params.nominal_dict()
    source["pump"]["up_a"] = [102e-6] * 5
    small = spur.spur_dbc(params.from_dict(source), 24, 2, 0.55)
    source["pump"]["up_a"] = [104e-6] * 5
    large = spur.spur_dbc(params.from_dict(source), 24, 2, 0.55)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.3)


def charged(net_c, error_s=0.0, harmonic=(0.0, 0.0), rates=(24, 28, 32)):
    source = params.nominal_dict()
    source["charge"] = {str(n): {"vctrl_v": 0.55, "net_c": net_c, "error_s": error_s,
                                 "harmonic_a": list(harmonic)} for n in rates}
    return params.from_dict(source)


def test_static_error_from_the_transistor_charge():
    # a surplus of 1.1 fC is cancelled by fb leading by 11 ps at 100 uA of dn
    assert spur.static_error_s(charged(1.1e-15), 0.55, 24) == pytest.approx(-11e-12)
    assert spur.static_error_s(charged(2.2e-15), 0.55, 24) == pytest.approx(-22e-12)
    assert spur.static_error_s(charged(-1.1e-15), 0.55, 24) == pytest.approx(11e-12)
    # the run's own pin error is where the move starts
    assert spur.static_error_s(charged(1.1e-15, error_s=3e-12), 0.55, 24) == pytest.approx(-8e-12)


def test_static_error_uses_up_for_a_shortfall_and_dn_for_a_surplus():
    source = params.nominal_dict()
    source["pump"]["up_a"] = [50e-6] * 5
    source["charge"] = {"24": {"vctrl_v": 0.55, "net_c": -1e-15, "error_s": 0.0, "harmonic_a": [0.0, 0.0]}}
    assert spur.static_error_s(params.from_dict(source), 0.55, 24) == pytest.approx(20e-12)
    source["charge"]["24"]["net_c"] = 1e-15
    assert spur.static_error_s(params.from_dict(source), 0.55, 24) == pytest.approx(-10e-12)


def test_spur_from_the_transistor_charge_hand_case():
    # 1 fC moved in 10 ps gives I1 = 2 Q / T, the same as 100 nA of leakage
    p = charged(1e-15)
    s = 2j * math.pi * 1e8
    r, c1, c2 = 4.69e3, 47e-12, 1.56e-12
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    beta = p.kvco_hz_per_v(2, 0.55) * abs(z) * 2e-7 / 1e8
    assert spur.spur_dbc(p, 24, 2, 0.55) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    assert spur.spur_dbc(charged(2e-15), 24, 2, 0.55) - spur.spur_dbc(p, 24, 2, 0.55) == pytest.approx(
        20 * math.log10(2), abs=0.01)


def test_spur_adds_the_run_current_to_the_cancelling_charge():
    # the run's own current at f_ref, in phase with the cancelling pulse or against it
    alone = spur.locked_harmonic_a(charged(1e-15), 24, 0.55)
    assert alone == pytest.approx(2e-7, rel=1e-3)
    against = spur.locked_harmonic_a(charged(1e-15, harmonic=(2e-7, 0.0)), 24, 0.55)
    along = spur.locked_harmonic_a(charged(1e-15, harmonic=(-2e-7, 0.0)), 24, 0.55)
    assert against == pytest.approx(0.0, abs=2e-9)
    assert along == pytest.approx(4e-7, rel=1e-3)
    assert spur.locked_harmonic_a(charged(0.0, harmonic=(3e-8, 4e-8)), 24, 0.55) == pytest.approx(5e-8)


def test_spur_refuses_a_rate_without_a_charge_run():
    p = charged(1e-15, rates=(24,))
    with pytest.raises(ValueError):
        spur.spur_dbc(p, 28, 3, 0.55)
    with pytest.raises(ValueError):
        spur.static_error_s(p, 0.55)


@pytest.mark.parametrize("change", [
    lambda c: c["24"].pop("net_c"),
    lambda c: c["24"].update(net_c="1e-15"),
    lambda c: c["24"].update(harmonic_a=[1e-7]),
    lambda c: c["24"].update(error_s=math.nan),
    lambda c: c.update({"25": dict(c["24"])}),
    lambda c: c.clear(),
])
def test_garbled_charge_section_raises(change):
    source = params.nominal_dict()
    source["charge"] = {"24": {"vctrl_v": 0.55, "net_c": 1e-15, "error_s": 0.0, "harmonic_a": [0.0, 0.0]}}
    change(source["charge"])
    with pytest.raises(ValueError):
        params.from_dict(source)


def test_spur_refuses_a_perfect_pump():
    with pytest.raises(ValueError):
        spur.spur_dbc(params.nominal(), 24, 2, 0.55)


def test_period_pulses_carry_the_run_charge_and_balance_at_the_static_error():
    p = charged(0.99e-15, error_s=-2.6e-12)
    at_run = sum(a * (t2 - t1) for a, t1, t2 in spur.period_pulses(p, 24, 0.55, -2.6e-12))
    assert at_run == pytest.approx(0.99e-15, rel=1e-9)
    static = spur.static_error_s(p, 0.55, 24)
    held = sum(a * (t2 - t1) for a, t1, t2 in spur.period_pulses(p, 24, 0.55, static))
    assert held == pytest.approx(0.0, abs=1e-21)
    swapped = charged(-0.99e-15, error_s=-2.6e-12)
    assert sum(a * (t2 - t1) for a, t1, t2 in spur.period_pulses(swapped, 24, 0.55, -2.6e-12)) == pytest.approx(
        -0.99e-15, rel=1e-9)


def ripple(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    v = v - np.polyval(np.polyfit(t, v, 1), t)
    return 2 * abs(np.trapezoid(v * np.exp(-2j * np.pi * 1e8 * t), t)) / (t[-1] - t[0])


def test_sequence_at_the_static_error_gives_the_spur_ripple():
    p = charged(0.99e-15, error_s=-2.6e-12, harmonic=(1.67e-7, -7.5e-8))
    static = spur.static_error_s(p, 0.55, 24)
    time, wave = spur.sequence_vctrl(p, 24, 0.55, 0.55, [static] * 21)
    expected = abs(loop.impedance(2j * math.pi * 1e8, p.r_ohm, p.c1_f, p.c2_f)) * spur.locked_harmonic_a(p, 24, 0.55)
    assert ripple(time, wave, 10e-9, 200e-9) == pytest.approx(expected, rel=0.02)


def test_sequence_kicks_follow_the_error_in_size_and_sign():
    p = params.nominal()
    # one period 10 ps late leaves 1 fC on C1 + C2 once the filter has settled
    _, late = spur.sequence_vctrl(p, 24, 0.55, 0.55, [10e-12] + [0.0] * 20)
    _, later = spur.sequence_vctrl(p, 24, 0.55, 0.55, [20e-12] + [0.0] * 20)
    _, early = spur.sequence_vctrl(p, 24, 0.55, 0.55, [-10e-12] + [0.0] * 20)
    assert late[-1] - 0.55 == pytest.approx(1e-15 / 48.56e-12, rel=1e-3)
    assert later[-1] - 0.55 == pytest.approx(2e-15 / 48.56e-12, rel=1e-3)
    assert early[-1] - 0.55 == pytest.approx(-1e-15 / 48.56e-12, rel=1e-3)
    _, held = spur.sequence_vctrl(p, 24, 0.55, 0.55, [0.0] * 11)
    assert held == pytest.approx(np.full(held.size, 0.55), abs=1e-9)
    once = ripple(*spur.sequence_vctrl(p, 24, 0.55, 0.55, [10e-12] * 11), 10e-9, 100e-9)
    twice = ripple(*spur.sequence_vctrl(p, 24, 0.55, 0.55, [20e-12] * 11), 10e-9, 100e-9)
    assert twice / once == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("errors", [[1e-12], [1e-12, math.nan], [1e-12, 5e-9], []])
def test_sequence_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        spur.sequence_vctrl(params.nominal(), 24, 0.55, 0.55, errors)
