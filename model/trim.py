"""Phase sampling, code-density counting and the trim decisions on the model."""
import numpy as np

UPDATE = 16384
END = 31
STEP_MOVE = 16
LEVELS = (4, 16, 64)
UPDATE_BUDGET = 1024

# decisions at most at averaging 4 and 16 before the averaging rises anyway
LEVEL_DECISIONS = (32, 16)

# updates of each of the two step-learning readings
STEP_AVERAGING = 16

# words that count in pair i: phase i high, phase i+1 low
PAIR_WORDS = [[word for word in range(16) if (word >> i) & 1 and not (word >> ((i + 1) % 4)) & 1]
              for i in range(4)]

# spread check over ctrl's SCLK window: quadrant differences over a lag, gaps from an LFSR
SCLK_WINDOW = 2 ** 17
SPREAD_LAG = 384
SPREAD_SEED = 0xE1
SPREAD_BIN_TOP = 511
SPREAD_LEAST = 128

# least and largest step in counts per 65,536 samples: 15 ps over 31 codes, and 2 ps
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
    the seed. Both default to p's sclk_spread_ppm and sclk_modulation_hz.
    With independent set, every sample takes its ring phase at random, as
    from an sclk with no relation to the ring, and p's spread is left out."""

    def __init__(self, p, rate_hz, sclk_hz, seed=1, independent=False, spread_ppm=None,
                 modulation_hz=None):
        if independent and spread_ppm:
            raise ValueError("independent samples take no spread")
        if spread_ppm is None:
            spread_ppm = 0.0 if independent else getattr(p, "sclk_spread_ppm", 0.0)
        modulation_hz = getattr(p, "sclk_modulation_hz", 31.5e3) if modulation_hz is None else modulation_hz
        if not rate_hz > 0 or not sclk_hz > 0:
            raise ValueError("rate and sclk must be positive")
        if not 0.0 <= spread_ppm < 1e5:
            raise ValueError("spread must be from 0 to 100,000 ppm")
        if not 0.0 < modulation_hz <= sclk_hz / 64:
            raise ValueError("modulation must be positive and far below sclk")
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


def quadrants(words):
    """Quadrant of the ring period from each word's single pair bit, or -1 for a word
    with none or several."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("no words to read")
    words = words.astype(np.intp) & 15
    pair = words & ~(((words >> 1) | ((words & 1) << 3)) & 15)
    table = np.full(16, -1)
    table[[1, 2, 4, 8]] = [0, 1, 2, 3]
    return table[pair]


def spread_bins(words):
    """ctrl's spread check over the words of one SCLK window: the quadrant of one word
    against the one SPREAD_LAG words later, binned by their difference, with a gap of 1
    to 64 words from an 8-bit LFSR after each comparison. Bins stop at SPREAD_BIN_TOP."""
    quadrant = quadrants(words)
    bins = [0, 0, 0, 0]
    lfsr = SPREAD_SEED
    start = 0
    while start + SPREAD_LAG < quadrant.size:
        held, now = quadrant[start], quadrant[start + SPREAD_LAG]
        if held >= 0 and now >= 0:
            step = (now - held) % 4
            bins[step] = min(bins[step] + 1, SPREAD_BIN_TOP)
        lfsr = ((lfsr << 1) | (((lfsr >> 7) ^ (lfsr >> 5) ^ (lfsr >> 4) ^ (lfsr >> 3)) & 1)) & 0xFF
        start += SPREAD_LAG + (lfsr & 63) + 1
    return bins


def spread_missing(bins):
    """True where the check finds no spread: too few comparisons, or more than seven
    eighths of them in two neighbouring bins."""
    if len(bins) != 4 or any(isinstance(b, bool) or not isinstance(b, (int, np.integer)) or b < 0
                             for b in bins):
        raise ValueError("four bin counts are needed")
    total = sum(int(b) for b in bins)
    pair = max(int(bins[k]) + int(bins[(k + 1) % 4]) for k in range(4))
    return total < SPREAD_LEAST or 8 * pair > 7 * total


def window_samples(sclk_hz, ref_hz=1e8):
    """Samples that ctrl's SCLK window holds."""
    return int(np.floor(sclk_hz / ref_hz * SCLK_WINDOW))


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


def remove_common(codes):
    """Takes out the mean code, rounded toward zero, limited so that no code
    leaves the range."""
    total = int(codes.sum())
    common = total // 4 if total >= 0 else -((-total) // 4)
    common = min(max(common, int(codes.max()) - END), int(codes.min()) + END)
    return codes - common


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



def reading(counts, updates):
    """The four pair counts of one reading as integers, each at most the
    reading's sample count."""
    if isinstance(counts, (str, bytes)) or not hasattr(counts, "__len__") or len(counts) != 4:
        raise ValueError("four pair counts are needed")
    pairs = []
    for count in counts:
        if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
            raise ValueError(f"pair count {count!r} is not an integer")
        if not 0 <= count <= updates * UPDATE:
            raise ValueError(f"pair count {count} lies outside 0 to {updates * UPDATE}")
        pairs.append(int(count))
    return pairs


def late_counts(pairs, updates):
    """Four times each edge's offset from the mean edge, in counts, positive
    for a phase that comes late."""
    quarter = updates * UPDATE // 4
    error = [pair - quarter for pair in pairs]
    edge1 = error[0]
    edge2 = edge1 + error[1]
    edge3 = edge2 + error[2]
    total = edge1 + edge2 + edge3
    return [-total, 4 * edge1 - total, 4 * edge2 - total, 4 * edge3 - total]


