"""Trim sweeps on the model: mismatch seeds, sclk at and beside commensurate points, and the teeth of the sclk spread."""
import argparse
import copy
import math
import os
import re
import sys
import time
from collections import Counter
from fractions import Fraction
from multiprocessing import Pool

import numpy as np

from model import params, trim

RATES = (24, 28, 32)
LIMIT_S = 2e-12
BIAS_LIMIT_S = 0.5e-12

# residuals are judged at 1 fs, so a trim left exactly two 1 ps codes off is not counted over
RESOLUTION_S = 1e-15

SCLK_LOW_HZ = 95.5e6
SCLK_HIGH_HZ = 98.5e6
LARGEST_DENOMINATOR = 64
SMALL_DENOMINATOR = 7
READINGS = (4, 16, 64)
BESIDE_PPM = (-1.0, -0.1, 0.1, 1.0)
SCLK_WINDOW = 2 ** 17
ZONES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "ctrl_zones.svh")

# the datasheet's sclk spread, and the unequal spacings the sclk runs trim
SPREAD_PPM = 300.0
MODULATION_HZ = 31.5e3
OFFSETS_PS = ((0.0, 3.0, 0.0, 0.0), (0.0, 2.0, -3.0, 1.0), (0.0, -3.0, 1.0, 4.0))
ENDINGS = ("quiet", "pair", "budget")
OUTCOMES = ENDINGS + ("timeout", "range", "step")

# teeth of the spread: denominators, reach beyond the spread, and teeth screened for each q above EVERY
TEETH_LARGEST = 24
TEETH_EVERY = 2
TEETH_MARGIN_PPM = 100.0
TEETH_SAMPLE = 250
TEETH_OTHERS = 200

# linear steps across the corners, and a repeating uneven step within the drawn buffer's rising-edge range
STEP_TABLES_PS = ((0.5,), (0.66,), (1.0,), (1.21, 0.20, 0.70, 0.65))


def with_mismatch(p, seed, offset_rms_s, aperture_rms_s):
    """A copy of p with the untrimmed phase offsets and sampler apertures drawn
    from the seed, added to those already in p."""
    draw = np.random.default_rng(seed)
    q = copy.copy(p)
    q.phase_offset_s = p.phase_offset_s + draw.normal(0.0, offset_rms_s, 4)
    q.aperture_s = p.aperture_s + draw.normal(0.0, aperture_rms_s, 4)
    return q


def code_table(steps_ps):
    """Delays of codes -31 to +31, the same for the four phases, rising from
    code 0 by the given steps in turn and repeating."""
    steps = np.asarray(steps_ps, dtype=float).ravel() * 1e-12
    if steps.size == 0 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError("trim steps must be positive numbers")
    rise = steps[np.arange(-31, 31) % steps.size]
    delay = np.concatenate(([0.0], np.cumsum(rise)))
    return np.tile(delay - delay[31], (4, 1))


def table_name(steps_ps):
    return "/".join(f"{step:.2f}" for step in steps_ps)


def _trim_seed(task):
    p, n, seed, sclk_hz, offset_rms_s, aperture_rms_s = task
    start = time.process_time()
    q = with_mismatch(p, seed, offset_rms_s, aperture_rms_s)
    result = trim.run_trim(q, n * p.ref_hz, sclk_hz, seed=seed)
    worst = float(np.max(np.abs(result["spacing_error_s"])))
    return (result["cause"] if result["fail"] else result["ending"], worst, result["updates_used"],
            time.process_time() - start)


def residual_figures(worst_s):
    """Median, 95th percentile and largest of the per-trim worst spacing errors."""
    worst = np.asarray(worst_s, dtype=float)
    if worst.ndim != 1 or worst.size == 0 or not np.all(np.isfinite(worst)) or np.any(worst < 0):
        raise ValueError("no residuals to sum up")
    return float(np.median(worst)), float(np.percentile(worst, 95)), float(worst.max())


# an sclk that ctrl's zones allow at every rate, 409 ppm from 133/4 and 426 ppm from a ratio
# of q = 9 at 3.2 GHz and farther from every other ratio p/q with q up to 10, so the seeds
# judge the counting noise and the step alone
SEEDS_SCLK_HZ = 96.28e6


