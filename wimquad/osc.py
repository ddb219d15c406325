"""Oscillator bench: tuning curves of the eight bands with the ring's real loads."""
import argparse
import math
import sys
from pathlib import Path

from wimquad import measure, spice
from wimquad.raw import read_raw

BANDS = range(8)
# usable vctrl as shares of vcore
SHARES = (0.3, 0.5, 0.7)
STOP = 7e-9
SETTLE = 2.5e-9
STEP = 4e-12
# band held while the temperature moves
DRIFT_BAND = 4


def trims(code=0):
    """Twos-complement bits of one trim code, bit 0 first."""
    value = code & 0x3F
    return [(value >> bit) & 1 for bit in range(6)]


def deck(setting, runs, title="oscillator tuning with its loads"):
    """One deck of transient runs, each a (name, band, vctrl[, temperature]) that writes name.raw.

    Runs at another temperature must come last.
    """
    trim_nodes = " ".join(f"trim{phase}_{bit}" for phase in range(4) for bit in range(6))
    lines = [
        title,
        *spice.includes(setting),
        "",
        "vdd vdd 0 {vdd}",
        "vcore vcore 0 {vcore}",
        "iiref 0 iref dc 50u",
        "riref iref 0 1meg",
        "vctrl vctrl 0 dc 0.6",
        "vband0 band0 0 dc 0",
        "vband1 band1 0 dc 0",
        "vband2 band2 0 dc 0",
        "",
        f"xosc vctrl iref ipump band0 band1 band2 {trim_nodes}",
        "+ c0 c90 c180 c270 half_p half_n vdd vcore 0 wimquad_osc",
    ]
    lines += [f"vtrim{phase}_{bit} trim{phase}_{bit} 0 dc 0" for phase in range(4) for bit in range(6)]
    lines += [
        "",
        "* pump idle on its bias, second divider, samplers with their clock held",
        "xpump 0 vcore 0 vcore 0 ipump vctrl vcore 0 pump",
        "xdiv4 half_p half_n quarter_p quarter_n vdd 0 div2",
        "cquarter_p quarter_p 0 10f",
        "cquarter_n quarter_n 0 10f",
        "xsclk 0 sclk_buf vcore 0 sclkdrv",
    ]
    for phase, pin in enumerate(("c0", "c90", "c180", "c270")):
        lines.append(f"xsample{phase} {pin} sclk_buf q{phase} vcore 0 sampler")
        lines.append(f"cload{phase} {pin} 0 60f")
    lines += [
        "",
        ".save v(xosc.ip) v(xosc.in) v(xosc.qp) v(xosc.qn) i(vdd) i(vcore)",
        ".options method=trap",
        ".control",
        "set filetype=binary",
    ]
    temperature = setting.temp
    for name, band, vctrl, *other in runs:
        if other and other[0] != temperature:
            temperature = other[0]
            lines.append(f"option temp={temperature:g}")
        bits = [(band >> bit) & 1 for bit in range(3)]
        for bit, level in enumerate(bits):
            lines.append(f"alter vband{bit} dc={level * setting.vcore:.4f}")
        lines.append(f"alter vctrl dc={vctrl:.4f}")
        lines.append(f"tran {STEP:.3g} {STOP:.3g}")
        lines.append(f"write {name}.raw v(xosc.ip) v(xosc.in) v(xosc.qp) v(xosc.qn) i(vdd) i(vcore)")
        lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_frequency(path, settle=SETTLE):
    data = read_raw(path)
    return measure.differential_frequency(
        data["time"], data["v(xosc.ip)"], data["v(xosc.in)"], after=settle
    )


def sweep(setting, bands=BANDS, shares=SHARES, extra=(), heated=()):
    """Frequency of every band at each vctrl.

    extra adds (band, vctrl) points and heated adds (band, vctrl, temperature) points,
    keyed (band, vctrl) and (band, vctrl, temperature).
    """
    runs = []
    for band in bands:
        for index, share in enumerate(shares):
            runs.append((f"osc_b{band}_v{index}", band, share * setting.vcore))
    for band, vctrl in extra:
        runs.append((f"osc_b{band}_x{vctrl:.3f}".replace(".", "p"), band, vctrl))
    for band, vctrl, temperature in heated:
        runs.append((f"osc_b{band}_x{vctrl:.3f}_t{temperature:g}".replace(".", "p"), band, vctrl, temperature))
    result = spice.run(deck(setting, runs), setting.folder, "osc")
    frequencies = {}
    for name, band, vctrl, *other in runs:
        key = (band, round(vctrl, 4), *other)
        try:
            frequencies[key] = ring_frequency(setting.folder / f"{name}.raw")
        except measure.MeasureError:
            frequencies[key] = math.nan
    return frequencies, result


def drift(volts, freqs, target):
    """vctrl at which a two-point tuning line reaches the target frequency."""
    (v0, v1), (f0, f1) = volts, freqs
    if not all(map(math.isfinite, (f0, f1))) or f1 <= f0:
        raise measure.MeasureError("the tuning line at the other temperature does not rise")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    args = parser.parse_args(argv)
    setting = spice.setting("osc", args.corner)
    low_v = SHARES[0] * setting.vcore
    high_v = SHARES[-1] * setting.vcore
    mid_v = SHARES[1] * setting.vcore
    extra = [(0, 0.0), (7, 0.0)]
    # band chosen at this corner's temperature, then the die heated or cooled to the other end
    other_temp = -40.0 if setting.temp > 60 else 105.0
    span = 0.08
    heated = [(DRIFT_BAND, mid_v - span, other_temp), (DRIFT_BAND, mid_v + span, other_temp)]
    frequencies, result = sweep(setting, extra=extra, heated=heated)

    failed = False
    bands = []
    for band in BANDS:
        low = frequencies[(band, round(low_v, 4))]
        mid = frequencies[(band, round(mid_v, 4))]
        high = frequencies[(band, round(high_v, 4))]
        for label, value in (("low", low), ("mid", mid), ("high", high)):
            if math.isnan(value):
                print(f"band {band}: no oscillation at the {label} vctrl", file=sys.stderr)
                failed = True
            else:
                spice.printed(f"f_b{band}_{label}_ghz", value / 1e9)
        if not failed:
            kvco = (high - low) / (high_v - low_v)
            spice.printed(f"kvco_b{band}_ghz_per_v", kvco / 1e9)
            spice.printed(f"kvco_b{band}_per_v", kvco / mid)
        bands.append((low, high))
    for band, vctrl in extra:
        value = frequencies[(band, round(vctrl, 4))]
        spice.printed(f"f_b{band}_vctrl0_ghz", 0.0 if math.isnan(value) else value / 1e9)
    stopped = sum(math.isnan(frequencies[(band, round(v, 4))]) for band, v in extra)
    spice.printed("stopped_at_vctrl0", stopped)
    target = frequencies[(DRIFT_BAND, round(mid_v, 4))]
    line = [frequencies[(band, round(v, 4), t)] for band, v, t in heated]
    moved = drift((mid_v - span, mid_v + span), line, target) - mid_v
    spice.printed("drift_temp_c", other_temp)
    spice.printed("drift_vctrl_mv", moved * 1e3)
    spice.printed("drift_vctrl_abs_mv", abs(moved) * 1e3)
    if failed:
        return 1
    chain = measure.band_chain(bands)
    spice.printed("low_ghz", chain["low"] / 1e9)
    spice.printed("high_ghz", chain["high"] / 1e9)
    spice.printed("overlap_pct", chain["overlap_pct"])
    spice.printed("cpu_s", result.cpu_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
