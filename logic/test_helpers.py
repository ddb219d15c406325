import json
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from logic import bounds, run, zones
from logic.bench import (ctrl_trim_state, model_trim_state, signed6, spacing_error_s, status_fields,
                         with_trim)
from model import params

PS = 1e-12


def test_pair_counts_known_words():
    # c0 high with c90 low twice, c90 high with c180 low once, nothing else
    words = np.array([0b0001, 0b0001, 0b0010, 0b1111, 0b0000], dtype=np.uint8)
    assert list(zones.pair_counts(words)) == [2, 1, 0, 0]


def test_pair_counts_wraps_from_c270_to_c0():
    assert list(zones.pair_counts(np.array([0b1000, 0b1001], dtype=np.uint8))) == [1, 0, 0, 1]


def test_pair_counts_refuses_no_words():
    with pytest.raises(ValueError):
        zones.pair_counts(np.array([], dtype=np.uint8))


def test_status_fields():
    word = 10 | (1 << 5) | (1 << 6) | (1 << 8) | (3 << 9) | (1 << 12)
    fields = status_fields(word)
    assert fields["state"] == 10
    assert fields["locked"] == 1 and fields["lol"] == 1
    assert fields["trim_done"] == 0 and fields["trim_fail"] == 1
    assert fields["fail_cause"] == "range"
    assert fields["write_error"] == 1
    assert fields["ending"] == "" and fields["averaging"] == 4


def test_status_fields_ending_and_averaging():
    assert status_fields((2 << 13) | (2 << 15))["ending"] == "pair"
    assert status_fields((2 << 13) | (2 << 15))["averaging"] == 64
    assert status_fields((3 << 13) | (1 << 15))["ending"] == "budget"
    assert status_fields((1 << 13) | (1 << 15))["averaging"] == 16
    assert status_fields(3 << 15)["averaging"] == 0


def test_signed6():
    assert [signed6(v) for v in (0, 1, 31, 33, 63)] == [0, 1, 31, -31, -1]


def test_spacing_error_known_answer():
    p = with_trim(params.nominal(), phase_offset_s=[0.0, 3 * PS, 0.0, 0.0])
    # c90 late by 3 ps lengthens spacing 0 and shortens spacing 1 by 3 ps each
    assert spacing_error_s(p, 24, [0, 0, 0, 0]) == pytest.approx(3 * PS, abs=1e-15)
    # three codes earlier on c90 take it back; three codes later double it
    assert spacing_error_s(p, 24, [0, -3, 0, 0]) == pytest.approx(0.0, abs=1e-15)
    assert spacing_error_s(p, 24, [0, 3, 0, 0]) == pytest.approx(6 * PS, abs=1e-15)


def test_spacing_error_takes_the_worst_in_either_order():
    first = with_trim(params.nominal(), phase_offset_s=[0.0, 1 * PS, 0.0, 4 * PS])
    second = with_trim(params.nominal(), phase_offset_s=[0.0, 4 * PS, 0.0, 1 * PS])
    assert spacing_error_s(first, 28, [0, 0, 0, 0]) == pytest.approx(4 * PS, abs=1e-15)
    assert spacing_error_s(second, 28, [0, 0, 0, 0]) == pytest.approx(4 * PS, abs=1e-15)


def test_zone_counts_cover_the_centre():
    sclk_low, sclk_high, ratio_low, ratio_high = zones.counts((32, 32 / 33, 80, 50))
    assert sclk_low < 32 / 33 * 2 ** 17 < sclk_high
    assert ratio_low < 65536 * 33 / 32 < ratio_high
    # 80 ppm below and 50 ppm above, plus one count of margin
    assert sclk_high - sclk_low == pytest.approx(130e-6 * 32 / 33 * 2 ** 17 + 2, abs=2)


