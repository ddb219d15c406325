"""The loop model's phase margin from the filter and pump fitted at the corner, on the nominal tuning curves."""
import argparse
import math
import sys

from model import loop as model_loop
from model import params as model_params
from wimquad import fit, spice

RATES = model_loop.RATES


def parameters(setting, filter_fit, pump_fit):
    """The design's nominal parameter file with the corner's supplies, filter and pump."""
    d = model_params.nominal_dict()
    del d["noise"]
    d.update(corner=setting.corner, temp_c=setting.temp, vdd=setting.vdd, vcore=setting.vcore)
    try:
        d["filter"] = {key: filter_fit[key] for key in ("r_ohm", "c1_f", "c2_f")}
        d["pump"] = {key: pump_fit[key] for key in ("vctrl_v", "up_a", "dn_a", "leak_a")}
    except (KeyError, TypeError) as error:
        raise fit.FitError(f"the filter or pump fit lacks {error}") from None
    return d


def figures(p):
    """Least phase margin over the rates, the bands that reach each and the ends of the usable
    vctrl, with each rate's own least and the filter and pump values it rests on."""
    worst = model_loop.worst_phase_margin(p)
    result = {
        "r_kohm": p.r_ohm / 1e3,
        "c1_pf": p.c1_f * 1e12,
        "c2_pf": p.c2_f * 1e12,
        "c1_over_c2": p.c1_f / p.c2_f,
        "zero_mhz": 1e-6 / (2 * math.pi * p.r_ohm * p.c1_f),
        "icp_ua": p.icp_a(p.vcore / 2) * 1e6,
    }
    for n in RATES:
        case = worst["per_rate"][n]
        result[f"pm_deg_{n}"] = case["pm_deg"]
        result[f"crossover_mhz_{n}"] = case["crossover_hz"] / 1e6
        result[f"band_{n}"] = case["band"]
        result[f"vctrl_{n}_v"] = case["vctrl"]
    result["pm_deg"] = worst["pm_deg"]
    result["crossover_mhz"] = worst["crossover_hz"] / 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    args = parser.parse_args(argv)
    setting = spice.setting("margin", args.corner)

    # the pump's switch inputs sit at the rails, where the detector's outputs rest within 10 uV
    filter_fit, filter_cpu = fit.filter_values(setting)
    pump_fit, pump_cpu = fit.pump(setting, 0.0, setting.vcore)

    p = model_params.from_dict(parameters(setting, filter_fit, pump_fit))
    for name, value in figures(p).items():
        spice.printed(name, value)
    spice.printed("cpu_s", filter_cpu + pump_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
