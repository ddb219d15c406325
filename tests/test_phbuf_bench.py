"""The phase buffer bench's own measurements, run on a stand-in buffer with known delay and duty."""
from pathlib import Path

import pytest

from stand_in_deck import CODE, SAMPLER, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "phbuf_tb.sp"

def stand_in(delay="150p", step="0.6p", upper_step=None, duty=45.0, duty_slope=0.0, toggles=True):
    """A buffer whose pin follows the input sine with a code-set delay and a set duty cycle.

    upper_step gives codes above 0 their own step, and duty_slope moves the duty cycle
    by that many percent per code.
    """
    upper = upper_step or step
    level = "0.75*(1+tanh((sin(2*pi*freq*(time-v(lag)))-sin(pi*(0.5-v(share)/100)))/0.3))"
    out = level if toggles else "0"
    return f""".subckt phbuf inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss
{CODE}
blag lag vss v={delay}+(v(code)<0?{step}:{upper})*v(code)
bshare share vss v={duty}+{duty_slope}*v(code)
bout out vss v={out}
rload code vss 1meg
rlag lag vss 1meg
rshare share vss 1meg
.ends
"""


def run_bench(tmp_path, buffer):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "phbuf.spice").write_text(buffer)
    (cells / "sampler.spice").write_text(SAMPLER)
    (cells / "sclkdrv.spice").write_text("* in sampler.spice\n")
    folder = tmp_path / "a" / "b" / "c"
    return run_deck(BENCH, folder)


def test_known_delay_step_range_and_duty(tmp_path):
    figures = run_bench(tmp_path, stand_in())
    assert figures["meas_fails"] == 0
    assert figures["delay_ps"] == pytest.approx(150.0, abs=0.3)
    assert figures["step_max_ps"] == pytest.approx(0.6, abs=0.12)
    assert figures["step_min_ps"] == pytest.approx(0.6, abs=0.12)
    assert figures["range_neg_ps"] == pytest.approx(18.6, abs=0.3)
    assert figures["range_pos_ps"] == pytest.approx(18.6, abs=0.3)
    for rate in ("3g2", "2g8", "2g4"):
        assert figures[f"duty_min_{rate}_pct"] == pytest.approx(45.0, abs=0.2)
        assert figures[f"duty_max_{rate}_pct"] == pytest.approx(45.0, abs=0.2)
    # a short high phase comes from a late rise and an early fall
    assert figures["rise_fall_pct"] == pytest.approx(5.0, abs=0.2)


def test_delay_past_one_period_is_unwrapped(tmp_path):
    figures = run_bench(tmp_path, stand_in(delay="300p", step="1p", duty=50.0))
    assert figures["meas_fails"] == 0
    assert figures["range_pos_ps"] == pytest.approx(31.0, abs=0.3)
    assert figures["step_min_ps"] > 0.9
    assert figures["step_max_ps"] < 1.1


def test_rise_and_fall_passing_the_period_at_different_codes(tmp_path):
    # a 45% duty cycle puts the rise 15.6 ps behind the fall, so the rise wraps first
    figures = run_bench(tmp_path, stand_in(delay="300p", step="1p", duty=45.0))
    assert figures["meas_fails"] == 0
    assert figures["delay_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["range_neg_ps"] == pytest.approx(31.0, abs=0.3)
    assert figures["range_pos_ps"] == pytest.approx(31.0, abs=0.3)
    assert figures["step_min_ps"] > 0.9
    assert figures["step_max_ps"] < 1.1


@pytest.mark.parametrize("lower, upper, smaller", [("0.6p", "0.4p", 12.4), ("0.4p", "0.6p", 12.4)])
def test_trim_range_is_the_smaller_side(tmp_path, lower, upper, smaller):
    figures = run_bench(tmp_path, stand_in(step=lower, upper_step=upper, duty=50.0))
    assert figures["trim_range_ps"] == pytest.approx(smaller, abs=0.3)
    assert figures["step_max_ps"] == pytest.approx(0.6, abs=0.12)
    assert figures["step_min_ps"] == pytest.approx(0.4, abs=0.12)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_duty_extremes_in_both_orders(tmp_path, slope):
    figures = run_bench(tmp_path, stand_in(duty=50.0, duty_slope=slope))
    assert figures["duty_min_3g2_pct"] == pytest.approx(50.0 - 3.1, abs=0.2)
    assert figures["duty_max_3g2_pct"] == pytest.approx(50.0 + 3.1, abs=0.2)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)


def test_pin_that_never_toggles_is_counted_as_failed(tmp_path):
    figures = run_bench(tmp_path, stand_in(toggles=False))
    assert figures["meas_fails"] > 0
    assert figures["duty_min_pct"] == 0


def test_missing_buffer_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "* no subcircuit here\n")