def seeds(p, tables, count=300, rates=RATES, sclk_hz=SEEDS_SCLK_HZ, offset_rms_s=3e-12, aperture_rms_s=0.2e-12,
          jobs=2):
    """Trims of count mismatch seeds at every rate and trim step table. One
    row a condition, with the outcomes of its trims by ending or cause, the
    residual figures of the trims that ended done and the CPU seconds spent."""
    conditions, tasks = [], []
    for name, table in tables.items():
        q = copy.copy(p)
        q.code_delay_s = table
        for n in rates:
            conditions.append((name, n))
            tasks += [(q, n, seed, sclk_hz, offset_rms_s, aperture_rms_s) for seed in range(1, count + 1)]

    if jobs > 1:
        with Pool(jobs) as pool:
            outcomes = pool.map(_trim_seed, tasks, chunksize=10)
    else:
        outcomes = [_trim_seed(task) for task in tasks]

    rows = []
    for index, (name, n) in enumerate(conditions):
        mine = outcomes[index * count:(index + 1) * count]
        row = {"table": name, "rate": n, "trims": count, "cpu_s": sum(outcome[3] for outcome in mine)}
        for outcome in OUTCOMES:
            row[outcome] = sum(1 for kind, *_ in mine if kind == outcome)
        done = [worst for kind, worst, *_ in mine if kind in ENDINGS]
        row["median_s"], row["p95_s"], row["worst_s"] = residual_figures(done) if done else (None,) * 3
        row["over_limit"] = sum(1 for worst in done if worst > LIMIT_S)
        row["updates_median"] = float(np.median([outcome[2] for outcome in mine]))
        rows.append(row)
    return rows


def ratios(n, largest=LARGEST_DENOMINATOR, low_hz=SCLK_LOW_HZ, high_hz=SCLK_HIGH_HZ, ref_hz=1e8):
    """Every ratio p/q of ring to sclk frequency, q up to largest, with sclk in the range."""
    if largest < 1 or not 0 < low_hz < high_hz:
        raise ValueError("a positive denominator and an sclk range are needed")
    ring = n * ref_hz
    found = set()
    for q in range(1, largest + 1):
        for p in range(math.ceil(q * ring / high_hz), math.floor(q * ring / low_hz) + 1):
            found.add(Fraction(p, q))
    return sorted(found)


def teeth(n, largest=TEETH_LARGEST, spread_ppm=SPREAD_PPM, modulation_hz=MODULATION_HZ,
          margin_ppm=TEETH_MARGIN_PPM, low_hz=SCLK_LOW_HZ, high_hz=SCLK_HIGH_HZ, ref_hz=1e8):
    """Teeth and half-teeth of every ratio p/q with q up to largest: the mean
    sclk frequencies offset from the ratio's by k/2 times f_m / (q f_ring),
    out to the spread plus the margin, that lie in the range. Rows of ratio,
    offset in ppm and sclk frequency, in rising sclk."""
    if not 0 <= spread_ppm < 1e5 or not margin_ppm >= 0 or not 0 < modulation_hz < low_hz:
        raise ValueError("a spread, a margin and a modulation frequency are needed")
    ring = n * ref_hz
    reach = (spread_ppm + margin_ppm) * 1e-6

    # a ratio just outside the range can still put teeth inside it
    found = []
    for ratio in ratios(n, largest, low_hz * (1 - reach), high_hz * (1 + reach), ref_hz):
        half = modulation_hz / (2 * ratio.denominator * ring)
        last = math.floor(reach / half * (1 + 1e-12))
        for k in range(-last, last + 1):
            sclk_hz = ring / float(ratio) * (1 + k * half)
            if low_hz <= sclk_hz <= high_hz:
                found.append((ratio, k * half * 1e6, sclk_hz))
    return sorted(found, key=lambda row: row[2])


def sampled_spacing_s(p, sampler, codes=(0, 0, 0, 0)):
    """Spacings that an sclk unrelated to the ring reads: from each phase's
    edge, less its sampler's aperture, to the next."""
    point = sampler.edges_s(codes) - p.aperture_s
    return np.mod(np.diff(np.append(point, point[0] + sampler.period)), sampler.period)


def reading_bias_s(p, n, sclk_hz, seed=1, readings=READINGS):
    """Worst spacing error of one reading of each length at zero codes, the
    readings taken from the start of one run of words without counting noise."""
    readings = tuple(readings)
    if not readings or any(r < 1 for r in readings) or list(readings) != sorted(set(readings)):
        raise ValueError("readings must be rising counts of updates")
    sampler = trim.PhaseSampler(p, n * p.ref_hz, sclk_hz, seed)
    expected = sampled_spacing_s(p, sampler)
    total = np.zeros(4)
    worst = []
    for update in range(1, readings[-1] + 1):
        total += trim.pair_counts(sampler.words((0, 0, 0, 0), trim.UPDATE))
        if update in readings:
            read = total / (update * trim.UPDATE) * sampler.period
            worst.append(float(np.max(np.abs(read - expected))))
    return worst


