#!/usr/bin/env python3
"""A drawn block's schematic netlist with the wiring capacitance of its extraction added.

The extraction that `signoff extract` writes splits every multi-finger and multiplied device
into its single fingers, which more than doubles the device count of the ring and the phase
buffer and slows the whole loop deck about threefold. This netlist keeps the schematic's
devices and adds each wiring capacitor of the extraction between the same two nets. A
capacitor to a net that the schematic does not have (a floating piece of metal, the middle of
a folded resistor) goes to vss; one between two such nets is left out.
"""
import re
import sys
from pathlib import Path


class AnnotateError(ValueError):
    pass


def subckt(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            ports = lines[start].split()[2:]
            return ports, lines[start + 1:index]
    raise AnnotateError(f"no complete subckt {name}")


def nets(body):
    """Nets named on the device lines of a body."""
    found = set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        for word in words[1:]:
            if "=" in word:
                break
            found.add(word)
    return found


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise AnnotateError(f"capacitance {text!r} is not a number")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale


def wiring(body):
    """(net, net, farad) of every capacitor element of an extracted body."""
    caps = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "Cc":
            if len(words) < 4:
                raise AnnotateError(f"capacitor line {line!r} is short")
            caps.append((words[1], words[2], value(words[3])))
    if not caps:
        raise AnnotateError("the extraction holds no wiring capacitance")
    return caps


def annotate(schematic_text, extracted_text, name, ground="vss"):
    ports, body = subckt(schematic_text, name)
    extracted_ports, extracted_body = subckt(extracted_text, name)
    if extracted_ports != ports:
        raise AnnotateError(f"ports differ: schematic {ports}, extraction {extracted_ports}")
    known = nets(body) | set(ports)
    if ground not in known:
        raise AnnotateError(f"the schematic has no net {ground}")
    merged = {}
    dropped = 0.0
    for first, second, farad in wiring(extracted_body):
        first = first if first in known else ground
        second = second if second in known else ground
        if first == second:
            dropped += farad
            continue
        key = tuple(sorted((first, second)))
        merged[key] = merged.get(key, 0.0) + farad
    total = sum(merged.values())
    lines = [f"* {name}: schematic devices with the wiring capacitance of its extraction",
             f"* written by scripts/annotate.py; {total * 1e15:.1f} fF kept, {dropped * 1e15:.1f} fF within one net left out",
             f".subckt {name} {' '.join(ports)}", *body]
    lines += [f"Cwire{index} {a} {b} {farad:.6g}" for index, ((a, b), farad) in enumerate(sorted(merged.items()))]
    lines += [f".ends {name}", ""]
    return "\n".join(lines), total, dropped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        raise SystemExit("usage: annotate.py NAME SCHEMATIC EXTRACTED OUT")
    name, schematic, extracted, out = argv
    try:
        text, total, dropped = annotate(Path(schematic).read_text(), Path(extracted).read_text(), name)
    except (OSError, AnnotateError) as error:
        raise SystemExit(f"annotate: {error}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"{name}: {total * 1e15:.1f} fF of wiring kept, {dropped * 1e15:.1f} fF left out")


if __name__ == "__main__":
    main()
