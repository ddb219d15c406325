import numpy as np
import pytest

from model.blocks import Filter, Hold, detector, pump

R, C1, C2 = 4.69e3, 47e-12, 1.56e-12


def euler(v2, v1, current, h, steps=200000):
    dt = h / steps
    area = 0.0
    for _ in range(steps):
        branch = (v2 - v1) / R
        area += v2 * dt
        v2 += (current - branch) / C2 * dt
        v1 += branch / C1 * dt
    return v2, v1, area


def test_filter_step_matches_a_fine_integration():
    exact = Filter(R, C1, C2).step(0.6, 0.55, 100e-6, 3e-9)
    assert exact == pytest.approx(euler(0.6, 0.55, 100e-6, 3e-9), rel=1e-4)


def test_filter_keeps_charge_and_settles_to_the_resistor_drop():
    filt = Filter(R, C1, C2)
    v2, v1, _ = filt.step(0.5, 0.5, 10e-6, 1e-6)
    assert C1 * v1 + C2 * v2 == pytest.approx((C1 + C2) * 0.5 + 10e-6 * 1e-6, rel=1e-12)
    assert v2 - v1 == pytest.approx(10e-6 * R * C1 / (C1 + C2), rel=1e-9)


def test_detector_orders_and_resets():
    state = [False, False, None]
    detector(state, "fb", 1e-9, 200e-12)
    assert state == [False, True, None]
    detector(state, "ref", 2e-9, 200e-12)
    assert state[:2] == [True, True] and state[2] == pytest.approx(2.2e-9)
    detector(state, "ref", 2.1e-9, 200e-12)
    assert state[2] == pytest.approx(2.2e-9)


def test_pump_signs_and_hold():
    assert pump(True, False, 100e-6, 98e-6, 1e-9) == pytest.approx(100.001e-6)
    assert pump(False, True, 100e-6, 98e-6, 1e-9) == pytest.approx(-97.999e-6)
    assert pump(True, True, 100e-6, 98e-6, 0.0) == pytest.approx(2e-6)
    assert pump(True, False, 100e-6, 98e-6, 1e-9, enabled=False) == 0.0


def test_hold_enters_the_table_at_the_present_distance():
    t = np.linspace(0, 2e-6, 201)
    hold = Hold(t, 0.6 * (1 - np.exp(-t / 250e-9)))
    start = 0.6 * (1 - np.exp(-1))
    assert hold.advance(start, 250e-9) == pytest.approx(0.6 * (1 - np.exp(-2)), rel=1e-3)
    assert hold.advance(1.2 - start, 250e-9) == pytest.approx(1.2 - 0.6 * (1 - np.exp(-2)), rel=1e-3)
    assert hold.advance(hold.final, 10e-9) == hold.final
