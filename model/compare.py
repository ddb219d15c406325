"""Agreement of the model with a transistor run on the control voltage."""
import numpy as np


def _trace(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise ValueError(f"{name} needs equal time and value arrays of ten points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{name} holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name} time must rise")
    return time, value


def _final(time, value):
    """Mean over the last tenth of the run, so that ripple does not set the final value."""
    return float(value[time >= time[0] + 0.9 * (time[-1] - time[0])].mean())


def response_error_pct(model_t, model_v, tran_t, tran_v):
    """RMS difference of the two vctrl deviations from their own final values,
    over the transistor run's span, divided by the RMS of the transistor
    deviation, in percent. Both are read at the transistor time points.

    The model gives vctrl at the ref edges only, so the transistor trace must
    be sampled at its own ref edges too (sample_at), because a pump pulse
    lifts vctrl by tens of mV inside a period and would otherwise count as
    model error."""
    model_t, model_v = _trace(model_t, model_v, "model")
    tran_t, tran_v = _trace(tran_t, tran_v, "transistor run")
    if model_t[0] > tran_t[0] + 0.05 * (tran_t[-1] - tran_t[0]) or model_t[-1] < tran_t[-1]:
        raise ValueError("the model does not cover the transistor run")
    tran_dev = tran_v - _final(tran_t, tran_v)
    model_dev = np.interp(tran_t, model_t, model_v) - _final(model_t, model_v)
    scale = np.sqrt(np.mean(tran_dev ** 2))
    if not scale > 0:
        raise ValueError("the transistor run shows no response")
    return float(100 * np.sqrt(np.mean((model_dev - tran_dev) ** 2)) / scale)


def sample_at(time, value, instants):
    """value at the given instants, linearly interpolated; every instant must
    lie inside the trace."""
    time, value = _trace(time, value, "trace")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("instants lie outside the trace")
    return np.interp(instants, time, value)
