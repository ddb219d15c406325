"""The loop around the logic: detector, pump, filter, ring and dividers, one
call a reference period, with the filter solved exactly between detector events."""
import bisect
import math
import random

from model.blocks import Filter, Hold, detector, divider_edge, overlap_charge, pump, ring_phase


class _Ramp:
    """vctrl and C1 under hold, taken as straight lines across one period."""

    def __init__(self, v2, v1, v2_end, v1_end, period):
        self.slope2 = (v2_end - v2) / period
        self.slope1 = (v1_end - v1) / period

    def step(self, v2, v1, current, h):
        return v2 + self.slope2 * h, v1 + self.slope1 * h, v2 * h + 0.5 * self.slope2 * h * h


class Plant:
    """Sampled loop from a starting state: vctrl and the C1 plate (V) and the
    phase of fb against ref (s, positive when fb lags).

    Each ref_cycle call starts at a ref rising edge and covers one reference
    period. With ring_noise the ring takes a random phase step each period
    from its L(f). A locked plant can be stepped in bulk with run_locked,
    which keeps fb a fixed clock during trimming at a fraction of the cost.

    With a transistor charge run for the rate in the parameters, each reset
    adds what that run delivered beyond the ideal pulses, in place of the
    leakage, so that the loop settles at the run's static phase error."""

    def __init__(self, p, seed=1, vctrl=0.0, c1=0.0, phase_s=0.0, ring_noise=True):
        self.p = p
        self.period = p.period_s
        self.filter = Filter(p.r_ohm, p.c1_f, p.c2_f)
        self.hold_vctrl = Hold(p.hold_t_s, p.hold_vctrl_v)
        self.hold_c1 = Hold(p.hold_t_s, p.hold_c1_v)
        self.random = random.Random(seed)
        if ring_noise and not p.has_noise:
            raise ValueError("ring noise asked for, but the parameters hold no noise section")
        self.ring_noise = ring_noise
        self._diffusion = {n: _diffusion(p, n) for n in p.ring_dbc_per_hz}
        self._v2, self._v1 = float(vctrl), float(c1)
        self._t0 = 0.0
        self._band, self._n = 4, 24
        self._pfd = [False, False, None]
        self._pending = []
        self._error = float(phase_s)
        self._start_phase = float(phase_s)
        self._theta = None

    @property
    def vctrl(self):
        return self._v2

    @property
    def c1(self):
        return self._v1

    @property
    def ring_hz(self):
        return self._frequency(self._band, self._v2)[0]

    @property
    def phase_error_s(self):
        return self._error

    @property
    def time_s(self):
        return self._t0

    def _frequency(self, band, v2):
        curve = self.p.bands[band]
        floor = 0.1 * curve.y[0]
        ring = curve(v2)
        if ring < floor:
            return floor, 0.0
        return ring, curve.derivative(v2)

    def _step(self, path, v2, v1, current, h):
        """The filter step, with the ring's mean control kept between the rails,
        where the V-to-I converter saturates."""
        v2_end, v1_end, integral = path.step(v2, v1, current, h)
        return v2_end, v1_end, min(max(integral, 0.0), self.p.vcore * h)

    def _segment(self, start, stop, current, band, n, path):
        """Advances to stop, or to the next ring crossing of N cycles if that
        comes first, and returns the time reached."""
        v2, v1, theta = self._v2, self._v1, self._theta
        ring, kvco = self._frequency(band, v2)
        h = stop - start
        v2_end, v1_end, integral = self._step(path, v2, v1, current, h)
        theta_end = ring_phase(theta, ring, kvco, v2, integral, h)
        if theta_end < n:
            self._v2, self._v1, self._theta = _clamp(v2_end, self.p.vcore), _clamp(v1_end, self.p.vcore), theta_end
            return stop

        # solve for the crossing by Newton inside the bracket [0, h]
        target = n - theta
        low, high = 0.0, h
        t = min(max(target / ring, 0.0), h) if target > 0 else 0.0
        for _ in range(30):
            if t == 0.0 and target <= 0:
                break
            v2_t, _, integral_t = self._step(path, v2, v1, current, t)
            error = ring_phase(0.0, ring, kvco, v2, integral_t, t) - target
            if error < 0:
                low = t
            else:
                high = t
            slope = ring + kvco * (v2_t - v2)
            step = error / slope if slope > 0 else 0.5 * (high - low)
            t_next = t - step
            if not low <= t_next <= high:
                t_next = 0.5 * (low + high)
            if abs(t_next - t) < 1e-17:
                t = t_next
                break
            t = t_next
        v2_c, v1_c, _ = path.step(v2, v1, current, t)
        self._v2, self._v1 = _clamp(v2_c, self.p.vcore), _clamp(v1_c, self.p.vcore)
        self._theta = theta + target - n
        bisect.insort(self._pending, divider_edge(start + t, self.p.divider_delay_s))
        return start + t

    def ref_cycle(self, hold, band, n):
        """One reference period from a ref rising edge. Returns the fb rising
        edges in it (s, from this ref edge)."""
        p = self.p
        if band not in p.bands:
            raise ValueError(f"band {band} has no tuning curve")
        if n not in (24, 28, 32):
            raise ValueError(f"n must be 24, 28 or 32, got {n}")
        self._band, self._n = band, n
        if self._theta is None:
            self._place_ring(band, n)
        start, stop = self._t0, self._t0 + self.period
        pfd = self._pfd
        edges = []

        if hold:
            path = _Ramp(self._v2, self._v1, self.hold_vctrl.advance(self._v2, self.period),
                         self.hold_c1.advance(self._v1, self.period), self.period)
        else:
            path = self.filter

        # pump currents are taken once a period at the starting vctrl
        up_a, dn_a, leak_a = p.up(self._v2), p.dn(self._v2), p.leak(self._v2)
        overlap_a = 0.0
        record = self._charge(n)
        if record is not None:
            overlap_a = overlap_charge(record, up_a, dn_a, p.reset_s) / p.reset_s
            leak_a = 0.0

        # late events of the last period, then the ref edge
        self._events(start, edges, start)
        detector(pfd, "ref", start, p.reset_s)

        now = start
        while now < stop:
            upcoming = min(self._pending[0] if self._pending else math.inf,
                           pfd[2] if pfd[2] is not None else math.inf, stop)
            if upcoming > now:
                current = pump(pfd[0], pfd[1], up_a, dn_a, leak_a, not hold, overlap_a)
                now = self._segment(now, upcoming, current, band, n, path)
            else:
                now = upcoming
            if now < stop:
                self._events(now, edges, start)

        if self.ring_noise:
            self._theta += self.random.gauss(0.0, 1.0) * self._diffusion[n] * self.ring_hz
        self._t0 = stop
        return edges

    def _charge(self, n):
        """The transistor run's locked period at rate n, whose charge sets the static phase
        error, or None for parameters without any such run."""
        if not self.p.charge:
            return None
        if n not in self.p.charge:
            raise ValueError(f"the parameters hold no charge run for N = {n}")
        return self.p.charge[n]

    def _place_ring(self, band, n):
        """Ring phase such that fb rises phase_s after the first ref edge. A
        leading fb has already set dn."""
        phase_s = self._start_phase
        crossing = phase_s - self.p.divider_delay_s
        self._theta = (-self._frequency(band, self._v2)[0] * crossing) % n
        if phase_s < 0:
            self._pfd[1] = True
        elif crossing < 0:
            self._pending.append(phase_s)

    def _events(self, now, edges, start):
        pfd = self._pfd
        if pfd[2] is not None and pfd[2] <= now:
            pfd[0], pfd[1], pfd[2] = False, False, None
        while self._pending and self._pending[0] <= now:
            edge = self._pending.pop(0)
            detector(pfd, "fb", edge, self.p.reset_s)
            if edge >= start:
                edges.append(edge - start)
            nearest = round(edge / self.period) * self.period
            self._error = edge - nearest

    def run_locked(self, cycles, band=None, n=None, tolerance_s=1e-9):
        """Steps a locked loop for the given number of reference periods and
        returns whether it held: as many fb edges as periods (within one), each
        within tolerance_s of its ref edge.
        Once three periods in a row leave the state unchanged, the rest are
        skipped, which needs ring_noise off."""
        band = self._band if band is None else band
        n = self._n if n is None else n
        held = True
        count = steady = 0
        for done in range(int(cycles)):
            before = (self._v2, self._v1, self._error)
            edges = self.ref_cycle(False, band, n)
            count += len(edges)
            if abs(count - done - 1) > 1 or abs(self._error) > tolerance_s:
                held = False
            same = len(edges) == 1 and abs(self._v2 - before[0]) < 1e-12 \
                and abs(self._v1 - before[1]) < 1e-12 and abs(self._error - before[2]) < 1e-18
            steady = steady + 1 if same else 0
            if not self.ring_noise and steady >= 3:
                rest = int(cycles) - done - 1
                shift = rest * self.period
                self._t0 += shift
                self._pending = [edge + shift for edge in self._pending]
                if self._pfd[2] is not None:
                    self._pfd[2] += shift
                break
        return held


def _clamp(value, vcore):
    return min(max(value, 0.0), vcore)


def _diffusion(p, n):
    """Square root of the ring's period-jitter diffusion over one reference
    period, in seconds, from the 1/f^2 part of L(f) at the table point nearest
    1 MHz: sigma^2 = 10^(L/10) * foffset^2 / f0^2 * T."""
    index = min(range(len(p.noise_f_hz)), key=lambda k: abs(math.log(p.noise_f_hz[k] / 1e6)))
    offset = p.noise_f_hz[index]
    level = 10 ** (p.ring_dbc_per_hz[n][index] / 10)
    carrier = n * p.ref_hz
    return math.sqrt(level * offset ** 2 / carrier ** 2 * p.period_s)
