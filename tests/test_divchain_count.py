import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divchain_tb.sp"
RING_PERIOD = 250e-12


def counting_block():
    """The bench's own lines from the end of its transient to the stage verdicts."""
    text = BENCH.read_text()
    start = text.index("  let n = length(time)")
    stop = text.index("  * swing of the second stage")
    return text[start:stop]


def square(name, node, period, delay, level=1.0):
    return (f"{name} {node} 0 pulse(0 {level} {delay} 10p 10p {period / 2 - 10e-12} {period})\n"
            f"{name}b {node}_b 0 pulse({level} 0 {delay} 10p 10p {period / 2 - 10e-12} {period})\n")


def run(tmp_path, half=2, quarter=2, divn=8, code=8, fb=True, quarter_node="quarter_p", complete=True,
        block=None, with_window=False):
    """Counts of a synthetic chain whose stages divide by half, quarter and divn."""
    half_period = RING_PERIOD * half
    quarter_period = half_period * quarter
    skip = 24
    tstop = (skip + 3 * 4 * code + 2) * RING_PERIOD
    deck = "divider count test\n"
    deck += square("vip", "ip", RING_PERIOD, 20e-12)
    deck += square("vhalf", "half_p", half_period, 60e-12)
    deck += square("vquarter", quarter_node, quarter_period, 100e-12)
    if fb:
        deck += square("vfb", "fb", quarter_period * divn, 150e-12, 1.2)
    else:
        deck += "vfb fb 0 0\n"
    deck += "rin ip_b in 1\nrhalf half_p_b half_n 1\nrquarter quarter_p_b quarter_n 1\n"
    deck += ".control\n"
    deck += f"let periods = 2\nlet skip = {skip}\nlet aborted = 0\nlet code = {code}\n"
    stop = tstop if complete else tstop * 1.2
    deck += f"let tstop = {stop}\nlet tskip = {skip * RING_PERIOD}\nset vh = 0.6\n"
    deck += "set pairs = ( ip half_p quarter_p )\nset partners = ( in half_n quarter_n )\n"
    deck += f"tran 2p {tstop}\n"
    deck += counting_block() if block is None else block
    deck += 'echo "verdict = $&first_ok $&second_ok $&divn_ok $&ok"\n'
    deck += 'echo "window = $&first_window_ok $&second_window_ok"\n.endc\n.end\n'
    path = tmp_path / "count.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    found = re.findall(r"^verdict = (\S+) (\S+) (\S+) (\S+)$", result.stdout, re.MULTILINE)
    window = re.findall(r"^window = (\S+) (\S+)$", result.stdout, re.MULTILINE)
    if not found or not window:
        raise RuntimeError("no verdict from the counting block:\n" + result.stdout[-2000:])
    if with_window:
        return tuple(round(float(value)) for value in window[-1])
    return tuple(round(float(value)) for value in found[-1])


def test_correct_chain_passes(tmp_path):
    assert run(tmp_path) == (1, 1, 1, 1)


def test_correct_chain_divide_by_6(tmp_path):
    assert run(tmp_path, divn=6, code=6) == (1, 1, 1, 1)


def test_first_stage_error_is_not_blamed_on_the_second(tmp_path):
    assert run(tmp_path, half=2.5) == (0, 1, 1, 0)


def test_second_stage_error_is_not_blamed_on_the_first(tmp_path):
    assert run(tmp_path, quarter=2.5) == (1, 0, 1, 0)


def test_wrong_division_code_fails(tmp_path):
    assert run(tmp_path, divn=7, code=8) == (1, 1, 0, 0)


def test_missing_fb_fails(tmp_path):
    assert run(tmp_path, fb=False) == (0, 0, 0, 0)


def test_run_that_stopped_short_fails(tmp_path):
    assert run(tmp_path, complete=False) == (0, 0, 0, 0)


def test_missing_stage_output_fails(tmp_path):
    assert run(tmp_path, quarter_node="elsewhere") == (1, 0, 0, 0)


def test_garbled_block_gives_no_verdict(tmp_path):
    with pytest.raises(RuntimeError):
        run(tmp_path, block="  let n = length(\n")


def test_window_verdict_without_fb(tmp_path):
    assert run(tmp_path, fb=False, with_window=True) == (1, 1)


def test_window_verdict_names_the_failing_stage(tmp_path):
    assert run(tmp_path, fb=False, half=2.5, with_window=True) == (0, 1)
    assert run(tmp_path, fb=False, quarter=2.5, with_window=True) == (1, 0)
