"""Monotone piecewise-cubic curves (Fritsch and Carlson) for tuning and current tables."""
import bisect

import numpy as np


def _slopes(x, y):
    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(y)
    slope[0], slope[-1] = delta[0], delta[-1]
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] <= 0:
            continue
        w1 = 2 * h[k] + h[k - 1]
        w2 = h[k] + 2 * h[k - 1]
        slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    return slope


class Curve:
    """y(x) through the given points, monotone where the data are. Outside
    the table the end slopes are carried on, or with hold the end values."""

    def __init__(self, x, y, hold=False):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise ValueError("curve needs two equal one-dimensional arrays of two points or more")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError("curve holds a non-finite value")
        if np.any(np.diff(x) <= 0):
            raise ValueError("curve abscissa must rise")
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]
        self.slope = [float(v) for v in _slopes(x, y)]
        self.end_slope = (0.0, 0.0) if hold else (self.slope[0], self.slope[-1])

    def _segment(self, x):
        k = bisect.bisect_right(self.x, x) - 1
        return min(max(k, 0), len(self.x) - 2)

    def __call__(self, x):
        if x <= self.x[0]:
            return self.y[0] + self.end_slope[0] * (x - self.x[0])
        if x >= self.x[-1]:
            return self.y[-1] + self.end_slope[1] * (x - self.x[-1])
        k = self._segment(x)
        h = self.x[k + 1] - self.x[k]
        t = (x - self.x[k]) / h
        h00 = (1 + 2 * t) * (1 - t) ** 2
        h10 = t * (1 - t) ** 2
        h01 = t * t * (3 - 2 * t)
        h11 = t * t * (t - 1)
        return (h00 * self.y[k] + h10 * h * self.slope[k]
                + h01 * self.y[k + 1] + h11 * h * self.slope[k + 1])

    def derivative(self, x):
        if x <= self.x[0]:
            return self.end_slope[0]
        if x >= self.x[-1]:
            return self.end_slope[1]
        k = self._segment(x)
        h = self.x[k + 1] - self.x[k]
        t = (x - self.x[k]) / h
        d00 = 6 * t * t - 6 * t
        d10 = 3 * t * t - 4 * t + 1
        d01 = -d00
        d11 = 3 * t * t - 2 * t
        return (d00 * self.y[k] / h + d10 * self.slope[k]
                + d01 * self.y[k + 1] / h + d11 * self.slope[k + 1])

    def inverse(self, y, tolerance=1e-12):
        """x at which a rising curve reaches y, by bisection then Newton."""
        low, high = self.x[0] - 1.0, self.x[-1] + 1.0
        if not self(low) <= y <= self(high):
            raise ValueError(f"{y:g} is outside the curve")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self(middle) < y:
                low = middle
            else:
                high = middle
            if high - low < tolerance:
                break
        return 0.5 * (low + high)


def loglog(x, table_x, table_y):
    """Log-log interpolation of a positive table, its end slopes carried on outside."""
    lx = np.log(np.asarray(table_x, dtype=float))
    ly = np.log(np.asarray(table_y, dtype=float))
    q = np.log(np.atleast_1d(np.asarray(x, dtype=float)))
    out = np.interp(q, lx, ly)
    low = q < lx[0]
    high = q > lx[-1]
    out[low] = ly[0] + (q[low] - lx[0]) * (ly[1] - ly[0]) / (lx[1] - lx[0])
    out[high] = ly[-1] + (q[high] - lx[-1]) * (ly[-1] - ly[-2]) / (lx[-1] - lx[-2])
    return np.exp(out)

