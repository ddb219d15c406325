import argparse
import math
import sys
from fractions import Fraction

import numpy as np

from model import params, trim

REF_HZ = 1.0e8
RATES = (24, 28, 32)
SCLK_LOW = 0.955
SCLK_HIGH = 0.985
LARGEST_DENOMINATOR = 7
BIAS_LIMIT_S = 0.5e-12
SAMPLES = 65536
SCLK_WINDOW = 2 ** 17
OFFSETS_PPM = (0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100, 130, 160, 200)
SEEDS = (1, 2)

# a count next to a zone is refused too, to cover the one-count error of each gate edge
SCLK_MARGIN = 1
RATIO_MARGIN = 2

# Under the datasheet's spread (270 to 330 ppm peak) a ratio of these denominators biases
# the trim on teeth anywhere inside the swing, and a ratio of q = 1 also where the apex of
# the triangle dwells just beyond it, so the whole swing is refused. The teeth of q = 4
# trim within 1 ps. Half-widths in ppm from the largest peak, 330 ppm.
SWING_PPM = {1: 430, 2: 380, 3: 380, 5: 380, 6: 380, 7: 380}


def pair_counts(words):
    words = np.asarray(words, dtype=np.uint8)
    if words.size == 0:
        raise ValueError("no words")
    bits = [(words >> i) & 1 for i in range(4)]
    return np.array([np.count_nonzero(bits[i] & (1 - bits[(i + 1) % 4])) for i in range(4)])


def spacing_bias_s(p, n, ratio):
    """Worst spacing error read by one decision at zero codes, against the model's own spacings."""
    period = 1.0 / (n * REF_HZ)
    worst = 0.0
    for seed in SEEDS:
        sampler = trim.PhaseSampler(p, n * REF_HZ, ratio * REF_HZ, seed=seed)
        counts = pair_counts(sampler.words([0, 0, 0, 0], SAMPLES))
        reference = trim.PhaseSampler(p, n * REF_HZ, ratio * REF_HZ * (1 + 1e-3 / math.pi), seed=seed)
        counts_far = pair_counts(reference.words([0, 0, 0, 0], SAMPLES * 4)) / 4
        worst = max(worst, float(np.max(np.abs(counts - counts_far))) / SAMPLES * period)
    return worst


def candidates(n):
    points = set()
    for denominator in range(1, LARGEST_DENOMINATOR + 1):
        for numerator in range(int(n * denominator / SCLK_HIGH), int(n * denominator / SCLK_LOW) + 2):
            ratio = Fraction(n * denominator, numerator)
            if SCLK_LOW <= ratio <= SCLK_HIGH:
                points.add(ratio)
    return sorted(points)


def ring_denominator(n, ratio):
    """q of the ring-to-sclk ratio p/q, from sclk over ref as a fraction."""
    if not isinstance(ratio, Fraction) or ratio <= 0:
        raise ValueError("sclk over ref must be a positive fraction")
    return (Fraction(n) / ratio).denominator


def swing_zones():
    """Zones over the spread's whole swing about every ratio of the denominators in
    SWING_PPM whose swing reaches the sclk range."""
    found = []
    reach = max(SWING_PPM.values()) * 1e-6
    for n in RATES:
        for denominator in sorted(SWING_PPM):
            low = math.ceil(n * denominator / (SCLK_HIGH * (1 + reach)))
            high = math.floor(n * denominator / (SCLK_LOW * (1 - reach)))
            for numerator in range(low, high + 1):
                ratio = Fraction(n * denominator, numerator)
                if ring_denominator(n, ratio) != denominator:
                    continue
                half = SWING_PPM[denominator]
                if ratio * (1 + half * 1e-6) < SCLK_LOW or ratio * (1 - half * 1e-6) > SCLK_HIGH:
                    continue
                found.append((n, float(ratio), half, half))
    return found


def zone_edge_ppm(p, n, ratio, sign):
    edge = None
    last = OFFSETS_PPM[0]
    for index, offset in enumerate(OFFSETS_PPM):
        if offset > 10 and offset > 4 * last:
            break
        if spacing_bias_s(p, n, ratio * (1 + sign * offset * 1e-6)) > BIAS_LIMIT_S:
            last = offset
            edge = OFFSETS_PPM[min(index + 1, len(OFFSETS_PPM) - 1)]
    return edge