def zone_counts(path=ZONES):
    """SCLK count ranges that ctrl refuses at each rate, read from the zone
    include file."""
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"function automatic logic sclk_in_zone\b(.*?)endfunction", text, re.S)
    if not found:
        raise ValueError(f"no sclk_in_zone function in {path}")
    zones = {}
    for rate, body in re.findall(r"6'd(\d+):\s*sclk_in_zone\s*=(.*?);", found.group(1), re.S):
        zones[int(rate)] = []
        if body.strip() == "1'b0":
            continue
        for term in body.split("||"):
            pair = re.fullmatch(r"\(count >= 18'd(\d+) && count <= 18'd(\d+)\)", term.strip())
            if not pair:
                raise ValueError(f"garbled zone {term.strip()!r} at rate {rate}")
            zones[int(rate)].append((int(pair.group(1)), int(pair.group(2))))
    if set(zones) != set(RATES) or any(low > high for ranges in zones.values() for low, high in ranges):
        raise ValueError(f"zones for rates {sorted(zones)} in {path}")
    return zones


def sclk_count(sclk_hz, ref_hz=1e8):
    """ctrl's SCLK count over its window, the spread averaged out."""
    return math.floor(sclk_hz / ref_hz * SCLK_WINDOW)


def refused(zones, n, sclk_hz, ref_hz=1e8):
    count = sclk_count(sclk_hz, ref_hz)
    return any(low <= count <= high for low, high in zones[n])


def spread(p, spread_ppm, modulation_hz=MODULATION_HZ):
    q = copy.copy(p)
    q.sclk_spread_ppm = spread_ppm
    q.sclk_modulation_hz = modulation_hz
    return q


def with_offsets(p, offsets_ps):
    q = copy.copy(p)
    q.phase_offset_s = p.phase_offset_s + np.asarray(offsets_ps, dtype=float) * 1e-12
    return q


_shared = {}


def _share(p):
    _shared["p"] = p


def _bias_job(job):
    n, ratio, index = job
    p = with_offsets(_shared["p"], OFFSETS_PS[index % len(OFFSETS_PS)])
    return reading_bias_s(p, n, n * p.ref_hz / ratio, seed=index + 1)


def bias_table(p, processes=2):
    """Reading bias at every exact ratio of the range, each ratio with one of
    the unequal spacing sets in turn. Returns rows of rate, ratio and the
    worst error of each reading."""
    jobs = [(n, float(ratio), index) for n in RATES for index, ratio in enumerate(ratios(n))]
    fractions = {(n, float(ratio)): ratio for n in RATES for ratio in ratios(n)}
    pool = Pool(processes, initializer=_share, initargs=(p,))
    worst = pool.map(_bias_job, jobs, chunksize=8)
    pool.close()
    pool.join()
    return [(n, fractions[(n, ratio)], bias) for (n, ratio, _), bias in zip(jobs, worst)]


def sclk_cases(largest=LARGEST_DENOMINATOR, beside_ppm=BESIDE_PPM):
    """Every exact ratio of the range at each rate, and the points beside it."""
    cases = []
    for n in RATES:
        for index, ratio in enumerate(ratios(n, largest)):
            for beside in (0.0,) + tuple(beside_ppm):
                cases.append((n, ratio, beside, index))
    return cases


def _trim_job(job):
    n, ratio, beside, index = job
    p = with_offsets(_shared["p"], OFFSETS_PS[index % len(OFFSETS_PS)])
    sclk_hz = n * p.ref_hz / float(ratio) * (1 + beside * 1e-6)
    if refused(_shared["zones"], n, sclk_hz, p.ref_hz):
        return {"ending": "refused", "cause": "sclk_ratio", "worst_s": None}
    result = trim.run_trim(p, n * p.ref_hz, sclk_hz, seed=index + 1)
    return {"ending": result["ending"] if result["done"] else "fail", "cause": result["cause"],
            "worst_s": float(np.max(np.abs(result["spacing_error_s"])))}


def _share_sclk(p, zones):
    _shared["p"] = p
    _shared["zones"] = zones


