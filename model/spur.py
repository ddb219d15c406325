"""Reference spur from the charge the pump leaves in the filter each period."""
import cmath
import math

from model.loop import impedance


def static_error_s(p, vctrl):
    """Phase of fb against ref in lock (positive when fb lags) at which the
    charge of a period balances: up (te + reset) - dn reset + leak T = 0 for a
    lagging fb, up reset - dn (|te| + reset) + leak T = 0 for a leading one."""
    up, dn, leak = p.up(vctrl), p.dn(vctrl), p.leak(vctrl)
    reset, period = p.reset_s, p.period_s
    lag = (dn * reset - up * reset - leak * period) / up
    if lag >= 0:
        return lag
    return -(up * reset + leak * period - dn * reset) / dn


def pulses(p, vctrl):
    """(current, start, stop) of the up and dn pulses in a locked period, the
    ref edge at 0. The leakage is constant and has no part at f_ref."""
    error = static_error_s(p, vctrl)
    up, dn = p.up(vctrl), p.dn(vctrl)
    if error >= 0:
        return [(up, 0.0, error + p.reset_s), (-dn, error, error + p.reset_s)]
    return [(up, 0.0, p.reset_s), (-dn, error, p.reset_s)]


def first_harmonic_a(pulse_list, period_s):
    """Amplitude of the f_ref component: (2/T) |sum a (e^-jwt1 - e^-jwt2) / jw|."""
    omega = 2 * math.pi / period_s
    total = sum(a * (cmath.exp(-1j * omega * t1) - cmath.exp(-1j * omega * t2)) / (1j * omega)
                for a, t1, t2 in pulse_list)
    return 2 / period_s * abs(total)


def spur_dbc(p, n, band, vctrl):
    """Reference spur at the ring: vctrl ripple V1 at f_ref through the filter,
    beta = Kvco V1 / f_ref, spur = 20 log10(beta / 2)."""
    current = first_harmonic_a(pulses(p, vctrl), p.period_s)
    ripple = abs(impedance(2j * math.pi * p.ref_hz, p.r_ohm, p.c1_f, p.c2_f)) * current
    beta = p.kvco_hz_per_v(band, vctrl) * ripple / p.ref_hz
    if beta <= 0:
        raise ValueError("no ripple: the spur is below any level the model can give")
    return 20 * math.log10(beta / 2)
