"""Trim sweeps on the model: mismatch seeds, and sclk at and beside commensurate points."""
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

SCLK_LOW_HZ = 95.5e6
SCLK_HIGH_HZ = 98.5e6
LARGEST_DENOMINATOR = 64
SMALL_DENOMINATOR = 7
READINGS = (4, 16, 64)
BESIDE_PPM = (-1.0, -0.1, 0.1, 1.0)
SCLK_WINDOW = 2 ** 17
ZONES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "ctrl_zones.svh")

# the datasheet's sclk spread, and the unequal spacings the sclk runs trim
SPREAD_PPM = 1000.0
MODULATION_HZ = 31.5e3
OFFSETS_PS = ((0.0, 3.0, 0.0, 0.0), (0.0, 2.0, -3.0, 1.0), (0.0, -3.0, 1.0, 4.0))
PROCESSES = 2
PROCESS_LIMIT = 3


def with_mismatch(p, seed, offset_rms_s, aperture_rms_s):
    """A copy of p with the untrimmed phase offsets and sampler apertures drawn
    from the seed, added to those already in p."""
    draw = np.random.default_rng(seed)
    q = copy.copy(p)
    q.phase_offset_s = p.phase_offset_s + draw.normal(0.0, offset_rms_s, 4)
    q.aperture_s = p.aperture_s + draw.normal(0.0, aperture_rms_s, 4)
    return q


def seeds(p, count=200, sclk_hz=97.3e6, offset_rms_s=3e-12, aperture_rms_s=0.2e-12):
    """Worst spacing error at the pins after trim, over four spacings and the
    three rates, for each seed whose trims all ended done, and the failed
    trims by cause."""
    worst, failed = [], {}
    for seed in range(1, count + 1):
        q = with_mismatch(p, seed, offset_rms_s, aperture_rms_s)
        results = [trim.run_trim(q, n * p.ref_hz, sclk_hz, seed=seed) for n in RATES]
        causes = [result["cause"] for result in results if result["fail"]]
        for cause in causes:
            failed[cause] = failed.get(cause, 0) + 1
        if not causes:
            worst.append(max(np.max(np.abs(result["spacing_error_s"])) for result in results))
    return np.array(worst), failed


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


def bias_table(p, processes=PROCESSES):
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


def sclk(p, cases, zones, processes=PROCESSES):
    """A full trim at each case, or ctrl's refusal where the SCLK count lies in
    a zone. Returns one result a case."""
    pool = Pool(processes, initializer=_share_sclk, initargs=(p, zones))
    results = pool.map(_trim_job, cases, chunksize=4)
    pool.close()
    pool.join()
    return results


def summary(results):
    """Counts of silent wrong trims, other trims beyond the limit, endings and
    causes, and the worst residual of the trims that ended done."""
    if not results:
        raise ValueError("no results")
    done = [r for r in results if r["ending"] not in ("fail", "refused")]
    wrong = sum(r["worst_s"] > LIMIT_S for r in done)
    beyond = sum(r["ending"] == "fail" and r["worst_s"] > LIMIT_S for r in results)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("kind", choices=("seeds", "sclk", "bias"))
    parser.add_argument("--params", help="parameter file; the nominal values without it")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--step-ps", type=float, help="trim step in ps, linear, in place of the file's table")
    parser.add_argument("--spread-ppm", type=float, nargs="+", default=[SPREAD_PPM],
                        help="peak sclk spread; bias takes several")
    parser.add_argument("--modulation-hz", type=float, default=MODULATION_HZ)
    parser.add_argument("--processes", type=int, default=PROCESSES)
    args = parser.parse_args(argv)
    if not 1 <= args.processes <= PROCESS_LIMIT:
        parser.error(f"at most {PROCESS_LIMIT} processes")
    used = os.times()
    start = used.user + used.system + used.children_user + used.children_system
    p = params.load(args.params) if args.params else params.nominal()
    if args.step_ps:
        p.code_delay_s = np.tile(np.arange(-31, 32) * args.step_ps * 1e-12, (4, 1))
    print(f"corner = {p.corner}")
    print(f"trim_source = {p.trim_source}")

    if args.kind == "seeds":
        worst, failed = seeds(p, args.count)
        if worst.size == 0:
            print("worst_spacing_ps = none, every seed failed")
            return 1
        print(f"seeds = {args.count}")
        print(f"seeds_done = {worst.size}")
        for cause, number in sorted(failed.items()):
            print(f"trim_fail_{cause} = {number}")
        for share in (50, 90, 99, 100):
            print(f"worst_spacing_ps_p{share} = {np.percentile(worst, share) * 1e12:.3f}")
        print(f"seeds_over_2ps = {int(np.sum(worst > LIMIT_S))}")
        return 0

    if args.kind == "bias":
        for spread_ppm in args.spread_ppm:
            rows = bias_table(spread(p, spread_ppm, args.modulation_hz), args.processes)
            for label, low, high in (("small", 1, SMALL_DENOMINATOR), ("large", SMALL_DENOMINATOR + 1, None)):
                for n in RATES:
                    picked = [row for row in rows if row[0] == n and low <= row[1].denominator <= (high or 1 << 30)]
                    worst = [max(row[2][k] for row in picked) for k in range(len(READINGS))]
                    over = sum(max(row[2]) > BIAS_LIMIT_S for row in picked)
                    place = max(picked, key=lambda row: row[2][0])[1]
                    print(f"bias spread {spread_ppm:g} ppm at {args.modulation_hz / 1e3:g} kHz, q {label}, N {n}: "
                          + ", ".join(f"{r} updates {w * 1e12:.2f} ps" for r, w in zip(READINGS, worst))
                          + f", {over} of {len(picked)} over 0.5 ps, worst of 4 at {place}")
        print_cpu(start)
        return 0

    zones = zone_counts()
    cases = sclk_cases()
    print(f"sclk_spread_ppm = {args.spread_ppm[0]:g}")
    print(f"sclk_modulation_khz = {args.modulation_hz / 1e3:g}")
    print_summary("sclk", summary(sclk(spread(p, args.spread_ppm[0], args.modulation_hz), cases, zones,
                                       args.processes)))
    small = [case for case in cases if case[1].denominator <= SMALL_DENOMINATOR]
    print_summary("unspread_small_q", summary(sclk(p, small, zones, args.processes)))
    print_cpu(start)
    return 0


def print_cpu(start):
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system - start:.0f}")


if __name__ == "__main__":
    sys.exit(main())
