import ast
import operator
import re
from pathlib import Path

CTRL = Path(__file__).resolve().parents[1] / "rtl" / "ctrl.sv"
REF_HZ = 1.0e8
UPDATE = 16384
LEARNING_READINGS = 2
LEARNING_UPDATES = 16
SHORTEST_READING = 4
LONGEST_READING = 64
# the request and done toggles cross two synchronisers, and ref copies and then decides over seven cycles
READING_OVERHEAD_CYCLES = 24

LOCALPARAM = re.compile(r"localparam\b[^=;]*?\b(\w+)\s*=\s*([^;]+);")
LITERAL = re.compile(r"(\d+)?\s*'\s*[sS]?([bBoOdDhH])\s*([0-9a-fA-F_xXzZ]+)")
BASES = {"b": 2, "o": 8, "d": 10, "h": 16}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Pow: operator.pow, ast.LShift: operator.lshift, ast.RShift: operator.rshift,
             ast.FloorDiv: operator.floordiv}


def _literal(match):
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise ValueError(f"unknown bits in {match.group(0)}")
    return str(int(digits, BASES[match.group(2).lower()]))


def _evaluate(node, known):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body, known)
    if isinstance(node, ast.Constant) and isinstance(node.value, int):
        return node.value
    if isinstance(node, ast.Name) and node.id in known:
        return known[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, known)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, known), _evaluate(node.right, known))
    raise ValueError("not a constant expression")


def constants(text):
    """Integer localparams of a SystemVerilog source; the ones that are not plain integer
    expressions (casts, concatenations) are left out."""
    found = {}
    for name, expression in LOCALPARAM.findall(text):
        try:
            python = LITERAL.sub(_literal, expression.strip()).replace("/", "//")
            found[name] = _evaluate(ast.parse(python, mode="eval"), found)
        except (SyntaxError, ValueError):
            continue
    return found


def ctrl_constants(path=None, names=("UPDATE_BUDGET", "WALL_LIMIT", "SCLK_WINDOW", "DISCARD_LIMIT")):
    path = CTRL if path is None else path
    try:
        found = constants(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"no ctrl source: {error}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{Path(path).name} gives no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if any(value <= 0 for value in values.values()):
        raise ValueError(f"{Path(path).name} gives a constant at or below zero: {values}")
    return values


def trim_limit_s(sclk_hz, values=None):
    """Longest time from lock to the end of the trim: the sclk count, step learning with
    every reading discarded twice, the update budget overrun by one reading at 64 and then
    the second reading of a pair, the readings' handshakes, and one reading that runs
    into the wall limit."""
    if not sclk_hz > 0:
        raise ValueError("sclk must be positive")
    if values is None:
        values = ctrl_constants()
    learning = LEARNING_READINGS * values["DISCARD_LIMIT"] * LEARNING_UPDATES
    trimming = values["UPDATE_BUDGET"] + 2 * LONGEST_READING
    readings = LEARNING_READINGS * values["DISCARD_LIMIT"] + trimming // SHORTEST_READING
    cycles = values["SCLK_WINDOW"] + values["WALL_LIMIT"] + readings * READING_OVERHEAD_CYCLES
    return (learning + trimming) * UPDATE / sclk_hz + cycles / REF_HZ
