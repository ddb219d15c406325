import argparse
import sys

from model import loop, noise, params, spur


def summary(p):
    """Figures at each rate, at the band a search ends in, and the worst of each."""
    worst = loop.worst_phase_margin(p)
    rates = []
    for n in loop.RATES:
        band, vctrl = loop.lock_point(p, n)
        case = worst["per_rate"][n]
        rates.append({"n": n, "band": band, "vctrl": vctrl, "pm_deg": case["pm_deg"],
                      "crossover_hz": case["crossover_hz"],
                      "jitter_ps": noise.jitter_ps(p, n, band, vctrl),
                      "spur_dbc": spur.spur_dbc(p, n, band, vctrl)})
    return {"rates": rates, "pm_deg": worst["pm_deg"],
            "jitter_ps": loop.largest(rates, "jitter_ps")["jitter_ps"],
            "spur_dbc": loop.largest(rates, "spur_dbc")["spur_dbc"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Phase margin, jitter and spur of the model at each rate.")
    parser.add_argument("--params", required=True, help="parameter file written by the block fits")
    args = parser.parse_args(argv)
    p = params.load(args.params)
    figures = summary(p)

    print(f"corner = {p.corner}")
    print(f"trim_source = {p.trim_source}")
    for rate in figures["rates"]:
        n = rate["n"]
        print(f"band_{n} = {rate['band']}")
        print(f"vctrl_{n} = {rate['vctrl']:.4f}")
        print(f"pm_deg_{n} = {rate['pm_deg']:.2f}")
        print(f"crossover_mhz_{n} = {rate['crossover_hz'] / 1e6:.3f}")
        print(f"jitter_ps_{n} = {rate['jitter_ps']:.3f}")
        print(f"spur_dbc_{n} = {rate['spur_dbc']:.2f}")
    print(f"pm_deg = {figures['pm_deg']:.2f}")
    print(f"jitter_ps = {figures['jitter_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
