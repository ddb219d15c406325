"""Open-loop margin and the sampled step response."""
import cmath
import math

import numpy as np

from model.plant import Plant

RATES = (24, 28, 32)


def impedance(s, r_ohm, c1_f, c2_f):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    total = c1_f + c2_f
    return (1 + s * r_ohm * c1_f) / (s * total * (1 + s * r_ohm * c1_f * c2_f / total))


def open_loop(frequency_hz, icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, period_s):
    """L(s) = Icp Z(s) Kvco / (N s) exp(-s T/2); Kvco in Hz/V at the ring, and
    the detector's half-period delay stands for the sampling."""
    s = 2j * math.pi * frequency_hz
    return icp_a * impedance(s, r_ohm, c1_f, c2_f) * kvco_hz_per_v / (n * s) * cmath.exp(-s * period_s / 2)


def margin(icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, period_s):
    """(pm_deg, crossover_hz), the crossover found by bisection of |L| = 1."""
    args = (icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, period_s)
    if not all(math.isfinite(a) and a > 0 for a in args):
        raise ValueError("loop gain terms must be positive and finite")
    low, high = math.log(1e2), math.log(1e10)
    if abs(open_loop(math.exp(low), *args)) < 1 or abs(open_loop(math.exp(high), *args)) > 1:
        raise ValueError("no crossover between 100 Hz and 10 GHz")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if abs(open_loop(math.exp(middle), *args)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.exp(0.5 * (low + high))
    omega = 2 * math.pi * crossover
    tau = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    phase = math.atan(omega * r_ohm * c1_f) - math.atan(omega * tau) - omega * period_s / 2
    return math.degrees(phase), crossover


def phase_margin(p, n, band, vctrl):
    return margin(p.icp_a(vctrl), p.kvco_hz_per_v(band, vctrl), n, p.r_ohm, p.c1_f, p.c2_f, p.period_s)


def reachable(p, n):
    """Bands whose tuning reaches n times ref inside the usable vctrl, each with
    its lock point."""
    low, high = p.usable_vctrl
    target = n * p.ref_hz
    found = {}
    for band, curve in sorted(p.bands.items()):
        if curve(low) <= target <= curve(high):
            found[band] = curve.inverse(target)
    return found


def lock_point(p, n):
    """The band a search ends in (lock point nearest vmid) and its vctrl."""
    found = reachable(p, n)
    if not found:
        raise ValueError(f"no band reaches {n} times ref at corner {p.corner}")
    middle = p.vcore / 2
    band = min(found, key=lambda b: abs(found[b] - middle))
    return band, found[band]


def least(cases, key="pm_deg"):
    """The case with the least value of key."""
    cases = list(cases)
    if not cases:
        raise ValueError("no case to compare")
    return min(cases, key=lambda case: case[key])


def largest(cases, key):
    """The case with the largest value of key."""
    cases = list(cases)
    if not cases:
        raise ValueError("no case to compare")
    return max(cases, key=lambda case: case[key])


def rate_cases(p, n):
    low, high = p.usable_vctrl
    found = reachable(p, n)
    if not found:
        raise ValueError(f"no band reaches {n} times ref at corner {p.corner}")
    cases = []
    for band, lock in found.items():
        for vctrl in (lock, low, high):
            pm, crossover = phase_margin(p, n, band, vctrl)
            cases.append({"pm_deg": pm, "crossover_hz": crossover, "n": n, "band": band, "vctrl": vctrl})
    return cases


def worst_phase_margin(p):
    """Least margin over the three rates, every band that reaches each rate,
    at its lock point and at both ends of the usable vctrl."""
    per_rate = {n: least(rate_cases(p, n)) for n in RATES}
    worst = least(per_rate.values())
    return dict(worst, per_rate=per_rate)


def response(p, n, band, vctrl, c1, phase_s, cycles):
    """Noiseless response from a starting state, sampled at each ref edge:
    (time_s, vctrl_v, c1_v, phase_error_s)."""
    plant = Plant(p, vctrl=vctrl, c1=c1, phase_s=phase_s, ring_noise=False)
    rows = np.empty((int(cycles), 4))
    for k in range(int(cycles)):
        plant.ref_cycle(False, band, n)
        rows[k] = plant.time_s, plant.vctrl, plant.c1, plant.phase_error_s
    return rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]


def settling_time_s(p, n, band, vctrl, c1, phase_s, tolerance_s=10e-12, cycles=3000):
    """Time from the start until the phase error stays within tolerance_s to
    the end of the run; raises if it never does."""
    time, _, _, error = response(p, n, band, vctrl, c1, phase_s, cycles)
    outside = np.nonzero(np.abs(error) > tolerance_s)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= len(error) - 20:
        raise ValueError(f"not settled within {tolerance_s:g} s after {cycles} cycles")
    return float(time[outside[-1] + 1])
