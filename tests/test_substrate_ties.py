"""Farthest N+ active from a substrate tie (scripts/substrate_ties.py), on small layouts drawn here."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import substrate_ties  # noqa: E402

db = substrate_ties.db

NPLUS = "nplus"
TIE = "tie"
WELLTIE = "welltie"


def draw(path, shapes):
    """shapes: (kind, x1, y1, x2, y2) in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    activ = layout.layer(*substrate_ties.ACTIV)
    psd = layout.layer(*substrate_ties.PSD)
    nwell = layout.layer(*substrate_ties.NWELL)
    for kind, x1, y1, x2, y2 in shapes:
        box = db.DBox(x1, y1, x2, y2)
        top.shapes(activ).insert(box)
        if kind in (TIE, WELLTIE):
            top.shapes(psd).insert(box.enlarged(0.1, 0.1))
        if kind == WELLTIE:
            top.shapes(nwell).insert(box.enlarged(1.0, 1.0))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, limit=20.0):
    lines, status = substrate_ties.report(draw(tmp_path / "blk.gds", shapes), limit)
    return lines, status


def figure(lines):
    return float(lines[0].split("tie ")[1].split(" um")[0])


def test_strip_tied_at_one_end(tmp_path):
    # N+ from x 0 to 40, the tie 1 um to its left: the far end is 41 um away
    lines, status = measure(tmp_path, [(NPLUS, 0, 0, 40, 1), (TIE, -2, 0, -1, 1)])
    assert figure(lines) == pytest.approx(41.0, abs=0.05)
    assert "(40.00, 0.50)" in lines[0]
    assert status == 1
    assert lines[1] == "blk: beyond 20 um: (19,0;40,1)"


def test_strip_tied_at_both_ends_meets_the_limit(tmp_path):
    # ties 1 um beyond each end of a 36 um strip: its middle is 19 um from both
    lines, status = measure(tmp_path, [(TIE, -2, 0, -1, 1), (NPLUS, 0, 0, 36, 1),
                                       (TIE, 37, 0, 38, 1)])
    assert figure(lines) == pytest.approx(19.0, abs=0.05)
    assert status == 0
    assert len(lines) == 1


def test_distance_is_euclidean(tmp_path):
    # the far corner (11, 11) of the N+ box is 10 um from the tie's corner (1, 1) along each axis
    lines, _ = measure(tmp_path, [(NPLUS, 10, 10, 11, 11), (TIE, 0, 0, 1, 1)])
    assert figure(lines) == pytest.approx(200 ** 0.5, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_devices_in_either_order(tmp_path, order):
    near = (NPLUS, 5, 0, 6, 1)   # 5 um from the tie
    far = (NPLUS, 15, 0, 16, 1)  # 15 um from the tie
    devices = [near, far] if order == 0 else [far, near]
    lines, status = measure(tmp_path, [(TIE, -1, 0, 0, 1)] + devices)
    assert figure(lines) == pytest.approx(16.0, abs=0.05)
    assert "(16.00, 0.50)" in lines[0]
    assert status == 0


def test_tie_inside_a_well_is_no_substrate_tie(tmp_path):
    lines, status = measure(tmp_path, [(NPLUS, 0, 0, 1, 1), (WELLTIE, 3, 0, 4, 1)])
    assert status == 1
    assert "no substrate tie" in lines[0]


def test_limit_is_an_argument(tmp_path):
    lines, status = measure(tmp_path, [(NPLUS, 0, 0, 10, 1), (TIE, -2, 0, -1, 1)], limit=5.0)
    assert figure(lines) == pytest.approx(11.0, abs=0.05)
    assert status == 1
    assert lines[1] == "blk: beyond 5 um: (4,0;10,1)"


def test_missing_layout_fails(tmp_path, capsys):
    assert substrate_ties.main([str(tmp_path / "none.gds")]) == 2
    assert "no layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout at all\n")
    assert substrate_ties.main([str(bad)]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_layout_without_nplus_fails(tmp_path, capsys):
    path = draw(tmp_path / "ties.gds", [(TIE, 0, 0, 1, 1)])
    assert substrate_ties.main([str(path)]) == 2
    assert "no N+ active" in capsys.readouterr().err
