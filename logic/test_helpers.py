import json

import numpy as np
import pytest

from logic import run, zones
from logic.bench import signed6, spacing_error_s, status_fields, with_trim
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
    monkeypatch.setattr(run, "simulate", lambda build_dir, testcases, env: {})
    assert run.main(["--case", "reset_unknown", "--build", str(tmp_path)]) != 0


def test_lock_refuses_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": "tt"}))
    assert run.main(["--lock", str(path), "--rate", "24", "--build", str(tmp_path)]) != 0
