"""Phase sampling, code-density counting and the trim decisions on the model."""
import numpy as np

UPDATE = 16384
DECISION_UPDATES = 4
CHECK_UPDATES = 16
END = 31
STEP_MOVE = 16
DECISION_LIMIT = 128

# words that count in pair i: phase i high, phase i+1 low
PAIR_WORDS = [[word for word in range(16) if (word >> i) & 1 and not (word >> ((i + 1) % 4)) & 1]
              for i in range(4)]

# least and largest step in counts of one decision: 15 ps over 31 codes, and 2 ps
STEP_BOUNDS = {24: (76, 315), 28: (89, 367), 32: (102, 419)}


def _codes(codes):
    codes = np.asarray(codes, dtype=int)
    if codes.shape != (4,) or np.any(np.abs(codes) > END):
        raise ValueError("four codes from -31 to +31 are needed")
    return codes


def _triangle(x):
    """Unit triangle of period 1: 0 at 0, +1 at 1/4, -1 at 3/4."""
    x = x % 1.0
    if x < 0.25:
        return 4 * x
    if x < 0.75:
        return 2 - 4 * x
    return 4 * x - 4


def _triangle_integral(x):
    """Integral from 0 to x of the unit triangle (period 1, 0 at 0, +1 at 1/4, -1 at 3/4)."""
    x = x % 1.0
    if x < 0.25:
        return 2 * x * x
    if x < 0.75:
        return 0.125 + 2 * (x - 0.25) - 2 * (x * x - 0.0625)
    return 0.125 + 2 * (x * x - 0.5625) - 4 * (x - 0.75)


