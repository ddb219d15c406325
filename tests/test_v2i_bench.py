"""The V-to-I bench's own figures, run on a stand-in converter with a known transfer."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "v2i_tb.sp"
sys.path.insert(0, str(ROOT / "scripts"))
import header as corners  # noqa: E402
from wimquad import spice  # noqa: E402

# per-stage tails are 32 and 14 units against diodes of 2 and 1 units
TUNE_RATIO = 16
LATCH_RATIO = 14


def stand_in(itune_ua):
    """A converter whose itune diode current follows the expression itune_ua of vctrl (V)."""
    return f""".subckt v2i vctrl iref ipump itune ilatch vcore vss
bpump vcore ipump i=50u
btune vcore itune i=1e-6*({itune_ua.replace('v', 'v(vctrl)')})
blatch vcore ilatch i=50u
xdiode itune itune vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=2
xlatch ilatch ilatch vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
riref iref vss 10k
.ends
"""


def run_bench(tmp_path, cell, corner="tt"):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "v2i.spice").write_text(cell)
    folder = tmp_path / "a" / "b" / "c"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corners.header(corner))
    (folder / ".spiceinit").write_text(spice.spiceinit())
    result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^([a-z_0-9]+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stdout


def test_known_linear_transfer(tmp_path):
    status, figures, log = run_bench(tmp_path, stand_in("80 + 27*v"))
    assert status == 0, log[-2000:]
    # the tails sit at 0.35 V against the diodes' gate voltage, so the mirrors read 5 to 8% low
    gain = TUNE_RATIO * 27e-3
    assert figures["gm_low_ma_per_v"] == pytest.approx(gain, rel=0.1)
    assert figures["gm_high_ma_per_v"] == pytest.approx(gain, rel=0.1)
    assert figures["itune_least_slope_ua_per_v"] == pytest.approx(1e3 * gain, rel=0.1)
    assert figures["itune_zero_ma"] == pytest.approx(TUNE_RATIO * 0.080, rel=0.1)
    assert figures["itune_mid_ma"] == pytest.approx(TUNE_RATIO * (0.080 + 0.027 * 0.6), rel=0.1)
    assert figures["ilatch_ma"] == pytest.approx(LATCH_RATIO * 0.050, rel=0.1)
    assert figures["ipump_ua"] == pytest.approx(50.0, rel=0.01)
    assert figures["v2i_ua"] == pytest.approx(50 + 80 + 27 * 0.6 + 50, rel=0.005)


def test_falling_transfer_fails(tmp_path):
    status, figures, log = run_bench(tmp_path, stand_in("110 - 27*v"))
    assert status != 0
    assert "error: itune does not rise" in log
    assert figures["gm_low_ma_per_v"] < 0


def test_dip_outside_the_slope_windows_fails(tmp_path):
    status, figures, log = run_bench(tmp_path, stand_in("80 + 27*v - 20*exp(-((v - 0.15)/0.03)^2)"))
    assert status != 0
    assert figures["gm_low_ma_per_v"] > 0
    assert figures["gm_high_ma_per_v"] > 0
    assert figures["itune_least_slope_ua_per_v"] < 0


def test_every_figure_at_the_high_supply(tmp_path):
    status, figures, log = run_bench(tmp_path, stand_in("80 + 27*v"), corner="fast")
    assert status == 0, log[-2000:]
    assert figures["ilatch_change_pct"] == pytest.approx(0.0, abs=0.1)
    assert "Error" not in log


def test_missing_cell_fails(tmp_path):
    status, figures, log = run_bench(tmp_path, "* no cell here\n")
    assert status != 0
    assert "itune_mid_ma" not in figures