def sclk(p, cases, zones, processes=2):
    """A full trim at each case, or ctrl's refusal where the SCLK count lies in
    a zone. Returns one result a case."""
    pool = Pool(processes, initializer=_share_sclk, initargs=(p, zones))
    results = pool.map(_trim_job, cases, chunksize=4)
    pool.close()
    pool.join()
    return results


def _screen_job(job):
    n, ratio, offset_ppm, index = job
    p = with_offsets(_shared["p"], OFFSETS_PS[index % len(OFFSETS_PS)])
    sclk_hz = n * p.ref_hz / float(ratio) * (1 + offset_ppm * 1e-6)
    return reading_bias_s(p, n, sclk_hz, seed=index + 1, readings=READINGS[-1:])[0]


def teeth_sweep(p, zones, largest=TEETH_LARGEST, every=TEETH_EVERY, sample=TEETH_SAMPLE, others=TEETH_OTHERS,
                seed=1, processes=2):
    """Teeth of p's sclk spread at every rate: all those of ratios with q up
    to every, and a sample of each larger q. Each tooth that ctrl does not
    refuse is read for 64 updates at zero codes, and trimmed in full if the
    reading is biased by more than 0.5 ps. A sample of the others is trimmed
    as well. Returns the counts, the screened cases with their bias, and the
    trimmed cases with their results."""
    if not 1 <= every <= largest or sample < 0 or others < 0:
        raise ValueError("every must lie from 1 to largest, and the samples must not be negative")
    cases = [(n, ratio, offset_ppm, index) for n in RATES for index, (ratio, offset_ppm, _) in
             enumerate(teeth(n, largest, p.sclk_spread_ppm, p.sclk_modulation_hz, ref_hz=p.ref_hz))]
    draw = np.random.default_rng(seed)

    # all teeth of small q, a sample of each larger q
    by_denominator = {}
    for case in cases:
        by_denominator.setdefault(case[1].denominator, []).append(case)
    chosen = []
    for q, mine in sorted(by_denominator.items()):
        picked = range(len(mine)) if q <= every else sorted(draw.choice(len(mine), min(sample, len(mine)),
                                                                        replace=False))
        chosen += [mine[i] for i in picked]
    open_cases = [case for case in chosen
                  if not refused(zones, case[0], case[0] * p.ref_hz / float(case[1]) * (1 + case[2] * 1e-6),
                                 p.ref_hz)]

    pool = Pool(processes, initializer=_share_sclk, initargs=(p, zones))
    bias = pool.map(_screen_job, open_cases, chunksize=8)

    # every biased tooth, and a sample of the others
    over = [case for case, worst in zip(open_cases, bias) if worst > BIAS_LIMIT_S]
    rest = [case for case, worst in zip(open_cases, bias) if worst <= BIAS_LIMIT_S]
    picked = draw.choice(len(rest), min(others, len(rest)), replace=False) if rest else []
    trimmed = over + [rest[i] for i in sorted(picked)]
    results = pool.map(_trim_job, trimmed, chunksize=2)
    pool.close()
    pool.join()
    return {"listed": len(cases), "chosen": len(chosen), "refused": len(chosen) - len(open_cases),
            "screened": list(zip(open_cases, bias)), "over": len(over), "trimmed": list(zip(trimmed, results))}


def summary(results):
    """Counts of silent wrong trims, other trims beyond the limit, endings and
    causes, and the worst residual of the trims that ended done."""
    if not results:
        raise ValueError("no results")
    done = [r for r in results if r["ending"] not in ("fail", "refused")]
    wrong = sum(r["worst_s"] > LIMIT_S + RESOLUTION_S for r in done)
    beyond = sum(r["ending"] == "fail" and r["worst_s"] > LIMIT_S + RESOLUTION_S for r in results)
    endings = Counter(r["ending"] for r in results)
    causes = Counter(r["cause"] for r in results if r["cause"])
    worst = max((r["worst_s"] for r in done), default=None)
    return {"cases": len(results), "silent_wrong": wrong, "fail_beyond": beyond, "endings": dict(endings),
            "causes": dict(causes), "worst_s": worst}


def print_summary(label, figures):
    print(f"{label}_cases = {figures['cases']}")
    print(f"{label}_silent_wrong = {figures['silent_wrong']}")
    print(f"{label}_fail_beyond_2ps = {figures['fail_beyond']}")
    for ending, number in sorted(figures["endings"].items()):
        print(f"{label}_ending_{ending} = {number}")
    for cause, number in sorted(figures["causes"].items()):
        print(f"{label}_cause_{cause} = {number}")
    worst = "none" if figures["worst_s"] is None else f"{figures['worst_s'] * 1e12:.3f}"
    print(f"{label}_worst_done_ps = {worst}")


