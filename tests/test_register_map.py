from pathlib import Path

import pytest

from logic import regmap
from logic.sw import Library

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def texts():
    return {name: Path(path).read_text() for name, path in
            (("rtl", regmap.RTL), ("header", regmap.HEADER), ("doc", regmap.DOC))}


def maps(texts, **changes):
    """The three maps, with (old, new) replacements made in some of the texts first."""
    found = {}
    for name, parse in (("rtl", regmap.rtl_map), ("header", regmap.header_map), ("doc", regmap.doc_map)):
        text = texts[name]
        if name in changes:
            old, new = changes[name]
            assert old in text
            text = text.replace(old, new, 1)
        found[name] = parse(text)
    return found["rtl"], found["header"], found["doc"]


def test_rtl_header_and_doc_agree():
    assert regmap.differences(*regmap.load()) == []


def test_known_positions(texts):
    rtl, header, doc = maps(texts)
    assert rtl["addresses"]["STEP"] == 0x38 and doc["addresses"]["TRIM2"] == 0x14
    assert rtl["fields"]["STATUS"]["fail_cause"] == (9, 3)
    assert rtl["fields"]["STATUS"]["averaging"] == (15, 2)
    assert rtl["fields"]["CTRL"] == {"start": (0, 1), "trim_en": (1, 1), "soft_reset": (2, 1), "rate": (4, 6)}
    assert header["fields"]["STATUS"]["lol"] == (6, 1)
    assert doc["fields"]["STATUS"]["trim_ending"] == (13, 2)
    assert doc["causes"]["range"] == 3 and rtl["causes"]["RANGE"] == 3


def test_library_names_the_causes_as_the_doc(texts):
    library = Library()
    _, _, doc = maps(texts)
    assert {library.cause_name(value): value for value in doc["causes"].values()} == doc["causes"]


@pytest.mark.parametrize("source, old, new, what", [
    ("header", "WQ_STATUS_LOCKED_SHIFT       5", "WQ_STATUS_LOCKED_SHIFT       6", "STATUS fields"),
    ("header", "WQ_STATUS_LOL_SHIFT          6", "WQ_STATUS_LOL_SHIFT          5", "STATUS fields"),
    ("header", "WQ_ADDR_SPREAD23  0x40u", "WQ_ADDR_SPREAD23  0x44u", "addresses"),
    ("header", "WQ_CTRL_RATE_BITS         6", "WQ_CTRL_RATE_BITS         5", "CTRL fields"),
    ("header", "WQ_CAUSE_STEP         4u", "WQ_CAUSE_STEP         5u", "fail causes"),
    ("header", "WQ_TRIM_CODE_BITS    6", "WQ_TRIM_CODE_BITS    5", "TRIM"),
    ("header", "WQ_BAND_BAND_SHIFT   0", "WQ_BAND_BAND_SHIFT   1", "BAND band"),
    ("rtl", "ADDR_HOLDWAIT = 8'h34", "ADDR_HOLDWAIT = 8'h38", "addresses"),
    ("rtl", "write_error, fail_cause, trim_fail", "fail_cause, write_error, trim_fail", "STATUS fields"),
    ("rtl", "assign write_rate = pwdata[9:4]", "assign write_rate = pwdata[10:5]", None),
    ("doc", "| 0x38 | STEP |", "| 0x3C | STEP |", "addresses"),
    ("doc", "| | | 7 | trim_done |", "| | | 8 | trim_done |", "STATUS fields"),
    ("doc", "| 0x0C to 0x18 | TRIM0 to TRIM3 |", "| 0x0C to 0x18 | TRIM0 to TRIM2 |", None),
    ("doc", "| 3 | range |", "| 4 | range |", "fail causes"),
])
def test_a_difference_is_found(texts, source, old, new, what):
    if what is None:
        with pytest.raises(regmap.MapError):
            maps(texts, **{source: (old, new)})
        return
    found = regmap.differences(*maps(texts, **{source: (old, new)}))
    assert found and all(line.startswith(what) for line in found), found


@pytest.mark.parametrize("source, old, new", [
    ("rtl", "ADDR_STEP:     prdata = {22'd0, step};", "ADDR_STEP:     prdata = {21'd0, step};"),
    ("rtl", "ADDR_SCLK:     prdata = {14'd0, sclk_measured};", "ADDR_SCLK:     prdata = {14'd0, sclk_measured[17:0]};"),
    ("rtl", "localparam logic [7:0] ADDR_BAND     = 8'h08;", "localparam logic [7:0] ADDR_BAND     = BASE + 8;"),
    ("rtl", "assign soft_reset", "assign reset_soft"),
    ("header", "#define WQ_ADDR_BAND      0x08u", "#define WQ_ADDR_BAND      WQ_BASE + 8"),
    ("header", "#define WQ_TRIM_CODE_BITS    6\n", ""),
    ("header", "#define WQ_STATE_FAIL     10u", "#define WQ_FAIL_STATE     10u"),
    ("doc", "## Registers", "## Register block"),
    ("doc", "| | | 9:4 | rate (24, 28 or 32) |", "| | | 4:9 | rate (24, 28 or 32) |"),
    ("doc", "| 0x34 | HOLDWAIT |", "| 34h | HOLDWAIT |"),
    ("doc", "| 0x1C to 0x28 | HIST0 to HIST3 |", "| 0x1C to 0x2C | HIST0 to HIST3 |"),
    ("doc", "| state | Name |", "| State | Name |"),
])
def test_garbled_input_fails(texts, source, old, new):
    with pytest.raises(regmap.MapError):
        maps(texts, **{source: (old, new)})


def test_garbled_case_files_fail():
    with pytest.raises(regmap.MapError):
        regmap.doc_map((CASES / "regmap_doc_garbled.md").read_text())
    with pytest.raises(regmap.MapError):
        regmap.header_map((CASES / "regmap_header_garbled.h").read_text())


def test_missing_file_fails(tmp_path):
    with pytest.raises(regmap.MapError):
        regmap.load(header=tmp_path / "none.h")
