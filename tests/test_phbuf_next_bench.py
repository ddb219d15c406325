"""The next phase buffer's bench, run on a stand-in buffer with known delay, step and duty."""
import math
from pathlib import Path

import pytest

from stand_in_deck import CODE, SAMPLER, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "phbuf_next_tb.sp"

def stand_in(delay="150p", step="0.6p", upper_step=None, duty=50.0, duty_slope=0.0, kick="0",
             kick_code=0, kick_tau="1n", toggles=True):
    """A buffer whose pin and inner nodes follow the input sine with a code-set delay.

    upper_step gives codes above 0 their own step, and duty_slope moves the pin's duty cycle
    by that many percent per code. kick adds a delay at kick_code that decays from the start
    of the run with kick_tau, as a code read too early would show.
    """
    upper = upper_step or step
    level = "0.75*(1+tanh((sin(2*pi*3.2e9*(time-v(lag)))-sin(pi*(0.5-{share}/100)))/0.3))"
    pin = level.format(share="v(share)") if toggles else "0"
    inner = level.format(share=50.0)
    return f""".subckt phbuf_next inp inn trim0 trim1 trim2 trim3 trim4 trim5 out vdd vcore vss
{CODE}
blag lag vss v={delay}+(v(code)<0?{step}:{upper})*v(code)+(abs(v(code)-({kick_code}))<0.5?{kick}:0)*exp(-time/{kick_tau})
bshare share vss v={duty}+{duty_slope}*v(code)
bout out vss v={pin}
bza za vss v={inner}
bzb zb vss v={inner}
bqd qd vss v={inner}
bpd pd vss v={inner}
rcode code vss 1meg
rlag lag vss 1meg
rshare share vss 1meg
.ends
"""


def run_bench(tmp_path, buffer):
    (tmp_path / "cells" / "phbuf_next").mkdir(parents=True)
    (tmp_path / "cells" / "phbuf_next" / "phbuf_next.spice").write_text(buffer)
    built = tmp_path / "a" / "cells"
    built.mkdir(parents=True)
    (built / "sampler.spice").write_text(SAMPLER)
    (built / "sclkdrv.spice").write_text("* in sampler.spice\n")
    folder = tmp_path / "a" / "b" / "c" / "d"
    return run_deck(BENCH, folder)


def test_known_delay_step_range_and_duty(tmp_path):
    figures = run_bench(tmp_path, stand_in(duty=45.0))
    assert figures["meas_fails"] == 0
    assert figures["unsettled_codes"] == 0
    # a 45% duty cycle puts the rising edge 7.8 ps late and the falling edge 7.8 ps early
    assert figures["delay_ps"] == pytest.approx(157.8, abs=0.3)
    assert figures["step_max_ps"] == pytest.approx(0.6, abs=0.05)
    assert figures["step_min_ps"] == pytest.approx(0.6, abs=0.05)
    assert figures["range_neg_ps"] == pytest.approx(18.6, abs=0.3)
    assert figures["range_pos_ps"] == pytest.approx(18.6, abs=0.3)
    assert figures["duty_min_pct"] == pytest.approx(45.0, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(45.0, abs=0.2)
    assert figures["settled_delay_ps"] == pytest.approx(157.8, abs=0.3)
    assert figures["settled_duty_pct"] == pytest.approx(45.0, abs=0.2)


@pytest.mark.parametrize("lower, upper", [("0.6p", "0.4p"), ("0.4p", "0.6p")])
def test_trim_range_is_the_smaller_side(tmp_path, lower, upper):
    figures = run_bench(tmp_path, stand_in(step=lower, upper_step=upper))
    assert figures["trim_range_ps"] == pytest.approx(12.4, abs=0.3)
    assert figures["step_max_ps"] == pytest.approx(0.6, abs=0.05)
    assert figures["step_min_ps"] == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_duty_extremes_in_both_orders(tmp_path, slope):
    figures = run_bench(tmp_path, stand_in(duty_slope=slope))
    assert figures["duty_min_pct"] == pytest.approx(50.0 - 3.1, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(50.0 + 3.1, abs=0.2)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)


def test_delay_past_one_period_is_unwrapped(tmp_path):
    figures = run_bench(tmp_path, stand_in(delay="300p", step="1p"))
    assert figures["meas_fails"] == 0
    assert figures["range_pos_ps"] == pytest.approx(31.0, abs=0.3)
    assert figures["step_min_ps"] > 0.95
    assert figures["step_max_ps"] < 1.05


def test_transient_after_the_start_is_not_read(tmp_path):
    # 20 ps at code 0 decaying over 0.5 ns, of which 2 ps would remain at a reading 1 ns in
    figures = run_bench(tmp_path, stand_in(kick="20p", kick_tau="0.5n"))
    assert figures["unsettled_codes"] == 0
    assert figures["step_max_ps"] == pytest.approx(0.6, abs=0.05)
    assert figures["step_min_ps"] == pytest.approx(0.6, abs=0.05)
    # the last period above 0.2 ps has its pin edge near 2.0 ns and ends at 2.075 ns
    assert figures["settle_ns"] == pytest.approx(2.075, abs=0.1)


def test_code_still_moving_at_the_reading_fails(tmp_path):
    figures = run_bench(tmp_path, stand_in(kick="5p", kick_code=-16, kick_tau="3n"))
    # pin edges 0.15 ns after the input crossings of periods 16, 17 and 20, 21
    early = 5 * (math.exp(-5.4625 / 3) + math.exp(-5.775 / 3)) / 2
    late = 5 * (math.exp(-6.7125 / 3) + math.exp(-7.025 / 3)) / 2
    assert figures["unsettled_codes"] == 1
    assert figures["drift_max_ps"] == pytest.approx(early - late, rel=0.05)
    assert figures["step_max_ps"] == 1000
    assert figures["trim_range_ps"] == 0


def test_pin_that_never_toggles_is_counted_as_failed(tmp_path):
    figures = run_bench(tmp_path, stand_in(toggles=False))
    assert figures["meas_fails"] > 0
    assert figures["trim_range_ps"] == 0


def test_buffer_without_a_conversion_node_is_counted_as_failed(tmp_path):
    figures = run_bench(tmp_path, stand_in().replace("bza za vss", "bzx zx vss"))
    assert figures["meas_fails"] == 1
    assert figures["step_max_ps"] == 1000


def test_missing_buffer_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, "* no subcircuit here\n")