def print_teeth(label, figures, worst_count=8):
    screened = figures["screened"]
    print(f"{label}_teeth_listed = {figures['listed']}")
    print(f"{label}_teeth_chosen = {figures['chosen']}")
    print(f"{label}_teeth_refused = {figures['refused']}")
    print(f"{label}_teeth_screened = {len(screened)}")
    print(f"{label}_teeth_over_0.5ps = {figures['over']}")
    if screened:
        (n, ratio, offset_ppm, _), bias = max(screened, key=lambda row: row[1])
        print(f"{label}_worst_bias_ps = {bias * 1e12:.2f} at {n / 10:.1f} GHz, {ratio} {offset_ppm:+.3f} ppm")
    trims = [result for _, result in figures["trimmed"]]
    if not trims:
        print(f"{label}_trims = 0")
        return
    print(f"{label}_trims = {len(trims)}")
    print_summary(label, summary(trims))
    read_bias = dict(screened)
    print(f"{'q':>3} {'screened':>8} {'over_0.5ps':>10} {'trims':>5} {'silent_wrong':>12} {'worst_bias_ps':>13} "
          f"{'worst_done_ps':>13}")
    for q in sorted({case[1].denominator for case, _ in screened}):
        read = [worst for case, worst in screened if case[1].denominator == q]
        mine = [result for case, result in figures["trimmed"] if case[1].denominator == q]
        done = [result["worst_s"] for result in mine if result["ending"] in ENDINGS]
        wrong = sum(residual > LIMIT_S + RESOLUTION_S for residual in done)
        largest = f"{max(done) * 1e12:.3f}" if done else "none"
        print(f"{q:>3} {len(read):>8} {sum(bias > BIAS_LIMIT_S for bias in read):>10} {len(mine):>5} {wrong:>12} "
              f"{max(read) * 1e12:>13.2f} {largest:>13}")
    for case, result in sorted(figures["trimmed"], key=lambda row: -row[1]["worst_s"])[:worst_count]:
        n, ratio, offset_ppm, _ = case
        print(f"{label}_worst {n / 10:.1f} GHz {ratio} {offset_ppm:+.3f} ppm: bias {read_bias[case] * 1e12:.2f} ps, "
              f"{result['ending']} {result['cause'] or '-'}, residual {result['worst_s'] * 1e12:.3f} ps")


