"""Trim sweeps on the model: mismatch seeds, and sclk near commensurate points."""
import argparse
import copy
import multiprocessing
import sys
import time

import numpy as np

from model import params, trim

RATES = (24, 28, 32)
LIMIT_S = 2e-12
ENDINGS = ("quiet", "pair", "budget")
OUTCOMES = ENDINGS + ("timeout", "range", "step")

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


def seeds(p, tables, count=300, rates=RATES, sclk_hz=97.3e6, offset_rms_s=3e-12, aperture_rms_s=0.2e-12,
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
        with multiprocessing.Pool(jobs) as pool:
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


def sclk_points(centres=(1e8 * 24 / 25, 1e8 * 28 / 29, 1e8 * 32 / 33), fine_ppm=1000, step_ppm=50):
    """97 MHz +-1.5% in 0.1% steps, and 50 ppm steps within fine_ppm of each
    centre. The centres are the ratios near 96.00, 96.55 and 96.97 MHz where
    the samples fall on a few points of the period at one rate."""
    coarse = 97e6 * (1 + np.arange(-15, 16) * 1e-3)
    fine = [centre * (1 + np.arange(-fine_ppm, fine_ppm + 1, step_ppm) * 1e-6) for centre in centres]
    return np.unique(np.concatenate([coarse] + fine))


def sclk(p, points=None, error_s=5e-12, seed=1):
    """Trim of a +5 ps c90 error at each sclk and rate, sorted into a pass
    (done within 2 ps), a flag (trim_fail) or a silent wrong trim."""
    points = sclk_points() if points is None else points
    q = copy.copy(p)
    q.phase_offset_s = p.phase_offset_s + np.array([0.0, error_s, 0.0, 0.0])
    rows = []
    for frequency in points:
        for n in RATES:
            result = trim.run_trim(q, n * p.ref_hz, frequency, seed=seed)
            worst = float(np.max(np.abs(result["spacing_error_s"])))
            if result["fail"]:
                outcome = "flag"
            elif worst <= LIMIT_S:
                outcome = "pass"
            else:
                outcome = "wrong"
            rows.append((float(frequency), n, outcome, worst, result["cause"]))
    return rows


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
    parser.add_argument("kind", choices=("seeds", "sclk"))
    parser.add_argument("--params", help="parameter file; the nominal values without it")
    parser.add_argument("--count", type=int, default=300)
    parser.add_argument("--step-ps", action="append",
                        help="trim steps in ps, comma-separated and repeating from code 0, in place of the "
                             "standard tables (seeds) or the file's table (sclk); may be given more than once")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be positive")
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
    rows = sclk(p)
    for outcome in ("pass", "flag", "wrong"):
        print(f"sclk_{outcome} = {sum(row[2] == outcome for row in rows)}")
    for frequency, n, outcome, worst, cause in rows:
        if outcome != "pass":
            print(f"case = {frequency / 1e6:.4f} MHz, N {n}, {outcome}, {worst * 1e12:.2f} ps {cause}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
