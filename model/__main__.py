import argparse
import sys

from model import loop, noise, params, spur


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Phase margin, jitter and spur of the model at each rate.")
    parser.add_argument("--params", required=True, help="parameter file written by the block fits")
    args = parser.parse_args(argv)
    p = params.load(args.params)

    print(f"corner = {p.corner}")
    print(f"trim_source = {p.trim_source}")
    worst = loop.worst_phase_margin(p)
    jitter, spurs = [], []
    for n in loop.RATES:
        band, vctrl = loop.lock_point(p, n)
        case = worst["per_rate"][n]
        jitter.append(noise.jitter_ps(p, n, band, vctrl))
        spurs.append(spur.spur_dbc(p, n, band, vctrl))
        print(f"band_{n} = {band}")
        print(f"vctrl_{n} = {vctrl:.4f}")
        print(f"pm_deg_{n} = {case['pm_deg']:.2f}")
        print(f"crossover_mhz_{n} = {case['crossover_hz'] / 1e6:.3f}")
        print(f"jitter_ps_{n} = {jitter[-1]:.3f}")
        print(f"spur_dbc_{n} = {spurs[-1]:.2f}")
    print(f"pm_deg = {worst['pm_deg']:.2f}")
    print(f"jitter_ps = {max(jitter):.3f}")
    print(f"spur_dbc = {max(spurs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