def decision_class(move, last):
    """quiet, reversal or progress, from the applied moves and the sign of
    each phase's last applied move."""
    moving = [(m, l) for m, l in zip(move, last) if m != 0]
    if not moving:
        return "quiet"
    if all(l != 0 and m == -l for m, l in moving):
        return "reversal"
    return "progress"


class TrimLogic:
    """The trim decisions of ctrl, reading by reading."""

    def __init__(self, rate, codes=(0, 0, 0, 0)):
        if rate not in STEP_BOUNDS:
            raise ValueError(f"no step bounds for rate {rate!r}")
        self.rate = rate
        self.codes = _codes(codes).copy()
        self.done = False
        self.fail = False
        self.cause = ""
        self.ending = ""
        self.step = 0
        self.step_measured = None
        self.averaging = STEP_AVERAGING
        self.decisions = 0
        self.level_decisions = 0
        self.updates_used = 0
        self.last = np.zeros(4, dtype=int)
        self.best = None
        self.first = None
        self.outward_last = False
        self._step_base = None
        self._step_down = False

    @property
    def learning(self):
        return self.step_measured is None

    @property
    def updates(self):
        return 0 if self.done or self.fail else self.averaging

    def take(self, counts, discarded=False):
        if self.done or self.fail:
            raise RuntimeError("the trim has ended")
        pairs = reading(counts, self.averaging)
        if discarded:
            if not self.learning:
                self.updates_used += self.averaging
        elif self.learning:
            self._learn(pairs)
        else:
            self._decide(pairs)

    def _end(self, ending):
        self.done = True
        self.ending = ending

    def refuse(self, cause):
        self.fail = True
        self.cause = cause

    def _learn(self, pairs):
        spread = pairs[3] - pairs[0]
        if self._step_base is None:
            self._step_base = spread
            self._step_down = bool(self.codes[0] > 0)
            self.codes[0] += -STEP_MOVE if self._step_down else STEP_MOVE
            return

        self.codes[0] += STEP_MOVE if self._step_down else -STEP_MOVE
        change = self._step_base - spread if self._step_down else spread - self._step_base
        self.step_measured = change >> (3 + STEP_AVERAGING.bit_length() - 1)
        self.averaging = LEVELS[0]
        low, high = STEP_BOUNDS[self.rate]
        if self.step_measured < low >> 1:
            self.step = self.step_measured
            self.refuse("step")
        else:
            self.step = min(max(self.step_measured, low), high)

    def _decide(self, pairs):
        self.decisions += 1
        self.updates_used += self.averaging
        level = LEVELS.index(self.averaging)
        late = late_counts(pairs, self.averaging)
        band = self.step << (1 + 2 * level)

        # moves, clipped at the ends
        wanted = np.array([-1 if x > band else 1 if x < -band else 0 for x in late])
        outward = np.abs(self.codes + wanted) > END
        move = np.where(outward, 0, wanted)
        twice = bool(outward.any()) and self.outward_last
        self.outward_last = bool(outward.any())

        # score of the set just read
        score = None
        if self.averaging == LEVELS[-1]:
            score = max(abs(x) for x in late)
            if self.best is None or score < self.best[0]:
                self.best = (score, self.codes.copy())

        if twice:
            self.refuse("range")
            return

        if self.first is not None:
            first_score, first_codes = self.first
            if not score < first_score:
                self.codes = first_codes
            self._end("pair")
            return

        kind = decision_class(move, self.last)
        if kind == "quiet" and score is not None:
            self._end("quiet")
            return
        if kind == "reversal" and score is not None:
            self.first = (score, self.codes.copy())

        if move.any():
            self.codes = remove_common(self.codes + move)
            self.last = np.where(move != 0, move, self.last)
        self.level_decisions += 1
        if score is None and (kind != "progress" or self.level_decisions >= LEVEL_DECISIONS[level]):
            self.averaging = LEVELS[level + 1]
            self.level_decisions = 0

        if self.updates_used >= UPDATE_BUDGET:
            if self.best is None:
                self.refuse("timeout")
            else:
                self.codes = self.best[1].copy()
                self._end("budget")


def run_trim(p, rate_hz, sclk_hz, seed=1, mixed=0.0, codes=(0, 0, 0, 0), binomial=True):
    """Trims the four phases on the model with the decisions of the logic.
    Returns the codes, done or fail with its cause, the ending, the decisions
    and updates used, and the spacings at the pins against a quarter period."""
    rate = round(rate_hz / 1e8)
    if rate not in STEP_BOUNDS or abs(rate_hz - rate * 1e8) > 1e3:
        raise ValueError(f"no step bounds for {rate_hz:g} Hz")
    sampler = PhaseSampler(p, rate_hz, sclk_hz, seed)
    draw = np.random.default_rng((seed, 1)) if binomial else None
    period = 1.0 / rate_hz

    logic = TrimLogic(rate, codes)
    if spread_missing(spread_bins(sampler.words(logic.codes, window_samples(sclk_hz, p.ref_hz), mixed))):
        logic.refuse("sclk_spread")
    while not (logic.done or logic.fail):
        logic.take(update_counts(sampler, logic.codes, logic.updates, mixed, draw))

    edges = sampler.edges_s(logic.codes)
    spacing = np.diff(np.concatenate((edges, [edges[0] + period])))
    return {"done": logic.done, "fail": logic.fail, "cause": logic.cause, "ending": logic.ending,
            "decisions": logic.decisions, "updates_used": logic.updates_used,
            "step_measured": logic.step_measured, "step_counts": logic.step, "codes": logic.codes,
            "spacing_s": spacing, "spacing_error_s": spacing - period / 4}
