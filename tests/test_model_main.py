import json

import pytest

from model import loop, params
from model.__main__ import main, summary


def mismatched():
    source = params.nominal_dict()
    source["pump"]["up_a"] = [101e-6] * 5
    source["pump"]["leak_a"] = [0.3e-9] * 5
    return source


def test_largest_picks_the_worst_in_either_order():
    cases = [{"spur_dbc": -70.0, "n": 24}, {"spur_dbc": -52.0, "n": 28}]
    assert loop.largest(cases, "spur_dbc")["n"] == 28
    assert loop.largest(cases[::-1], "spur_dbc")["n"] == 28
    with pytest.raises(ValueError):
        loop.largest([], "spur_dbc")


def test_summary_takes_the_worst_rate():
    figures = summary(params.from_dict(mismatched()))
    rates = figures["rates"]
    assert [rate["n"] for rate in rates] == [24, 28, 32]
    assert figures["pm_deg"] == pytest.approx(min(rate["pm_deg"] for rate in rates))
    assert figures["jitter_ps"] == max(rate["jitter_ps"] for rate in rates)
    assert figures["spur_dbc"] == max(rate["spur_dbc"] for rate in rates)


def test_summary_takes_the_spur_from_the_charge_run_of_each_rate():
    source = mismatched()
    source["charge"] = {str(n): {"vctrl_v": 0.55, "net_c": charge, "error_s": -2.6e-12,
                                 "harmonic_a": [1.7e-7, -7.5e-8]}
                        for n, charge in ((24, 0.9e-15), (28, 0.9e-15), (32, 1.8e-15))}
    figures = summary(params.from_dict(source))
    spurs = {rate["n"]: rate["spur_dbc"] for rate in figures["rates"]}
    assert -80 < spurs[24] < -50
    assert figures["spur_dbc"] == spurs[32]
    before = summary(params.from_dict(mismatched()))["spur_dbc"]
    assert figures["spur_dbc"] > before + 20


def test_command_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(mismatched()))
    assert main(["--params", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("pm_deg", "jitter_ps", "spur_dbc", "pm_deg_24", "jitter_ps_28", "spur_dbc_32"):
        float(lines[name])
    assert lines["trim_source"] == "nominal"


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    source = mismatched()
    del source["filter"]
    path.write_text(json.dumps(source))
    with pytest.raises(ValueError):
        main(["--params", str(path)])