def print_seeds(rows):
    print(f"{'rate_ghz':>8} {'step_ps':>20} {'trims':>5} {'timeout':>7} {'range':>5} {'step':>4} {'quiet':>5} "
          f"{'pair':>4} {'budget':>6} {'updates':>7} {'median_ps':>9} {'p95_ps':>6} {'worst_ps':>8} {'over_2ps':>8}")
    for row in rows:
        figures = [f"{row[key] * 1e12:.2f}" if row[key] is not None else "none"
                   for key in ("median_s", "p95_s", "worst_s")]
        print(f"{row['rate'] / 10:>8.1f} {row['table']:>20} {row['trims']:>5} {row['timeout']:>7} {row['range']:>5} "
              f"{row['step']:>4} {row['quiet']:>5} {row['pair']:>4} {row['budget']:>6} {row['updates_median']:>7.0f} "
              f"{figures[0]:>9} {figures[1]:>6} {figures[2]:>8} {row['over_limit']:>8}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("kind", choices=("seeds", "sclk", "bias", "teeth"))
    parser.add_argument("--params", help="parameter file; the nominal values without it")
    parser.add_argument("--count", type=int, default=300)
    parser.add_argument("--step-ps", action="append",
                        help="trim steps in ps, comma-separated and repeating from code 0, in place of the "
                             "standard tables (seeds) or the file's table (sclk); may be given more than once")
    parser.add_argument("--spread-ppm", type=float, nargs="+", default=[SPREAD_PPM],
                        help="peak sclk spread; bias takes several")
    parser.add_argument("--modulation-hz", type=float, default=MODULATION_HZ)
    parser.add_argument("--largest", type=int, default=TEETH_LARGEST, help="largest denominator of the teeth")
    parser.add_argument("--every", type=int, default=TEETH_EVERY,
                        help="denominator up to which every tooth is screened; teeth above it are sampled")
    parser.add_argument("--sample", type=int, default=TEETH_SAMPLE, help="teeth screened for each q above --every")
    parser.add_argument("--others", type=int, default=TEETH_OTHERS, help="trims at teeth read within 0.5 ps")
    parser.add_argument("--seed", type=int, default=1, help="seed of the teeth samples")
    parser.add_argument("--jobs", type=int, default=2, help="worker processes")
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be positive")
    if args.jobs < 1:
        parser.error("--jobs must be positive")
    p = params.load(args.params) if args.params else params.nominal()
    steps = [tuple(float(value) for value in text.split(",")) for text in args.step_ps or []]
    print(f"corner = {p.corner}")

    if args.kind == "seeds":
        if steps:
            tables = {table_name(table): code_table(table) for table in steps}
        elif args.params:
            tables = {p.trim_source: p.code_delay_s}
        else:
            tables = {table_name(table): code_table(table) for table in STEP_TABLES_PS}
        start = time.process_time()
        rows = seeds(p, tables, args.count, jobs=args.jobs)
        print(f"seeds = {args.count}")
        print_seeds(rows)
        timeouts = sum(row["timeout"] for row in rows)
        over = sum(row["over_limit"] for row in rows)
        print(f"timeouts = {timeouts}")
        print(f"residual_over_2ps = {over}")
        print(f"cpu_s = {time.process_time() - start + sum(row['cpu_s'] for row in rows):.0f}")
        return 1 if timeouts or over else 0

    if steps:
        p.code_delay_s = code_table(steps[0])
    print(f"trim_source = {p.trim_source}")
    start = cpu_s()

    if args.kind == "bias":
        for spread_ppm in args.spread_ppm:
            rows = bias_table(spread(p, spread_ppm, args.modulation_hz), args.jobs)
            for label, low, high in (("small", 1, SMALL_DENOMINATOR), ("large", SMALL_DENOMINATOR + 1, None)):
                for n in RATES:
                    picked = [row for row in rows if row[0] == n and low <= row[1].denominator <= (high or 1 << 30)]
                    worst = [max(row[2][k] for row in picked) for k in range(len(READINGS))]
                    over = sum(max(row[2]) > BIAS_LIMIT_S for row in picked)
                    place = max(picked, key=lambda row: row[2][0])[1]
                    print(f"bias spread {spread_ppm:g} ppm at {args.modulation_hz / 1e3:g} kHz, q {label}, N {n}: "
                          + ", ".join(f"{r} updates {w * 1e12:.2f} ps" for r, w in zip(READINGS, worst))
                          + f", {over} of {len(picked)} over 0.5 ps, worst of 4 at {place}")
        print(f"cpu_s = {cpu_s() - start:.0f}")
        return 0

    zones = zone_counts()
    if args.kind == "teeth":
        wrong = 0
        for spread_ppm in args.spread_ppm:
            print(f"teeth spread {spread_ppm:g} ppm at {args.modulation_hz / 1e3:g} kHz, q up to {args.largest}, "
                  f"every tooth to q = {min(args.every, args.largest)}, {args.sample} for each q above, seed {args.seed}")
            figures = teeth_sweep(spread(p, spread_ppm, args.modulation_hz), zones, args.largest,
                                  min(args.every, args.largest), args.sample, args.others, args.seed, args.jobs)
            print_teeth(f"teeth_{spread_ppm:g}ppm", figures)
            wrong += sum(result["ending"] in ENDINGS and result["worst_s"] > LIMIT_S + RESOLUTION_S
                         for _, result in figures["trimmed"])
        print(f"cpu_s = {cpu_s() - start:.0f}")
        return 1 if wrong else 0

    cases = sclk_cases()
    print(f"sclk_spread_ppm = {args.spread_ppm[0]:g}")
    print(f"sclk_modulation_khz = {args.modulation_hz / 1e3:g}")
    figures = summary(sclk(spread(p, args.spread_ppm[0], args.modulation_hz), cases, zones, args.jobs))
    print_summary("sclk", figures)
    small = [case for case in cases if case[1].denominator <= SMALL_DENOMINATOR]
    print_summary("unspread_small_q", summary(sclk(spread(p, 0.0), small, zones, args.jobs)))
    print(f"cpu_s = {cpu_s() - start:.0f}")
    return 1 if figures["silent_wrong"] else 0


def cpu_s():
    """CPU seconds of this process and of its finished pool workers."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


if __name__ == "__main__":
    sys.exit(main())
