"""Running ngspice decks for the benches, inside or outside a sign-off run."""
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from wimquad import slots

ROOT = Path(__file__).resolve().parent.parent

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# lines of an ngspice log that void a run
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation interrupted|"
    r"no such vector|singular matrix|could not find|unknown subckt",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Setting:
    corner: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vcore: float
    temp: float


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit():
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def setting(bench, corner=None):
    """The corner, model header, cell netlist and run folder of a bench.

    Under a sign-off run these come from its SIGNOFF_ variables; by hand, from the
    limits file's corner table and the netlists that make writes into build/cells.
    """
    if "SIGNOFF_HEADER" in os.environ:
        try:
            return Setting(
                corner=os.environ["SIGNOFF_CORNER"],
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                vcore=float(os.environ["SIGNOFF_VCORE"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
            )
        except KeyError as missing:
            raise SimulationError(f"sign-off variable {missing} is not set") from None
    sys.path.insert(0, str(ROOT / "scripts"))
    import header as corners

    corner = corner or "tt"
    entry = corners.entry(corner)
    folder = ROOT / "build" / "bench" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(corners.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{path}"\n' for path in cell_netlists()))
    return Setting(
        corner=corner,
        header=header_path,
        netlist=netlist,
        folder=folder,
        vdd=float(entry["vdd"]),
        vcore=float(entry["params"]["vcore"]),
        temp=float(entry["temp"]),
    )


def cell_netlists(root=ROOT):
    """Schematic netlists from build/cells, each drawn block's (cells/NAME/layout.tcl) replaced
    by its annotated netlist in build/annotated, as the sign-off simulates it."""
    cells = sorted((root / "build" / "cells").glob("*.spice"))
    if not cells:
        raise SimulationError("no cell netlists in build/cells: run make netlists")
    annotated = root / "build" / "annotated"
    chosen = []
    for path in cells:
        if (root / "cells" / path.stem / "layout.tcl").is_file():
            if not (annotated / path.name).is_file():
                raise SimulationError(f"{path.stem} is drawn but build/annotated/{path.name} is missing: "
                                      "run make annotated")
            path = annotated / path.name
        chosen.append(path)
    return chosen


@dataclass
class Run:
    log: str
    cpu_seconds: float
    timepoints: int
    wall_seconds: float


def run(deck, folder, name):
    """Write and run one deck in batch mode; fail on any error line or a non-zero exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    with slots.held(), open(log_path, "w") as log_file:
        start = time.monotonic()
        # CPU seconds from the child's own usage, because ngspice's analysis time is wall time
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = status = os.waitstatus_to_exitcode(wait_status)
    wall = time.monotonic() - start
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if status != 0 or bad:
        raise SimulationError(
            f"{deck_path}: ngspice exit {status}; " + "; ".join(bad[:5])
        )
    points = re.findall(r"Transient timepoints\s*=\s*([0-9]+)", log)
    cpu = usage.ru_utime + usage.ru_stime
    # progress of a long bench, one line a simulation
    print(f"ran {'/'.join(deck_path.parts[-3:])}: {cpu:.0f} CPU s, {wall:.0f} s", file=sys.stderr, flush=True)
    return Run(
        log=log,
        cpu_seconds=cpu,
        timepoints=int(points[-1]) if points else -1,
        wall_seconds=wall,
    )


def includes(setting, top=True):
    """Model header, kit standard cells, the cell netlists and, with top, the hand-written top."""
    lines = [f'.include "{setting.header}"']
    if top:
        lines.append(f'.include "{STDCELLS}"')
    lines.append(f'.include "{setting.netlist}"')
    if top:
        lines.append(f'.include "{ROOT / "cells" / "wimquad.spice"}"')
    return lines


def printed(name, value, unit=""):
    """Print a figure in the form that sign-off reads."""
    text = f"{name} = {value:.6g}"
    print(text, flush=True)
    return text