def test_run_counts_a_missing_case_as_a_failure(tmp_path, monkeypatch, capsys):
    def simulate(build_dir, testcases, env):
        return {"reset_unknown": {"case": "reset_unknown", "pass": True, "unknown": 0},
                "bad_writes": {"case": "bad_writes", "pass": False}}

    monkeypatch.setattr(run, "simulate", simulate)
    status = run.main(["--case", "reset_unknown", "--case", "bad_writes", "--case", "trim_14ps",
                       "--build", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0
    assert "failures = 2" in out
    assert "reset_unknown = 0" in out


def test_run_fails_without_the_reset_test(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "simulate", lambda build_dir, testcases, env, simulator="verilator": {})
    assert run.main(["--case", "reset_unknown", "--build", str(tmp_path)]) != 0


def test_lock_refuses_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": "tt"}))
    assert run.main(["--lock", str(path), "--rate", "24", "--build", str(tmp_path)]) != 0


CASES_DIR = Path(__file__).resolve().parents[1] / "tests" / "cases"
BUDGET = {"UPDATE_BUDGET": 1024, "WALL_LIMIT": 2 ** 22, "SCLK_WINDOW": 2 ** 17, "DISCARD_LIMIT": 3}


def test_constants_known_values():
    found = bounds.constants((CASES_DIR / "logic_constants.sv").read_text())
    assert found["SCLK_WINDOW"] == 131072
    assert found["WALL_LIMIT"] == 4194304
    assert found["DOUBLE_BUDGET"] == 2048
    assert found["SHIFTED"] == 16
    assert found["CODE_MIN"] == -31
    assert "UNKNOWN" not in found


def test_ctrl_constants_of_the_rtl():
    values = bounds.ctrl_constants()
    assert set(values) == set(BUDGET)
    assert all(value > 0 for value in values.values())


def test_ctrl_constants_refuses_a_garbled_or_missing_constant(tmp_path):
    with pytest.raises(ValueError):
        bounds.ctrl_constants(CASES_DIR / "logic_constants_garbled.sv")
    with pytest.raises(ValueError):
        bounds.ctrl_constants(tmp_path / "missing.sv")
    empty = tmp_path / "empty.sv"
    empty.write_text("module ctrl; endmodule\n")
    with pytest.raises(ValueError):
        bounds.ctrl_constants(empty)


def test_trim_limit_known_answer():
    # 96 updates of learning (two readings of 16, each discarded twice) and 1,152 of trim at
    # 100 MHz, 2^17 + 2^22 + (6 + 1152 / 4) x 24 reference cycles
    expected = 1248 * 16384 / 1e8 + (2 ** 17 + 2 ** 22 + 294 * 24) / 1e8
    assert bounds.trim_limit_s(100e6, BUDGET) == pytest.approx(expected, rel=1e-12)
    assert bounds.trim_limit_s(50e6, BUDGET) > bounds.trim_limit_s(100e6, BUDGET)


def test_trim_limit_follows_the_budget():
    doubled = dict(BUDGET, UPDATE_BUDGET=2048)
    assert bounds.trim_limit_s(97e6, doubled) - bounds.trim_limit_s(97e6, BUDGET) == pytest.approx(
        1024 * 16384 / 97e6 + 256 * 24 / 1e8, rel=1e-9)


def test_trim_limit_refuses_a_stopped_sclk():
    with pytest.raises(ValueError):
        bounds.trim_limit_s(0.0, BUDGET)


def test_split_balances_in_either_order():
    weights = {"long": 10.0, "middle": 6.0, "short": 4.0}
    for names in (["long", "middle", "short"], ["short", "middle", "long"]):
        parts = run.split(names, weights)
        assert sorted(map(sorted, parts)) == [["long"], ["middle", "short"]]


def test_run_fails_when_the_ctrl_bounds_cannot_be_read(tmp_path, monkeypatch):
    monkeypatch.setattr(bounds, "CTRL", CASES_DIR / "logic_constants_garbled.sv")
    monkeypatch.setattr(run, "simulate", lambda build_dir, testcases, env, simulator="verilator": {})
    assert run.main(["--case", "trim_14ps", "--build", str(tmp_path)]) == 2


def test_uneven_table_repeats_its_steps():
    from logic.cases import uneven_table

    table = uneven_table([1.21, 0.20, 0.70, 0.65])
    assert table.shape == (4, 63)
    assert table[0, 31] == 0.0
    steps = np.diff(table[2]) / PS
    assert steps[:5] == pytest.approx([1.21, 0.20, 0.70, 0.65, 1.21])
    # a 16-code move spans four whole repeats, 11.04 ps
    assert (table[1, 47] - table[1, 31]) / PS == pytest.approx(11.04)


def test_trim_states_agree_at_the_start_and_part_on_a_difference():
    from model import trim

    logic = trim.TrimLogic(24)
    # learning the step, at 16 updates
    idle = status_fields(6 | (1 << 15))
    assert ctrl_trim_state(idle, [0, 0, 0, 0]) == model_trim_state(logic)
    assert ctrl_trim_state(status_fields(6), [0, 0, 0, 0]) != model_trim_state(logic)
    assert ctrl_trim_state(idle, [0, 1, 0, 0]) != model_trim_state(logic)
    assert ctrl_trim_state(idle, [1, 0, 0, 0]) != ctrl_trim_state(idle, [0, 1, 0, 0])
    paired = status_fields(9 | (1 << 7) | (2 << 13) | (2 << 15))
    assert ctrl_trim_state(paired, [0, 0, 0, 0]) != model_trim_state(logic)
    assert ctrl_trim_state(paired, [0, 0, 0, 0])["ending"] == "pair"


def test_trim_state_refuses_a_garbled_status():
    from model import trim

    with pytest.raises(KeyError):
        ctrl_trim_state({"trim_done": 0}, [0, 0, 0, 0])
    # an averaging field of 3 stands for no level, so it never matches the model
    assert ctrl_trim_state(status_fields(3 << 15), [0, 0, 0, 0]) != model_trim_state(trim.TrimLogic(24))


def test_tally_listed_miss_printed_not_counted():
    from logic.run import tally

    records = {"a": {"case": "a", "pass": True}, "b": {"case": "b", "pass": False, "codes": [0, 0, 0, 0]},
               "c": {"case": "c", "pass": False}}
    failures, listed, lines = tally(["a", "b", "c"], records, {"b": "outside the sclk condition"})
    assert (failures, listed) == (1, 1)
    assert lines[1].split()[1:3] == ["listed", "miss"] and "outside the sclk condition" in lines[1]
    assert lines[2].split()[1] == "miss"


def test_tally_listed_case_that_passes_or_never_ends():
    from logic.run import tally

    listed = {"b": "reason"}
    assert tally(["b"], {"b": {"case": "b", "pass": True}}, listed)[:2] == (0, 0)
    # a listed case with no record could not run, and fails
    assert tally(["b"], {}, listed)[:2] == (1, 0)


def test_swing_zones_cover_small_denominators_but_four():
    found = {(n, round(ratio * 100, 4)): (low, high) for n, ratio, low, high in zones.swing_zones()}
    # 2.4 GHz over 96.00 MHz is 25/1, over 97.9592 MHz is 49/2
    assert found[(24, 96.0)] == (430, 430)
    assert found[(24, 97.9592)] == (380, 380)
    # 99/4 at 2.4 GHz (96.9697 MHz) trims within 1 ps under the spread and is left out
    assert (24, 96.9697) not in found
    assert all(zones.ring_denominator(n, Fraction(ratio).limit_denominator(1000)) in zones.SWING_PPM
               for n, ratio, _, _ in zones.swing_zones())


def test_ring_denominator_known_answer_and_garbled_input():
    assert zones.ring_denominator(24, Fraction(24, 25)) == 1
    assert zones.ring_denominator(28, Fraction(56, 57)) == 2
    assert zones.ring_denominator(32, Fraction(32 * 7, 229)) == 7
    with pytest.raises(ValueError):
        zones.ring_denominator(24, 0.96)
    with pytest.raises(ValueError):
        zones.ring_denominator(24, Fraction(-1, 2))


def test_refused_windows_merge_and_clip():
    # two overlapping zones at rate 24, the second inside the first, and one at rate 28
    found = [(24, 0.96, 430, 430), (24, 0.9602, 100, 100), (28, 0.9553, 380, 380)]
    windows = zones.refused_windows(found, 24)
    assert len(windows) == 1
    low, high = windows[0]
    assert low == pytest.approx(96e6 * (1 - 430e-6), abs=2e3) and high == pytest.approx(96e6 * (1 + 430e-6), abs=2e3)
    # 95.53 MHz less 380 ppm lies below the range and is clipped to 95.5 MHz
    assert zones.refused_windows(found, 28)[0][0] == pytest.approx(95.5e6)
    assert zones.refused_windows(found, 32) == []