class PhaseSampler:
    """Four samplers on c0, c90, c180 and c270, clocked together by sclk.

    Sample k is taken at k / sclk_hz plus the sclk jitter (rms, Gaussian, one
    draw a sample shared by all four), and sampler i adds its own aperture
    offset. Phase i rises at i T/4 plus its untrimmed offset plus the delay
    of its code, and stays high for its duty share of T.

    spread_ppm spreads the sclk frequency by a triangle of that peak deviation
    about sclk_hz at modulation_hz, starting at a modulation phase drawn from
    the seed. With independent set, every sample takes its ring phase at
    random, as from an sclk with no relation to the ring."""

    def __init__(self, p, rate_hz, sclk_hz, seed=1, independent=False, spread_ppm=0.0,
                 modulation_hz=31.5e3):
        if not rate_hz > 0 or not sclk_hz > 0:
            raise ValueError("rate and sclk must be positive")
        if not 0.0 <= spread_ppm < 1e5:
            raise ValueError("spread must be from 0 to 100,000 ppm")
        if not 0.0 < modulation_hz <= sclk_hz / 64:
            raise ValueError("modulation must be positive and far below sclk")
        if independent and spread_ppm > 0:
            raise ValueError("independent samples take no spread")
        self.p = p
        self.period = 1.0 / rate_hz
        self.ratio = rate_hz / sclk_hz
        self.independent = bool(independent)
        self.deviation = spread_ppm * 1e-6
        self.modulation_samples = sclk_hz / modulation_hz
        self.random = np.random.default_rng(seed)
        self._phase = self.random.uniform()
        self._modulation = self.random.uniform() if self.deviation > 0 else 0.0
        self._last = None

    def edges_s(self, codes):
        codes = _codes(codes)
        return np.array([k * self.period / 4 + self.p.phase_offset_s[k] + self.p.code_delay(k, codes[k])
                         for k in range(4)])

    def _spread_samples(self, count):
        """Instants of the next count + 1 samples in nominal sclk cycles from the
        first. The triangle is linear over each quarter of its period, so the
        sclk phase is quadratic there and each edge is solved for exactly."""
        length = self.modulation_samples
        scale = self.deviation * length
        start = self._modulation
        base = _triangle_integral(start)

        # sclk phase at each quarter of the modulation from the first sample on
        first = int(np.floor(4 * start))
        quarter = np.arange(first, first + int(4 * (count + 1) / (length * (1 - self.deviation))) + 3)
        boundary = np.maximum((quarter / 4 - start) * length, 0.0)
        level = np.array([0.0, 0.125, 0.25, 0.125])[quarter % 4]
        level[0] = base
        phase = boundary + scale * (level - base)

        # triangle at and slope over each quarter
        offset = np.array([0.0, 1.0, 0.0, -1.0])[quarter % 4]
        slope = np.array([4.0, -4.0, -4.0, 4.0])[quarter % 4]
        offset[0] = _triangle(start)

        index = np.arange(count + 1, dtype=float)
        segment = np.searchsorted(phase, index, side="right") - 1
        linear = 1 + self.deviation * offset[segment]
        square = self.deviation * slope[segment] / (2 * length)
        rest = index - phase[segment]
        return boundary[segment] + 2 * rest / (linear + np.sqrt(linear * linear + 4 * square * rest))

    def instants(self, count):
        """Ring phase in cycles at the next count samples, before the jitter.
        Kept in cycles from the first of them, so long runs keep their resolution."""
        count = int(count)
        if count < 1:
            raise ValueError("count must be positive")
        if self.deviation > 0:
            instant = self._spread_samples(count)
            cycles = self._phase + instant[:count] * self.ratio
            self._phase = float(np.mod(self._phase + instant[count] * self.ratio, 1.0))
            self._modulation = float(np.mod(self._modulation + instant[count] / self.modulation_samples, 1.0))
            return cycles
        cycles = self._phase + np.arange(count) * self.ratio
        self._phase = float(np.mod(self._phase + count * self.ratio, 1.0))
        return cycles

    def words(self, codes, count, mixed=0.0):
        """count 4-bit words, bit i being phase i high at its sampler's instant.
        A share mixed of the words take a random part of their bits from the
        sample before, as a late synchroniser would give."""
        count = int(count)
        if count < 1:
            raise ValueError("count must be positive")
        if not 0.0 <= mixed <= 1.0:
            raise ValueError("mixed must be a share from 0 to 1")
        edges = self.edges_s(codes)

        # jitter on a uniform phase changes nothing, so independent samples skip it
        if self.independent:
            cycles = self.random.uniform(size=count)
        else:
            cycles = self.instants(count)
            cycles += self.random.normal(0.0, self.p.sclk_jitter_s / self.period, count)

        word = np.zeros(count, dtype=np.uint8)
        for k in range(4):
            position = cycles + (self.p.aperture_s[k] - edges[k]) / self.period
            position -= np.floor(position)
            word |= (position < self.p.duty[k]).view(np.uint8) << k

        if mixed > 0:
            previous = np.concatenate(([word[0] if self._last is None else self._last], word[:-1]))
            late = self.random.random(count) < mixed
            bits = self.random.integers(1, 15, count).astype(np.uint8)
            word = np.where(late, (word & ~bits) | (previous & bits), word).astype(np.uint8)
        self._last = word[-1]
        return word


def pair_counts(words):
    """Words with phase i high and phase i+1 low, for i = 0..3 around the ring."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("no words to count")
    tally = np.bincount(words.astype(np.intp) & 15, minlength=16)
    return np.array([int(tally[pair].sum()) for pair in PAIR_WORDS])


def spacings_from_counts(counts, total, period_s):
    """Spacing from phase i to phase i+1: its pair count over the total, times the period."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (4,) or not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("four counts are needed")
    if not total > 0 or not period_s > 0 or counts.max() > total:
        raise ValueError("total and period must be positive and hold the counts")
    return counts / total * period_s


def edge_errors(counts, total):
    """Each edge's distance from its quarter of the period, in counts, with the
    mean of the four removed."""
    position = np.concatenate(([0.0], np.cumsum(np.asarray(counts, dtype=float))[:3]))
    error = position - np.arange(4) * total / 4
    return error - error.mean()


