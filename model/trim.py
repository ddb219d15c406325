"""Phase sampling, code-density counting and the trim decisions on the model."""
import numpy as np

UPDATE = 16384
DECISION_UPDATES = 4
CHECK_UPDATES = 16
END = 31
STEP_MOVE = 16
DECISION_LIMIT = 128

# least and largest step in counts of one decision: 15 ps over 31 codes, and 2 ps
STEP_BOUNDS = {24: (76, 315), 28: (89, 367), 32: (102, 419)}


def _codes(codes):
    codes = np.asarray(codes, dtype=int)
    if codes.shape != (4,) or np.any(np.abs(codes) > END):
        raise ValueError("four codes from -31 to +31 are needed")
    return codes


class PhaseSampler:
    """Four samplers on c0, c90, c180 and c270, clocked together by sclk.

    Sample k is taken at k / sclk_hz plus the sclk jitter (rms, Gaussian, one
    draw a sample shared by all four), and sampler i adds its own aperture
    offset. Phase i rises at i T/4 plus its untrimmed offset plus the delay
    of its code, and stays high for its duty share of T."""

    def __init__(self, p, rate_hz, sclk_hz, seed=1):
        if not rate_hz > 0 or not sclk_hz > 0:
            raise ValueError("rate and sclk must be positive")
        self.p = p
        self.period = 1.0 / rate_hz
        self.ratio = rate_hz / sclk_hz
        self.random = np.random.default_rng(seed)
        self._phase = self.random.uniform()
        self._last = None

    def edges_s(self, codes):
        codes = _codes(codes)
        return np.array([k * self.period / 4 + self.p.phase_offset_s[k] + self.p.code_delay(k, codes[k])
                         for k in range(4)])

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

        # the ring phase of each instant kept in cycles, so long runs keep their resolution
        cycles = self._phase + np.arange(count) * self.ratio
        self._phase = float(np.mod(self._phase + count * self.ratio, 1.0))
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
    if words.ndim != 1 or words.size == 0:
        raise ValueError("no words to count")
    high = [(words >> k) & 1 for k in range(4)]
    return np.array([int(np.count_nonzero(high[k] & (1 - high[(k + 1) % 4]))) for k in range(4)])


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
