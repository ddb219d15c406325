import re
from xml.etree import ElementTree


class ReportError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one match, found {len(found)}")
    return found[0]


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    setup = float(_single(rf"^worst slack max ({NUMBER})\s*$", text, "setup slack"))
    hold = float(_single(rf"^worst slack min ({NUMBER})\s*$", text, "hold slack"))
    return setup, hold


def worst(by_corner):
    """The corner with the least value, and that value."""
    if not by_corner:
        raise ReportError("no corner to compare")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def route_drc_violations(text):
    """Violations left by the detailed router (its -output_drc file, empty when clean)."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0:
        raise ReportError("route DRC report holds no violation entries")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule at the last check_antennas of a log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise ReportError("no antenna check in the log")
    return int(found[-1])


# every rule of the deck on global density or on coverage in an 800 um window, both wider
# than the block, so the chip's own fill around it decides them
GLOBAL_DENSITY = {"AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k",
                  "M5.j/k", "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k", "TM1.c/d",
                  "TM2.c/d"}


def drc_markers(text):
    """Markers of a KLayout report database (.lyrdb): those of local rules, and those of the
    global density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC report has no items")
    local = 0
    density = 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ReportError("DRC marker without a category")
        if category.strip().strip("'") in GLOBAL_DENSITY:
            density += 1
        else:
            local += 1
    return local, density


PHYSICAL = ("Fill cell", "Tap cell", "Endcap cell")


def cell_usage(text):
    """Cells, their area in um2 and flip-flops from report_cell_usage, fill and tap cells left out."""
    if "Cell type report:" not in text:
        raise ReportError("no cell type report")
    block = text.split("Cell type report:", 1)[1]
    rows = {}
    for line in block.splitlines()[1:]:
        match = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows or "Sequential cell" not in rows:
        raise ReportError("cell type report without its total or sequential row")
    count, area = rows["Total"]
    for label in PHYSICAL:
        if label in rows:
            count -= rows[label][0]
            area -= rows[label][1]
    listed = sum(rows[label][0] for label in rows if label != "Total")
    if listed != rows["Total"][0]:
        raise ReportError("cell type rows do not add up to the total")
    return {"cells": count, "area_um2": area, "flipflops": rows["Sequential cell"][0]}


def power(text):
    """Total power in W of each group of report_power."""
    groups = {}
    for line in text.splitlines():
        match = re.match(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+"
                         rf"({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$", line)
        if match:
            if match.group(1) in groups:
                raise ReportError(f"power group {match.group(1)} twice")
            groups[match.group(1)] = float(match.group(5))
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        if group not in groups:
            raise ReportError(f"no {group} row in the power report")
    return groups


def paths(text):
    """Setup paths from the report script: startpoint, endpoint, slack in ns and logic levels."""
    found = []
    for line in text.splitlines():
        if line.startswith("path "):
            match = re.fullmatch(rf"path (\S+) (\S+) slack ({NUMBER}) levels (\d+)", line.strip())
            if not match:
                raise ReportError(f"garbled path line: {line[:60]!r}")
            found.append((match.group(1), match.group(2), float(match.group(3)), int(match.group(4))))
    return found