def remove_common(codes):
    """Takes out the mean code, rounded toward zero, limited so that no code
    leaves the range."""
    total = int(codes.sum())
    common = total // 4 if total >= 0 else -((-total) // 4)
    common = min(max(common, int(codes.max()) - END), int(codes.min()) + END)
    return codes - common


def decide(error, codes, step):
    """One decision: every phase outside half a step moves one code toward its
    quarter. Returns the moves and whether a phase at an end points outward."""
    move = np.where(np.abs(error) > step / 2, -np.sign(error), 0).astype(int)
    outward = np.abs(codes + move) > END
    move[outward] = 0
    return move, bool(outward.any())


def update_counts(sampler, codes, updates, mixed=0.0, draw=None):
    """Pair counts summed over a number of 16K updates. With a generator in
    draw, each update's counts are a multinomial draw at the shares its words
    show, since a sample lies in one pair window at most (binomial draws per
    pair where mixed words break that).
    The words alone carry far less counting noise than a binomial, because
    instants k / sclk_hz fall almost evenly over the period, so the draw stands
    for the wander of a free-running sclk that the instants leave out."""
    total = np.zeros(4, dtype=np.int64)
    for _ in range(updates):
        counts = pair_counts(sampler.words(codes, UPDATE, mixed))
        if draw is not None:
            shares = counts / UPDATE
            if shares.sum() <= 1:
                counts = draw.multinomial(UPDATE, np.append(shares, max(0.0, 1 - shares.sum())))[:4]
            else:
                counts = draw.binomial(UPDATE, shares)
        total += counts
    return total


def run_trim(p, rate_hz, sclk_hz, seed=1, mixed=0.0, codes=(0, 0, 0, 0), binomial=True):
    """Trims the four phases on the model with the decisions of the logic.
    Returns the codes, done or fail with its cause, the number of decisions,
    and the spacings at the pins against a quarter period."""
    rate = round(rate_hz / 1e8)
    if rate not in STEP_BOUNDS or abs(rate_hz - rate * 1e8) > 1e3:
        raise ValueError(f"no step bounds for {rate_hz:g} Hz")
    sampler = PhaseSampler(p, rate_hz, sclk_hz, seed)
    draw = np.random.default_rng((seed, 1)) if binomial else None
    period = 1.0 / rate_hz
    codes = _codes(codes).copy()
    result = {"done": False, "fail": False, "cause": "", "decisions": 0}

    def errors(updates):
        counts = update_counts(sampler, codes, updates, mixed, draw)
        return counts * DECISION_UPDATES / updates - DECISION_UPDATES * UPDATE / 4

    # step from a 16-code move of c0, which moves spacings 3 and 0 apart
    low, high = STEP_BOUNDS[rate]
    base = errors(DECISION_UPDATES)
    sign = -1 if codes[0] > 0 else 1
    codes[0] += sign * STEP_MOVE
    moved = errors(DECISION_UPDATES)
    codes[0] -= sign * STEP_MOVE
    step = float(np.floor(sign * ((moved[3] - moved[0]) - (base[3] - base[0])) / (2 * STEP_MOVE)))
    result["step_measured"] = step
    if step < low / 2:
        result.update(fail=True, cause="step")
    step = min(max(step, low), high)

    outward_last = False
    check = False
    while not result["fail"]:
        if result["decisions"] == DECISION_LIMIT:
            result.update(fail=True, cause="timeout")
            break
        result["decisions"] += 1
        total = DECISION_UPDATES * UPDATE
        error = errors(CHECK_UPDATES if check else DECISION_UPDATES)
        move, outward = decide(edge_errors(error + total / 4, total), codes, step)
        if outward and outward_last:
            result.update(fail=True, cause="range")
        elif np.any(move):
            codes = remove_common(codes + move)
            check = False
        elif not check:
            check = True
        else:
            result["done"] = True
            break
        outward_last = outward

    edges = sampler.edges_s(codes)
    spacing = np.diff(np.concatenate((edges, [edges[0] + period])))
    result.update(codes=codes, step_counts=step, spacing_s=spacing, spacing_error_s=spacing - period / 4)
    return result
