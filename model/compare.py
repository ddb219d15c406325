"""Agreement of the model with a transistor run, sampled at the reference edges."""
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


def response_error_pct(model_t, model_v, tran_t, tran_v):
    """RMS difference of the model and transistor deviations from their common first
    sample, divided by the RMS of the transistor deviation, in percent.

    The model gives one sample for each sampled reference edge of the transistor run, and
    its first sample is the run's own state at the first edge. A final value is not used,
    because in a short run it is still moving, and a small drift of the run then reads as
    a large error.
    """
    model_t, model_v = _trace(model_t, model_v, "model")
    tran_t, tran_v = _trace(tran_t, tran_v, "transistor run")
    if model_t.size != tran_t.size or np.max(np.abs(model_t - tran_t)) > 0.1 * np.min(np.diff(tran_t)):
        raise ValueError("the model needs one sample at each sample time of the transistor run")

    tran_dev = tran_v - tran_v[0]
    model_dev = model_v - model_v[0]
    scale = np.sqrt(np.mean(tran_dev ** 2))
    if not scale > 0:
        raise ValueError("the transistor run shows no response")
    if abs(model_v[0] - tran_v[0]) > 1e-3 * scale:
        raise ValueError("the model does not start from the transistor run's first sample")
    return float(100 * np.sqrt(np.mean((model_dev - tran_dev) ** 2)) / scale)


def sample_at(time, value, instants):
    """value at the given instants, linearly interpolated; every instant must
    lie inside the trace."""
    time, value = _trace(time, value, "trace")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("instants lie outside the trace")
    return np.interp(instants, time, value)
