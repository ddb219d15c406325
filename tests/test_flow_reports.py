from pathlib import Path

import pytest

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# slack

def test_worst_slacks_known_answer():
    assert reports.worst_slacks(case("flow_report_slow.txt")) == (-7.672, 0.118)
    assert reports.worst_slacks(case("flow_report_fast.txt")) == (0.431, -0.027)


def test_worst_picks_the_least_in_both_orders():
    assert reports.worst({"slow": -7.672, "fast": 0.431}) == ("slow", -7.672)
    assert reports.worst({"fast": 0.431, "slow": -7.672}) == ("slow", -7.672)
    assert reports.worst({"slow": 0.118, "fast": -0.027}) == ("fast", -0.027)
    assert reports.worst({"fast": -0.027, "slow": 0.118}) == ("fast", -0.027)


def test_worst_slacks_fail_on_garbled_or_missing_lines():
    with pytest.raises(ReportError):
        reports.worst_slacks(case("flow_report_garbled.txt"))
    with pytest.raises(ReportError):
        reports.worst_slacks("worst slack min 0.1\n")
    with pytest.raises(ReportError):
        reports.worst_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")
    with pytest.raises(ReportError):
        reports.worst({})


# violations

def test_route_drc_counts_entries():
    assert reports.route_drc_violations(case("flow_route_drc.rpt")) == 3
    assert reports.route_drc_violations("") == 0


def test_route_drc_fails_on_garbled_report():
    with pytest.raises(ReportError):
        reports.route_drc_violations("bbox = ( 1, 2 ) - ( 3, 4 )\n")


def test_antenna_takes_the_last_check():
    assert reports.antenna_violations(case("flow_route.log")) == 1


def test_antenna_fails_without_a_check():
    with pytest.raises(ReportError):
        reports.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_markers_counts_items():
    assert reports.drc_markers(case("flow_drc.lyrdb")) == (2, 2)
    assert reports.drc_markers("<report-database><items/></report-database>") == (0, 0)


def test_drc_markers_fail_on_missing_or_garbled_report():
    for garbled in ("", "<report-database><items>", "<report-database/>", "<other><items/></other>",
                    "<report-database><items><item/></items></report-database>"):
        with pytest.raises(ReportError):
            reports.drc_markers(garbled)


# cells and power

def test_cell_usage_leaves_out_fill_and_tap():
    usage = reports.cell_usage(case("flow_report_slow.txt"))
    assert usage["cells"] == 11838
    assert usage["flipflops"] == 851
    assert usage["area_um2"] == pytest.approx(153756.0, abs=0.01)


def test_cell_usage_fails_without_its_rows():
    with pytest.raises(ReportError):
        reports.cell_usage(case("flow_report_garbled.txt"))
    with pytest.raises(ReportError):
        reports.cell_usage("== cells\n")
    text = case("flow_report_slow.txt").replace("  Inverter                                500", "  Inverter                                501")
    with pytest.raises(ReportError):
        reports.cell_usage(text)


def test_power_groups():
    groups = reports.power(case("flow_report_slow.txt"))
    assert groups["Sequential"] == pytest.approx(2.412459e-3)
    assert groups["Clock"] == pytest.approx(1.750100e-3)
    assert groups["Total"] == pytest.approx(25.68977e-3)


def test_power_fails_without_a_group():
    with pytest.raises(ReportError):
        reports.power(case("flow_report_garbled.txt"))


# paths

def test_paths_known_answer():
    found = reports.paths(case("flow_report_slow.txt"))
    assert found[0] == ("averaging[0]$_DFFE_PN0P_/Q", "best0[1]$_DFFE_PN0P_/D", -7.672, 61)
    assert len(found) == 3


def test_paths_fail_on_garbled_line():
    with pytest.raises(ReportError):
        reports.paths("path a/Q b/D slack x levels 3\n")
