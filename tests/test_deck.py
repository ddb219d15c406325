import pytest

from wimquad import deck, spice


@pytest.fixture
def setting(tmp_path):
    return spice.Setting(corner="tt", header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                         folder=tmp_path, vdd=1.5, vcore=1.2, temp=27.0)


def test_header_and_cells_replaced(setting):
    text = "title\n.include header.spice\n.include ../../../cells/filter.spice\nxdut a 0 filter\n.end\n"
    lines = deck.localised(text, setting).splitlines()
    assert lines[0] == "title"
    assert f'.include "{setting.header}"' in lines
    assert f'.include "{setting.netlist}"' in lines
    assert not any("cells/filter.spice" in line for line in lines)
    assert "xdut a 0 filter" in lines


def test_deck_without_header_refused(setting):
    with pytest.raises(spice.SimulationError):
        deck.localised("title\n.include ../../../cells/filter.spice\n.end\n", setting)


def test_figures_read_in_order():
    log = "Circuit: x\nyre_hf              =  1.912027e-04\nratio = 30.1\nnote: done\n"
    assert deck.figures(log) == [("yre_hf", "1.912027e-04"), ("ratio", "30.1")]


def test_no_figures_refused():
    with pytest.raises(spice.SimulationError):
        deck.figures("Circuit: x\nno values here\n")
