"""Tuning curves, the lock transient and the phase noise by source, as small PNGs in doc/plots."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import loop as model_loop  # noqa: E402
from model import noise as model_noise  # noqa: E402
from model import params as model_params  # noqa: E402
from wimquad import measure, spice  # noqa: E402
from wimquad.raw import read_raw  # noqa: E402

PLOTS = spice.ROOT / "doc" / "plots"


def save(figure, name):
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path)
    plt.close(figure)
    return path


def parameters(corner):
    """The model bench's parameter file of this corner, from its own block fits and noise runs."""
    path = spice.ROOT / "build" / "bench" / "model" / corner / "parameters.json"
    if not path.exists():
        raise SystemExit(f"plots: {path} does not exist; run make model CORNER={corner} first")
    return model_params.load(path)


def tuning(corner):
    """Tuning curves of the eight bands from the model bench's block fits."""
    p = parameters(corner)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for band, curve in sorted(p.bands.items()):
        volts = np.linspace(curve.x[0], curve.x[-1], 60)
        axes.plot(volts, [curve(v) / 1e9 for v in volts], linewidth=1, label=f"band {band}")
        axes.plot(curve.x, np.asarray(curve.y) / 1e9, "o", markersize=2.5, color=axes.lines[-1].get_color())
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    axes.axvspan(0.3 * p.vcore, 0.7 * p.vcore, color="0.95", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves at {corner}, drawn ring with its extracted wiring", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    return save(figure, f"tuning_{corner}.png")


def phase_noise(corner, n=32):
    """Output phase noise of each source at one rate, from the model (an estimate)."""
    p = parameters(corner)
    band, vctrl = model_loop.lock_point(p, n)
    offsets = np.logspace(4, np.log10(50e6), 200)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    parts = model_noise.sources(p, n, band, vctrl, offsets)
    for name, psd in parts.items():
        axes.semilogx(offsets, 10 * np.log10(psd / 2), linewidth=1, label=name)
    axes.semilogx(offsets, 10 * np.log10(sum(parts.values()) / 2), "k", linewidth=1.5, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {n / 10:.1f} GHz, {corner}, model estimate", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    return save(figure, f"phase_noise_{corner}.png")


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
    parser.add_argument("--only", choices=("tuning", "lock", "noise"), default=None)
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    if args.only in (None, "tuning"):
        print(tuning(args.corner))
    if args.only in (None, "lock"):
        print(lock_transient(args.corner))
    if args.only in (None, "noise"):
        print(phase_noise(args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
