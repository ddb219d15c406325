#!/usr/bin/env python3
"""Model header for hand-run block benches, from the corner table of the limits file."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wimquad.limits.toml"

# crossings run once outside CI, each a corner with some of its settings moved
CROSSINGS = {
    "slow_cold": ("slow", {"temp": -40.0}),
    "fast_hot": ("fast", {"temp": 105.0, "vdd": 1.425, "vcore": 1.14}),
    "ss_bcs": ("slow", {"res": "bcs", "cap": "bcs", "hbt": "bcs"}),
    "ff_wcs": ("fast", {"res": "wcs", "cap": "wcs", "hbt": "wcs"}),
}


def corner(name, limits=LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"header: no corner {name} in {limits}")


def entry(name, temp=None, limits=LIMITS):
    """A corner or a crossing; temp moves it to another temperature."""
    changes = {}
    if name in CROSSINGS:
        name, changes = CROSSINGS[name]
    chosen = dict(corner(name, limits))
    chosen["params"] = dict(chosen.get("params", {}))
    for key, value in changes.items():
        if key == "vcore":
            chosen["params"]["vcore"] = value
        else:
            chosen[key] = value
    if temp is not None:
        chosen["temp"] = float(temp)
    return chosen


def header(name, temp=None, limits=LIMITS):
    chosen = entry(name, temp, limits)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = chosen["process"]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{chosen.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{chosen.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{chosen.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {chosen['temp']}",
        f".param vdd={chosen['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in chosen["params"].items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: header.py CORNER|CROSSING [TEMPERATURE]")
    sys.stdout.write(header(*sys.argv[1:]))
