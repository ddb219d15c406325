"""Reference spur from the charge the pump leaves in the filter each period."""
import cmath
import math

import numpy as np

from model.blocks import Filter, overlap_charge
from model.loop import impedance


def _record(p, n):
    """The transistor run's charge of a locked period at rate n, or None for parameters
    without any such run."""
    if not p.charge:
        return None
    if n not in p.charge:
        raise ValueError(f"the parameters hold no charge run for N = {n}")
    return p.charge[n]


def static_error_s(p, vctrl, n=None):
    """Phase of fb against ref in lock (positive when fb lags) at which the charge of a
    period balances.

    With a transistor run at rate n, the run's net charge at its own pin error is cancelled
    by moving fb's edge, at the dn current for a surplus and the up current for a shortfall.
    Without one, from the static currents: up (te + reset) - dn reset + leak T = 0 for a
    lagging fb, up reset - dn (|te| + reset) + leak T = 0 for a leading one."""
    up, dn, leak = p.up(vctrl), p.dn(vctrl), p.leak(vctrl)
    record = _record(p, n)
    if record is not None:
        return record.error_s - record.net_c / (dn if record.net_c > 0 else up)
    reset, period = p.reset_s, p.period_s
    lag = (dn * reset - up * reset - leak * period) / up
    if lag >= 0:
        return lag
    return -(up * reset + leak * period - dn * reset) / dn


def pulses(p, vctrl):
    """(current, start, stop) of the up and dn pulses in a locked period from the static
    currents, the ref edge at 0. The leakage is constant and has no part at f_ref."""
    error = static_error_s(p, vctrl)
    up, dn = p.up(vctrl), p.dn(vctrl)
    if error >= 0:
        return [(up, 0.0, error + p.reset_s), (-dn, error, error + p.reset_s)]
    return [(up, 0.0, p.reset_s), (-dn, error, p.reset_s)]


def harmonic_a(pulse_list, period_s):
    """Complex amplitude of the f_ref component: (2/T) sum a (e^-jwt1 - e^-jwt2) / jw."""
    omega = 2 * math.pi / period_s
    total = sum(a * (cmath.exp(-1j * omega * t1) - cmath.exp(-1j * omega * t2)) / (1j * omega)
                for a, t1, t2 in pulse_list)
    return 2 / period_s * total


def first_harmonic_a(pulse_list, period_s):
    return abs(harmonic_a(pulse_list, period_s))


def locked_harmonic_a(p, n, vctrl):
    """Amplitude of the pump current at f_ref in lock.

    From a transistor run, its current at zero error plus the charge that cancels its net
    charge, carried evenly over the move of fb's edge from the run's error to the static one.
    """
    record = _record(p, n)
    if record is None:
        return first_harmonic_a(pulses(p, vctrl), p.period_s)
    current = record.harmonic_a
    error = static_error_s(p, vctrl, n)
    if error != record.error_s:
        start, stop = sorted((record.error_s, error))
        current += harmonic_a([(-record.net_c / (stop - start), start, stop)], p.period_s)
    return abs(current)


def spur_dbc(p, n, band, vctrl):
    """Reference spur at the ring: vctrl ripple V1 at f_ref through the filter,
    beta = Kvco V1 / f_ref, spur = 20 log10(beta / 2)."""
    current = locked_harmonic_a(p, n, vctrl)
    ripple = abs(impedance(2j * math.pi * p.ref_hz, p.r_ohm, p.c1_f, p.c2_f)) * current
    beta = p.kvco_hz_per_v(band, vctrl) * ripple / p.ref_hz
    if beta <= 0:
        raise ValueError("no ripple: the spur is below any level the model can give")
    return 20 * math.log10(beta / 2)


def period_pulses(p, n, vctrl, error):
    """(current, start, stop) of one period at a given phase error, the ref edge at 0: the
    up and dn pulses of the static currents and, from a transistor run, the rest of the
    run's net charge spread over the reset. Without a run the leakage flows all period."""
    up, dn, reset = p.up(vctrl), p.dn(vctrl), p.reset_s
    end = reset + max(error, 0.0)
    pulse_list = [(up, 0.0, end), (-dn, error, end)]
    record = _record(p, n)
    if record is None:
        return pulse_list + [(p.leak(vctrl), -p.period_s / 2, p.period_s / 2)]
    start = max(record.error_s, 0.0)
    return pulse_list + [(overlap_charge(record, up, dn, reset) / reset, start, start + reset)]


def sequence_vctrl(p, n, vctrl, plate, errors, step_s=2e-12):
    """vctrl through the model's filter over a run of periods, one phase error each, the
    ref edges at k T and the filter starting from vctrl and the C1 plate half a period
    before the first: (time, vctrl). The pump currents are read at the starting vctrl.

    A transistor run's pulse shapes enter as a sinusoid at f_ref that carries what its
    current holds there beyond the pulses of period_pulses, so that a sequence held at
    the static error gives the ripple of spur_dbc."""
    errors = np.asarray(errors, dtype=float)
    period = p.period_s
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("a sequence needs two or more finite phase errors")
    if np.any(np.abs(errors) >= period / 2):
        raise ValueError("a phase error of half a period or more is a slip")

    pulse_list = [(a, k * period + t1, k * period + t2)
                  for k, error in enumerate(errors) for a, t1, t2 in period_pulses(p, n, vctrl, error)]
    grid = np.arange(-period / 2, (errors.size - 0.5) * period + step_s / 2, step_s)
    bounds = np.unique(np.concatenate([grid] + [[t1, t2] for _, t1, t2 in pulse_list]))
    bounds = bounds[(bounds >= grid[0]) & (bounds <= grid[-1])]
    middles = 0.5 * (bounds[:-1] + bounds[1:])
    current = np.zeros(middles.size)
    for a, t1, t2 in pulse_list:
        current[(middles >= t1) & (middles < t2)] += a
    record = _record(p, n)
    if record is not None:
        shape = record.harmonic_a - harmonic_a(period_pulses(p, n, vctrl, record.error_s), period)
        current += np.real(shape * np.exp(2j * np.pi * middles / period))

    filt = Filter(p.r_ohm, p.c1_f, p.c2_f)
    v2, v1 = float(vctrl), float(plate)
    wave = np.empty(bounds.size)
    wave[0] = v2
    for index, (i, h) in enumerate(zip(current, np.diff(bounds))):
        v2, v1, _ = filt.step(v2, v1, i, h)
        wave[index + 1] = v2
    return bounds, wave
