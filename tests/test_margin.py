from pathlib import Path

import pytest

from model import loop, params
from wimquad import fit, margin
from wimquad.fit import FitError
from wimquad.spice import Setting

CASES = Path(__file__).parent / "cases"


def setting(vcore=1.2):
    return Setting(corner="tt", header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."),
                   vdd=1.5, vcore=vcore, temp=27.0)


def flat_pump(current=100e-6, leak=0.0):
    volts = [0.24, 0.48, 0.72, 0.96]
    return {"vctrl_v": volts, "up_a": [current] * 4, "dn_a": [current] * 4, "leak_a": [leak] * 4}


def figures(case, pump=None, vcore=1.2):
    filter_fit = fit.filter_table(CASES / case)
    d = margin.parameters(setting(vcore), filter_fit, pump or flat_pump())
    return margin.figures(params.from_dict(d))


def test_design_filter_gives_the_nominal_margin():
    result = figures("margin_filter_design.txt")
    assert result["r_kohm"] == pytest.approx(4.69, rel=1e-4)
    assert result["c1_pf"] == pytest.approx(47.0, rel=1e-4)
    assert result["c2_pf"] == pytest.approx(1.56, rel=1e-4)
    assert result["c1_over_c2"] == pytest.approx(30.13, abs=0.01)
    assert result["zero_mhz"] == pytest.approx(0.722, abs=0.001)
    assert result["icp_ua"] == pytest.approx(100.0)
    # the model's own design values read 61.3 degrees, least at 2.8 GHz
    assert result["pm_deg"] == pytest.approx(loop.worst_phase_margin(params.nominal())["pm_deg"], abs=1e-6)
    assert result["pm_deg"] == pytest.approx(61.29, abs=0.05)
    assert result["pm_deg"] == result["pm_deg_28"]
    assert result["pm_deg"] < min(result["pm_deg_24"], result["pm_deg_32"])


def test_copied_c2_fails_the_row():
    result = figures("margin_filter_c2_copied.txt")
    assert result["c1_over_c2"] == pytest.approx(7.53, abs=0.01)
    assert result["pm_deg"] == pytest.approx(48.27, abs=0.05)
    assert result["pm_deg"] < 55


def test_pump_current_moves_the_margin():
    single = figures("margin_filter_design.txt")
    double = figures("margin_filter_design.txt", flat_pump(200e-6))
    assert double["icp_ua"] == pytest.approx(200.0)
    assert double["crossover_mhz"] > 1.6 * single["crossover_mhz"]
    # twice the gain takes the crossover past the peak of the phase lead
    assert double["pm_deg"] == pytest.approx(60.87, abs=0.05)


def test_corner_vcore_sets_the_usable_vctrl():
    result = figures("margin_filter_design.txt", vcore=1.14)
    assert result["vctrl_24_v"] <= 0.7 * 1.14 + 1e-9


def test_swapped_pump_sign_raises():
    filter_fit = fit.filter_table(CASES / "margin_filter_design.txt")
    with pytest.raises(ValueError):
        params.from_dict(margin.parameters(setting(), filter_fit, flat_pump(-100e-6)))


def test_missing_or_garbled_input_raises(tmp_path):
    with pytest.raises(FitError):
        fit.filter_table(CASES / "margin_filter_garbled.txt")
    with pytest.raises(FitError):
        fit.filter_table(tmp_path / "absent.txt")
    shifted = tmp_path / "shifted.txt"
    rows = (CASES / "margin_filter_design.txt").read_text().splitlines()
    columns = [row.split() for row in rows]
    shifted.write_text("".join(f"{a} {b} {c} {d}\n"
                               for (a, b, _, d), (_, _, c, _) in zip(columns, columns[1:] + columns[:1])))
    with pytest.raises(FitError):
        fit.filter_table(shifted)
    filter_fit = fit.filter_table(CASES / "margin_filter_design.txt")
    with pytest.raises(FitError):
        margin.parameters(setting(), {"r_ohm": 4.69e3, "c1_f": 47e-12}, flat_pump())
    with pytest.raises(FitError):
        margin.parameters(setting(), filter_fit, None)
    short = flat_pump()
    short["up_a"] = short["up_a"][:-1]
    with pytest.raises(ValueError):
        params.from_dict(margin.parameters(setting(), filter_fit, short))
