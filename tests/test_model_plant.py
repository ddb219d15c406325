import time

import numpy as np
import pytest

from model import params, spur
from model.plant import Plant

N = 24
BAND = 2


@pytest.fixture
def nominal():
    return params.nominal()


def settle(plant, cycles, band=BAND, n=N):
    for _ in range(cycles):
        plant.ref_cycle(False, band, n)
    return plant


def lock_point(p, band=BAND, n=N):
    return p.bands[band].inverse(n * p.ref_hz)


# lock and sign

def test_phase_step_settles_at_the_tuning_point(nominal):
    vctrl = lock_point(nominal)
    plant = settle(Plant(nominal, vctrl=vctrl, c1=vctrl, phase_s=1e-9, ring_noise=False), 600)
    assert abs(plant.phase_error_s) < 1e-12
    assert plant.vctrl == pytest.approx(vctrl, abs=1e-4)
    assert plant.ring_hz == pytest.approx(2.4e9, rel=1e-5)


def test_lagging_fb_pumps_up_and_leading_fb_pumps_down(nominal):
    vctrl = lock_point(nominal)
    lagging = Plant(nominal, vctrl=vctrl, c1=vctrl, phase_s=1e-9, ring_noise=False)
    leading = Plant(nominal, vctrl=vctrl, c1=vctrl, phase_s=-1e-9, ring_noise=False)
    for _ in range(2):
        lagging.ref_cycle(False, BAND, N)
        leading.ref_cycle(False, BAND, N)
    assert lagging.c1 > vctrl + 1e-3
    assert leading.c1 < vctrl - 1e-3


def test_first_fb_edge_sits_at_the_starting_phase(nominal):
    vctrl = lock_point(nominal)
    plant = Plant(nominal, vctrl=vctrl, c1=vctrl, phase_s=3e-9, ring_noise=False)
    edges = plant.ref_cycle(True, BAND, N)
    assert edges == pytest.approx([3e-9], abs=2e-12)


def test_static_error_from_pump_mismatch(nominal):
    # charge balance: up (te + reset) = dn reset, so te = reset (dn - up) / up
    source = params.nominal_dict()
    source["pump"]["up_a"] = [102e-6] * 5
    p = params.from_dict(source)
    vctrl = lock_point(p)
    plant = settle(Plant(p, vctrl=vctrl, c1=vctrl, ring_noise=False), 800)
    assert plant.phase_error_s == pytest.approx(200e-12 * (100 - 102) / 102, abs=0.1e-12)


def test_static_error_from_leakage(nominal):
    source = params.nominal_dict()
    source["pump"]["leak_a"] = [100e-9] * 5
    p = params.from_dict(source)
    vctrl = lock_point(p)
    plant = settle(Plant(p, vctrl=vctrl, c1=vctrl, ring_noise=False), 800)
    assert plant.phase_error_s == pytest.approx(-100e-9 * 10e-9 / 100e-6, abs=0.2e-12)


def charged(net_c, error_s, rates=(24, 28, 32)):
    source = params.nominal_dict()
    source["charge"] = {str(n): {"vctrl_v": 0.55, "net_c": net_c, "error_s": error_s,
                                 "harmonic_a": [0.0, 0.0]} for n in rates}
    return params.from_dict(source)


@pytest.mark.parametrize("net_c, error_s, static", [
    (1.1e-15, 0.0, -11e-12),
    (-1.1e-15, 0.0, 11e-12),
    (1.8e-15, -3e-12, -21e-12),
    (-0.5e-15, 8e-12, 13e-12),
])
def test_static_error_from_the_transistor_charge(net_c, error_s, static):
    # a surplus at the run's own error is cancelled by an earlier fb, a shortfall by a later one
    p = charged(net_c, error_s)
    vctrl = lock_point(p)
    plant = settle(Plant(p, vctrl=vctrl, c1=vctrl, ring_noise=False), 800)
    assert plant.phase_error_s == pytest.approx(static, abs=0.1e-12)
    assert plant.phase_error_s == pytest.approx(spur.static_error_s(p, vctrl, N), abs=0.1e-12)


def test_charge_run_replaces_the_leakage():
    source = params.nominal_dict()
    source["pump"]["leak_a"] = [100e-9] * 5
    source["charge"] = {"24": {"vctrl_v": 0.55, "net_c": 0.0, "error_s": 0.0, "harmonic_a": [0.0, 0.0]}}
    p = params.from_dict(source)
    vctrl = lock_point(p)
    plant = settle(Plant(p, vctrl=vctrl, c1=vctrl, ring_noise=False), 800)
    assert plant.phase_error_s == pytest.approx(0.0, abs=0.1e-12)


def test_charge_run_of_another_rate_is_refused():
    p = charged(1.1e-15, 0.0, rates=(28,))
    plant = Plant(p, vctrl=0.55, c1=0.55, ring_noise=False)
    with pytest.raises(ValueError, match="N = 24"):
        plant.ref_cycle(False, BAND, N)


