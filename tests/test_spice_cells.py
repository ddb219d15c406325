import pytest

from wimquad import spice


def test_extracted_netlist_replaces_its_schematic(tmp_path):
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for name in ("ring", "pump"):
        (cells / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    extracted = tmp_path / "build" / "annotated"
    extracted.mkdir()
    (extracted / "ring.spice").write_text(".subckt ring\n.ends\n")
    (tmp_path / "cells" / "ring").mkdir(parents=True)
    (tmp_path / "cells" / "ring" / "layout.tcl").write_text("")
    chosen = spice.cell_netlists(tmp_path)
    assert chosen == [cells / "pump.spice", extracted / "ring.spice"]


def test_drawn_block_without_its_extracted_netlist_fails(tmp_path):
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for name in ("ring", "pump"):
        (cells / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    (tmp_path / "cells" / "ring").mkdir(parents=True)
    (tmp_path / "cells" / "ring" / "layout.tcl").write_text("")
    with pytest.raises(spice.SimulationError, match="make annotated"):
        spice.cell_netlists(tmp_path)


def test_no_schematics_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.cell_netlists(tmp_path)
