"""Tuning curves and the lock transient at the typical corner, as small PNGs in doc/plots."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wimquad import measure, osc, spice  # noqa: E402
from wimquad.raw import read_raw  # noqa: E402

PLOTS = spice.ROOT / "doc" / "plots"
SHARES = (0.3, 0.4, 0.5, 0.6, 0.7)


def save(figure, name):
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path)
    plt.close(figure)
    return path


def tuning(corner):
    """From the oscillator bench's own runs where they exist, else from a new sweep."""
    setting = spice.setting("plots", corner)
    runs = spice.ROOT / "build" / "bench" / "osc" / corner
    shares = osc.SHARES
    if all((runs / f"osc_b{band}_v{index}.raw").exists() for band in osc.BANDS for index in range(len(shares))):
        frequencies = {(band, round(share * setting.vcore, 4)): osc.ring_frequency(runs / f"osc_b{band}_v{index}.raw")
                       for band in osc.BANDS for index, share in enumerate(shares)}
    else:
        shares = SHARES
        frequencies, _ = osc.sweep(setting, shares=shares)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for band in osc.BANDS:
        volts = [share * setting.vcore for share in shares]
        values = [frequencies[(band, round(v, 4))] / 1e9 for v in volts]
        axes.plot(volts, values, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves, schematic, {corner} corner (oscillator bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    return save(figure, f"tuning_{corner}.png")


def lock_transient(corner):
    """The whole transistor run where it exists, else the settling run of the two-run form."""
    folder = spice.ROOT / "build" / "bench" / "loop" / corner
    whole = folder / "main" / "loop.raw"
    settling = folder / "settling" / "settling.raw"
    if whole.exists():
        data, fb_name = read_raw(whole), "v(xpll.fb)"
        title = f"Lock from a 1 ns phase error, whole transistor loop, schematic, {corner}"
    elif settling.exists():
        data, fb_name = read_raw(settling), "v(fb)"
        title = f"Lock from a 1 ns phase error, settling run (ring and dividers behavioural), {corner}"
    else:
        raise SystemExit(f"plots: neither {whole} nor {settling} exists; run the loop bench first")
    time = data["time"]
    setting = spice.setting("plots", corner)
    ref = measure.crossings(time, data["v(ref)"], setting.vcore / 2, +1)
    fb = measure.crossings(time, data[fb_name], setting.vcore / 2, +1)
    errors, _, _ = measure.phase_errors(ref, fb)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=90, sharex=True)
    upper.plot(time * 1e6, data["v(vctrl)"], linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    keep = np.isfinite(errors)
    lower.plot(ref[keep] * 1e6, errors[keep] * 1e12, marker=".", linewidth=0.6)
    lower.axhspan(-50, 50, color="0.9", zorder=0)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    return save(figure, f"lock_{corner}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", choices=("tuning", "lock"), default=None)
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if args.only in (None, "tuning"):
        print(tuning(args.corner))
    if args.only in (None, "lock"):
        print(lock_transient(args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
