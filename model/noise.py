"""Output phase noise of the closed loop and its integrated jitter."""
import math

import numpy as np

from model.curve import loglog
from model.loop import impedance
from model.spur import static_error_s

BOLTZMANN = 1.380649e-23


def integrate(f_hz, psd, f1, f2):
    """Integral of a positive PSD from f1 to f2, exact for a power law between
    table points."""
    f_hz = np.asarray(f_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_hz.shape != psd.shape or f_hz.size < 2 or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ValueError("noise table must be positive, finite and of matching length")
    if not f_hz[0] <= f1 < f2 <= f_hz[-1] or np.any(np.diff(f_hz) <= 0):
        raise ValueError("noise table must rise and cover the band")
    grid = np.unique(np.concatenate(([f1, f2], f_hz[(f_hz > f1) & (f_hz < f2)])))
    value = loglog(grid, f_hz, psd)
    fa, fb, ya, yb = grid[:-1], grid[1:], value[:-1], value[1:]
    slope = np.log(yb / ya) / np.log(fb / fa)
    ratio = fb / fa
    with np.errstate(divide="ignore", invalid="ignore"):
        power = np.where(np.abs(slope + 1) < 1e-9, ya * fa * np.log(ratio),
                         ya * fa / (slope + 1) * (ratio ** (slope + 1) - 1))
    return float(power.sum())


def jitter_from_dbc(f_hz, l_dbc, carrier_hz, f1, f2):
    """rms jitter (s) from L(f): sigma = sqrt(2 integral of 10^(L/10)) / (2 pi f0)."""
    phase = integrate(f_hz, 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10), f1, f2)
    return math.sqrt(phase) / (2 * math.pi * carrier_hz)


def sources(p, n, band, vctrl, f_hz):
    """Single-sided output phase PSD (rad^2/Hz) of each source at the ring.

    With L the open loop, G = L N the forward gain and V = 2 pi Kvco / s:
    the reference is shaped by N L/(1+L), the pump current by Z V/(1+L),
    the resistor (4kTR reaching vctrl through C1/(C1+C2)/(1+s tau)) and the
    V-to-I noise by V/(1+L), and the free-running ring by 1/(1+L)."""
    if not p.has_noise:
        raise ValueError("the parameters hold no noise section")
    f_hz = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f_hz
    icp = p.icp_a(vctrl)
    kvco = p.kvco_hz_per_v(band, vctrl)
    z = impedance(s, p.r_ohm, p.c1_f, p.c2_f)
    vco = 2 * np.pi * kvco / s
    gain = icp / (2 * np.pi) * z * vco * np.exp(-s * p.period_s / 2) / n
    shaping = 1 / (1 + gain)
    total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / total

    # the pump conducts for the reset overlap plus the static error
    share = (p.reset_s + abs(static_error_s(p, vctrl, n))) / p.period_s
    kelvin = p.temp_c + 273.15
    resistor = 4 * BOLTZMANN * kelvin * p.r_ohm * np.abs(p.c1_f / total / (1 + s * tau)) ** 2
    table = p.noise_f_hz
    return {
        "reference": np.abs(n * gain * shaping) ** 2 * 2 * 10 ** (p.ref_dbc_per_hz / 10),
        "pump": np.abs(z * vco * shaping) ** 2 * share * loglog(f_hz, table, p.pump_a2_per_hz),
        "resistor": np.abs(vco * shaping) ** 2 * resistor,
        "vtoi": np.abs(vco * shaping) ** 2 * loglog(f_hz, table, p.vctrl_v2_per_hz),
        "ring": np.abs(shaping) ** 2 * 2 * 10 ** (np.interp(np.log(f_hz), np.log(table), p.ring_dbc_per_hz[n]) / 10),
    }


def contributions_ps(p, n, band, vctrl, f1=1e4, f2=50e6, points=400):
    f_hz = np.logspace(math.log10(f1), math.log10(f2), points)
    f_hz[0], f_hz[-1] = f1, f2
    carrier = n * p.ref_hz
    return {name: math.sqrt(integrate(f_hz, psd, f1, f2)) / (2 * math.pi * carrier) * 1e12
            for name, psd in sources(p, n, band, vctrl, f_hz).items()}


def jitter_ps(p, n, band, vctrl):
    """Integrated rms jitter from 10 kHz to 50 MHz at the ring, in ps. This is
    an estimate: ngspice has no periodic noise analysis, so the sources come
    from .noise at bias points and the ring's impulse sensitivity, and the
    loop shaping is linear."""
    parts = contributions_ps(p, n, band, vctrl)
    return math.sqrt(sum(value ** 2 for value in parts.values()))
