import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import annotate  # noqa: E402

SCHEMATIC = """** sch_path: block.sch
.subckt blk a b vss
XM1 a b n1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XR1 n1 vss vss rppd w=1u l=10u m=1 b=0
.ends
"""

EXTRACTED = """* blk, extracted
.subckt blk a b vss
X0 a b n1 vss sg13_lv_nmos w=2u l=0.13u
X1 a b n1 vss sg13_lv_nmos w=2u l=0.13u
X2 n1 mid vss rppd l=5u w=1u
X3 mid vss vss rppd l=5u w=1u
Cw0 a b 1.5e-15
Cw1 b a 0.5e-15
Cw2 n1 mid 2e-16
Cw3 mid vss 3e-16
Cw4 a vss 4f
Rfloat0 mid 0 1e15
.ends blk
"""


def test_keeps_devices_and_merges_wiring():
    text, total, dropped = annotate.annotate(SCHEMATIC, EXTRACTED, "blk")
    assert "XM1 a b n1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1" in text
    assert "X0 " not in text and "rppd l=5u" not in text
    assert "Cwire0 a b 2e-15" in text
    assert "Cwire1 a vss 4e-15" in text
    # the middle of the split resistor is not a schematic net: its capacitor to n1 goes to vss
    assert "Cwire2 n1 vss 2e-16" in text
    assert total == pytest.approx(6.2e-15)
    assert dropped == pytest.approx(3e-16)


def test_refuses_other_ports_and_garbled_values():
    with pytest.raises(annotate.AnnotateError):
        annotate.annotate(SCHEMATIC, EXTRACTED.replace(".subckt blk a b vss", ".subckt blk b a vss"), "blk")
    with pytest.raises(annotate.AnnotateError):
        annotate.annotate(SCHEMATIC, EXTRACTED.replace("4f", "four"), "blk")
    with pytest.raises(annotate.AnnotateError):
        annotate.annotate(SCHEMATIC, EXTRACTED, "other")


def test_refuses_an_extraction_without_wiring():
    bare = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(annotate.AnnotateError):
        annotate.annotate(SCHEMATIC, bare, "blk")
