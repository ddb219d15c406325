import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["ctrl_sync.sv", "ctrl_reset_sync.sv", "ctrl_fbcount.sv", "ctrl_hist.sv", "ctrl.sv"]
CASES = json.loads((ROOT / "tests" / "cases" / "ctrl_trim.json").read_text())
RESULT = re.compile(r"^result (.*)$", re.MULTILINE)


def parse(text):
    match = RESULT.search(text)
    if match is None:
        raise ValueError("no result line")
    fields = dict(item.split("=", 1) for item in match.group(1).split())
    if "codes" not in fields or "hist" not in fields:
        raise ValueError("result line without codes or hist")
    record = {key: int(value) for key, value in fields.items() if "," not in value}
    for key in ("codes", "hist"):
        record[key] = [int(value) for value in fields[key].split(",")]
        if len(record[key]) != 4:
            raise ValueError(f"{key} needs four values")
    return record


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is missing")
    build = tmp_path_factory.mktemp("ctrl_trim")
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tests" / "ctrl_trim_tb.sv")]
    subprocess.run(["verilator", "--binary", "--timing", "-O3", "-CFLAGS", "-O2", "-j", "1",
                    "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    f"-I{ROOT / 'rtl'}", "--top-module", "ctrl_trim_tb", "-Mdir", str(build),
                    "-o", "ctrl_trim_tb", *sources],
                   check=True, capture_output=True, text=True, timeout=600)
    return build / "ctrl_trim_tb"


def test_parse_reads_a_result_line():
    record = parse("state 7 at 10 us\nresult state=9 done=1 ending=2 codes=-1,0,2,0 hist=1,2,3,4\n")
    assert record == {"state": 9, "done": 1, "ending": 2, "codes": [-1, 0, 2, 0], "hist": [1, 2, 3, 4]}
    with pytest.raises(ValueError):
        parse("state 7 at 10 us\n")
    with pytest.raises(ValueError):
        parse("result state=9 done\n")


@pytest.mark.parametrize("case", CASES, ids=[case["case"] for case in CASES])
def test_trim_ending(simulator, case):
    arguments = [f"+{key}={value}" for key, value in case["plusargs"].items()]
    run = subprocess.run([str(simulator), *arguments], capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stderr
    record = parse(run.stdout)
    for key, value in case["expect"].items():
        assert record[key] == value, (key, run.stdout)
