#!/usr/bin/env python3
"""Model header for hand-run block benches, from the corner table of the limits file."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wimquad.limits.toml"

PASSIVE = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def corner(name, limits=LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"header: no corner {name} in {limits}")


def header(name, temp=None, limits=LIMITS):
    """Model lines of a corner; temp moves it to a crossing's temperature."""
    entry = dict(corner(name, limits))
    if temp is not None:
        entry["temp"] = float(temp)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = entry["process"]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: header.py CORNER [TEMPERATURE]")
    sys.stdout.write(header(*sys.argv[1:]))