# frequency and hold

def test_fb_count_under_hold_follows_the_tuning_curve(nominal):
    plant = Plant(nominal, vctrl=0.6, c1=0.6, ring_noise=False)
    count = sum(len(plant.ref_cycle(True, 7, 24)) for _ in range(200))
    assert count == pytest.approx(nominal.ring_hz(7, 0.6) / 24 * 2e-6, abs=1)


def test_hold_follows_the_settling_table_from_either_side(nominal):
    cold = Plant(nominal, ring_noise=False)
    high = Plant(nominal, vctrl=1.2, c1=1.2, ring_noise=False)
    for _ in range(26):
        cold.ref_cycle(True, 4, N)
        high.ref_cycle(True, 4, N)
    expected = 0.6 * (1 - np.exp(-260e-9 / 260e-9))
    assert cold.vctrl == pytest.approx(expected, rel=0.01)
    assert high.vctrl == pytest.approx(1.2 - expected, rel=0.01)
    for _ in range(400):
        cold.ref_cycle(True, 4, N)
    assert cold.vctrl == pytest.approx(0.6, abs=5e-3)
    assert cold.c1 == pytest.approx(0.6, abs=5e-3)


# cold start and bulk stepping

def test_cold_start_locks_after_hold(nominal):
    plant = Plant(nominal, seed=3)
    for _ in range(300):
        plant.ref_cycle(True, 4, N)
    settle(plant, 1500)
    assert abs(plant.phase_error_s) < 20e-12
    assert plant.run_locked(1000)


def test_run_locked_skips_a_settled_loop(nominal):
    vctrl = lock_point(nominal)
    plant = settle(Plant(nominal, vctrl=vctrl, c1=vctrl, ring_noise=False), 600)
    start = time.process_time()
    assert plant.run_locked(1_600_000)
    assert time.process_time() - start < 5
    assert plant.time_s == pytest.approx((600 + 1_600_000) * 10e-9)


def test_run_locked_reports_a_band_that_cannot_reach(nominal):
    vctrl = lock_point(nominal)
    plant = Plant(nominal, vctrl=vctrl, c1=vctrl, ring_noise=False)
    assert not plant.run_locked(300, band=0)


def test_plant_speed(nominal):
    plant = Plant(nominal, seed=2)
    start = time.process_time()
    for _ in range(2000):
        plant.ref_cycle(False, BAND, N)
    assert 2000 / (time.process_time() - start) > 3000


def test_plant_rejects_unknown_band_and_ratio(nominal):
    source = params.nominal_dict()
    del source["bands"]["5"]
    plant = Plant(params.from_dict(source))
    with pytest.raises(ValueError):
        plant.ref_cycle(False, 5, N)
    with pytest.raises(ValueError):
        plant.ref_cycle(False, BAND, 25)


def brute_force(p, band, n, vctrl, phase_s, cycles, dt=1e-12):
    """Fixed-step reference: Euler filter, ring frequency read at every step."""
    curve = p.bands[band]
    period = p.period_s
    v2 = v1 = vctrl
    theta = (-curve(vctrl) * (phase_s - p.divider_delay_s)) % n
    up = dn = False
    reset_end = None
    pending = [phase_s] if phase_s - p.divider_delay_s < 0 else []
    samples = []
    steps = int(round(period / dt))
    for cycle in range(cycles):
        for k in range(steps):
            t = cycle * period + k * dt
            if reset_end is not None and t >= reset_end - dt / 2:
                up = dn = False
                reset_end = None
            if k == 0 and reset_end is None:
                up = True
            while pending and pending[0] <= t + dt / 2:
                pending.pop(0)
                if reset_end is None:
                    dn = True
            if up and dn and reset_end is None:
                reset_end = t + p.reset_s
            current = (p.up(v2) if up else 0.0) - (p.dn(v2) if dn else 0.0)
            branch = (v2 - v1) / p.r_ohm
            theta += curve(v2) * dt
            v2 += (current - branch) / p.c2_f * dt
            v1 += branch / p.c1_f * dt
            if theta >= n:
                theta -= n
                pending.append(t + dt + p.divider_delay_s)
        samples.append(v2)
    return np.array(samples)


def test_plant_matches_a_fixed_step_reference(nominal):
    vctrl = lock_point(nominal)
    plant = Plant(nominal, vctrl=vctrl, c1=vctrl, phase_s=1e-9, ring_noise=False)
    model = []
    for _ in range(40):
        plant.ref_cycle(False, BAND, N)
        model.append(plant.vctrl)
    reference = brute_force(nominal, BAND, N, vctrl, 1e-9, 40)
    deviation = reference - vctrl
    assert np.max(np.abs(np.array(model) - reference)) < 0.01 * np.max(np.abs(deviation))
