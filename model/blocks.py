"""One function a block of the loop, in the units of the parameter file."""
import math

import numpy as np


def detector(state, edge, time_s, reset_s):
    """Tri-state detector on rising edges. state is [up, dn, reset_end_s];
    an edge that arrives while both are high and reset is running is lost."""
    if state[2] is not None:
        return
    if edge == "ref":
        state[0] = True
    else:
        state[1] = True
    if state[0] and state[1]:
        state[2] = time_s + reset_s


def pump(up, dn, up_a, dn_a, leak_a, enabled=True, overlap_a=0.0):
    """Current into vctrl: up_a while up, minus dn_a while dn, plus overlap_a while both,
    plus the leakage. With hold asserted the sources are steered to the dump node."""
    if not enabled:
        return 0.0
    both = overlap_a if up and dn else 0.0
    return (up_a if up else 0.0) - (dn_a if dn else 0.0) + both + leak_a


def overlap_charge(record, up_a, dn_a, reset_s):
    """What a transistor run's locked period delivers beyond the up and dn pulses of the
    static currents at the run's own phase error. It holds the leakage of the period, and
    it is taken to flow during the detector's reset."""
    start = max(record.error_s, 0.0)
    ideal = up_a * (reset_s + start) - dn_a * (reset_s + start - record.error_s)
    return record.net_c - ideal


class Filter:
    """Series R and C1 from vctrl to ground, C2 shunt on vctrl, driven by a
    constant current i over a step h. The charge q = C1 v1 + C2 v2 grows as i h;
    the difference d = v2 - v1 relaxes with tau = R C1 C2 / (C1 + C2) toward
    i R C1 / (C1 + C2)."""

    def __init__(self, r_ohm, c1_f, c2_f):
        self.c1, self.c2 = c1_f, c2_f
        self.total = c1_f + c2_f
        self.tau = r_ohm * c1_f * c2_f / self.total
        self.gain = r_ohm * c1_f / self.total

    def step(self, v2, v1, current, h):
        """Returns vctrl, the C1 plate and the integral of vctrl over the step."""
        q = self.c1 * v1 + self.c2 * v2
        d = v2 - v1
        d_final = current * self.gain
        decay = math.exp(-h / self.tau)
        d_new = d_final + (d - d_final) * decay
        q_new = q + current * h
        v2_new = (q_new + self.c1 * d_new) / self.total
        v1_new = (q_new - self.c2 * d_new) / self.total
        integral = (q * h + 0.5 * current * h * h) / self.total \
            + self.c1 / self.total * (d_final * h + (d - d_final) * self.tau * (1 - decay))
        return v2_new, v1_new, integral


class Hold:
    """vctrl or the C1 plate under hold, following the measured settling from 0 V.
    The table is entered where its distance from the final value equals the
    present one, so a start on either side of vmid settles the same way."""

    def __init__(self, t_s, v):
        self.final = float(v[-1])
        distance = np.minimum.accumulate(np.abs(np.asarray(v, dtype=float) - self.final))
        self.t = np.asarray(t_s, dtype=float)
        self.distance = distance

    def advance(self, value, h):
        offset = value - self.final
        size = abs(offset)
        start = self.distance[0]
        if size == 0.0 or start == 0.0:
            return self.final
        if size >= start:
            scale, entry = size / start, self.t[0]
        else:
            scale = 1.0
            entry = np.interp(-size, -self.distance, self.t)
        left = np.interp(entry + h, self.t, self.distance) * scale
        return self.final + math.copysign(left, offset)


def ring_phase(theta, f_start, kvco, v2_start, integral, h):
    """Ring cycles after a step: f follows vctrl through Kvco about the step's start."""
    return theta + (f_start - kvco * v2_start) * h + kvco * integral


def divider_edge(crossing_s, delay_s):
    """fb rises a fixed delay after the ring completes N cycles."""
    return crossing_s + delay_s