def zones(p):
    found = []
    for n in RATES:
        for point in candidates(n):
            ratio = float(point)
            if spacing_bias_s(p, n, ratio) <= BIAS_LIMIT_S:
                continue
            low = zone_edge_ppm(p, n, ratio, -1) or OFFSETS_PPM[0]
            high = zone_edge_ppm(p, n, ratio, 1) or OFFSETS_PPM[0]
            found.append((n, ratio, low, high))
    return found


def counts(zone):
    n, ratio, low, high = zone
    sclk_low = math.floor(ratio * (1 - low * 1e-6) * SCLK_WINDOW) - SCLK_MARGIN
    sclk_high = math.ceil(ratio * (1 + high * 1e-6) * SCLK_WINDOW) + SCLK_MARGIN
    ratio_low = math.floor(SAMPLES / (ratio * (1 + high * 1e-6))) - RATIO_MARGIN
    ratio_high = math.ceil(SAMPLES / (ratio * (1 - low * 1e-6))) + RATIO_MARGIN
    return sclk_low, sclk_high, ratio_low, ratio_high


def svh(found):
    lines = []
    for name, width, pick in (("sclk_in_zone", 18, (0, 1)), ("ratio_in_zone", 19, (2, 3))):
        lines.append(f"function automatic logic {name}(input logic [5:0] rate, input logic [{width - 1}:0] count);")
        lines.append(f"    {name} = 1'b0;")
        lines.append("    case (rate)")
        for n in RATES:
            terms = []
            for zone in found:
                if zone[0] != n:
                    continue
                bounds = counts(zone)
                low, high = bounds[pick[0]], bounds[pick[1]]
                terms.append(f"(count >= {width}'d{low} && count <= {width}'d{high})")
            body = "\n            || ".join(terms) if terms else "1'b0"
            lines.append(f"        6'd{n}: {name} =\n            {body};")
        lines.append("        default: ;")
        lines.append("    endcase")
        lines.append("endfunction")
        lines.append("")
    return "\n".join(lines)


def refused_windows(found, n):
    """sclk windows in Hz that the SCLK count refuses at rate n, merged and clipped to the range."""
    spans = []
    for zone in found:
        if zone[0] != n:
            continue
        low, high, _, _ = counts(zone)
        spans.append((max(low / SCLK_WINDOW, SCLK_LOW) * REF_HZ, min(high / SCLK_WINDOW, SCLK_HIGH) * REF_HZ))
    merged = []
    for low, high in sorted(span for span in spans if span[0] <= span[1]):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", help="include file for the RTL")
    parser.add_argument("--windows", action="store_true", help="print the refused sclk windows of each rate")
    args = parser.parse_args(argv)
    # the zones by bias are judged on an sclk without spread, the swing zones for the spread
    plain = params.nominal()
    plain.sclk_spread_ppm = 0.0
    found = zones(plain) + swing_zones()
    for zone in found:
        n, ratio, low, high = zone
        sclk_low, sclk_high, _, _ = counts(zone)
        print(f"rate {n}  sclk {ratio * REF_HZ / 1e6:.4f} MHz  -{low} +{high} ppm  SCLK {sclk_low} to {sclk_high}")
    if args.windows:
        for n in RATES:
            merged = refused_windows(found, n)
            refused = sum(high - low for low, high in merged) / ((SCLK_HIGH - SCLK_LOW) * REF_HZ)
            print(f"rate {n}  refused {100 * refused:.1f}% of {SCLK_LOW * 100:g} to {SCLK_HIGH * 100:g} MHz: "
                  + ", ".join(f"{low / 1e6:.3f}-{high / 1e6:.3f}" for low, high in merged))
    if args.write:
        with open(args.write, "w") as handle:
            handle.write("// generated by python3 -m logic.zones: zones by bias from the model at nominal parameters without spread, and the sclk spread's swing about small denominators\n\n")
            handle.write(svh(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
