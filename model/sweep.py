"""Trim sweeps on the model: mismatch seeds, and sclk near commensurate points."""
import argparse
import copy
import sys

import numpy as np

from model import params, trim

RATES = (24, 28, 32)
LIMIT_S = 2e-12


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("kind", choices=("seeds", "sclk"))
    parser.add_argument("--params", help="parameter file; the nominal values without it")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--step-ps", type=float, help="trim step in ps, linear, in place of the file's table")
    args = parser.parse_args(argv)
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

    rows = sclk(p)
    for outcome in ("pass", "flag", "wrong"):
        print(f"sclk_{outcome} = {sum(row[2] == outcome for row in rows)}")
    for frequency, n, outcome, worst, cause in rows:
        if outcome != "pass":
            print(f"case = {frequency / 1e6:.4f} MHz, N {n}, {outcome}, {worst * 1e12:.2f} ps {cause}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
