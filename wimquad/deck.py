"""A block bench deck from benches/ at a corner, with the corner's models and the cell netlists
in place of the hand-run header and build/cells includes; its figures printed as it prints them."""
import argparse
import re
import sys
from pathlib import Path

from wimquad import spice

HEADER = re.compile(r"^\s*\.include\s+\"?header\.spice\"?\s*$", re.IGNORECASE)
CELL = re.compile(r"^\s*\.include\s+\"?(\.\./)*cells/[\w.]+\.spice\"?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z_0-9]+) += +(\S+)$")


def localised(text, setting):
    """The deck with its header include replaced by the corner's and its cell includes by one
    include of every cell netlist. A deck with no header include is refused."""
    lines, headers = [], 0
    for line in text.splitlines():
        if HEADER.match(line):
            headers += 1
            lines += spice.includes(setting, top=False)
        elif CELL.match(line):
            continue
        else:
            lines.append(line)
    if headers != 1:
        raise spice.SimulationError(f"a block bench deck needs one .include header.spice, found {headers}")
    return "\n".join(lines) + "\n"


def figures(log):
    found = [(match.group(1), match.group(2)) for match in map(FIGURE.match, log.splitlines()) if match]
    if not found:
        raise spice.SimulationError("the deck printed no figures")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="a deck in benches/")
    parser.add_argument("--corner", default=None, help="corner when run by hand")
    args = parser.parse_args(argv)
    path = Path(args.deck)
    setting = spice.setting(path.stem, args.corner)
    run = spice.run(localised(path.read_text(), setting), setting.folder / path.stem, path.stem)
    for name, value in figures(run.log):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
