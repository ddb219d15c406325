import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ctrl.sv"
HEADER = ROOT / "sw" / "wimquad_regs.h"
DOC = ROOT / "doc" / "ctrl.md"
WORD_BITS = 32


class MapError(ValueError):
    pass


def _number(text):
    text = text.strip().lower().rstrip("u")
    try:
        return int(text, 16) if text.startswith("0x") else int(text)
    except ValueError:
        raise MapError(f"not a number: {text!r}") from None


# rtl

LOCALPARAM = re.compile(r"localparam\s+logic\s*\[(\d+):0\]\s*(ADDR|ST|CAUSE)_(\w+)\s*=\s*(\d+)'([hd])([0-9A-Fa-f]+)\s*;")
DECLARATION = re.compile(r"^\s*(?:input|output)?\s*logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*(?:[;,]|$)", re.MULTILINE)
SIZED = re.compile(r"(\d+)'[bdh][0-9a-fA-F_]+")


def _widths(text):
    widths = {}
    for high, low, name in DECLARATION.findall(text):
        widths[name] = int(high) - int(low) + 1 if high else 1
    return widths


def _concatenation(items, widths, register):
    """Fields of a read word from the concatenation that drives prdata, most significant first."""
    fields = {}
    position = WORD_BITS
    for item in items:
        item = item.strip()
        sized = SIZED.fullmatch(item)
        if sized:
            width, name = int(sized.group(1)), None
        elif re.fullmatch(r"\w+", item) and item in widths:
            width, name = widths[item], item
        else:
            raise MapError(f"{register}: cannot read {item!r} in its read word")
        position -= width
        if name:
            fields[name] = (position, width)
    if position != 0:
        raise MapError(f"{register}: its read word is {WORD_BITS - position} bits, not {WORD_BITS}")
    return fields


def rtl_map(text):
    """Addresses, read fields, CTRL's write-only fields, states and causes of ctrl."""
    addresses, states, causes = {}, {}, {}
    groups = {"ADDR": addresses, "ST": states, "CAUSE": causes}
    for line in text.splitlines():
        if not re.search(r"localparam\b.*\b(ADDR|ST|CAUSE)_", line):
            continue
        match = LOCALPARAM.search(line)
        if not match:
            raise MapError(f"cannot read {line.strip()!r}")
        _, group, name, _, base, value = match.groups()
        groups[group][name] = int(value, 16 if base == "h" else 10)
    if not addresses or not states or not causes:
        raise MapError("no ADDR_, ST_ or CAUSE_ localparams")

    widths = _widths(text)
    fields = {}
    for name in addresses:
        match = re.search(rf"ADDR_{name}:\s*prdata\s*=\s*\{{([^}}]*)\}}\s*;", text)
        if not match:
            raise MapError(f"no read word for ADDR_{name}")
        fields[name] = _concatenation(match.group(1).split(","), widths, name)

    # start and soft_reset are taken from pwdata and read as 0, rate and trim_en are read back
    written = {}
    for name, pattern in (("start", r"assign\s+start\s*=[^;]*\bpwdata\[(\d+)\]\s*&&\s*!pwdata\[\d+\]\s*;"),
                          ("soft_reset", r"assign\s+soft_reset\s*=[^;]*\bpwdata\[(\d+)\]\s*;"),
                          ("rate", r"assign\s+write_rate\s*=\s*pwdata\[(\d+):(\d+)\]\s*;"),
                          ("trim_en", r"trim_en\s*<=\s*pwdata\[(\d+)\]\s*;")):
        match = re.search(pattern, text)
        if not match:
            raise MapError(f"no write of CTRL's {name}")
        bits = [int(bit) for bit in match.groups()]
        written[name] = (bits[-1], bits[0] - bits[-1] + 1)
    for name in ("rate", "trim_en"):
        if fields["CTRL"].get(name) != written[name]:
            raise MapError(f"CTRL's {name} is written at {written[name]} and read at {fields['CTRL'].get(name)}")
    fields["CTRL"] = written
    return {"addresses": addresses, "fields": fields, "states": states, "causes": causes}


# header

DEFINE = re.compile(r"#define\s+WQ_(\w+)\s+(0x[0-9A-Fa-f]+u?|\d+u?)\s*$")


def header_map(text):
    addresses, states, causes, fields = {}, {}, {}, {}
    for line in text.splitlines():
        if not line.startswith("#define WQ_") or re.match(r"#define\s+WQ_(FIELD|PLACE)\(", line):
            continue
        match = DEFINE.match(line.strip())
        if not match:
            raise MapError(f"cannot read {line.strip()!r}")
        name, value = match.group(1), _number(match.group(2))
        if name.startswith("ADDR_"):
            addresses[name[5:]] = value
        elif name.startswith("STATE_"):
            states[name[6:]] = value
        elif name.startswith("CAUSE_"):
            causes[name[6:]] = value
        elif name.endswith(("_SHIFT", "_BITS")):
            stem, kind = name.rsplit("_", 1)
            register, field = stem.split("_", 1)
            fields.setdefault(register, {}).setdefault(field.lower(), {})[kind] = value
        else:
            raise MapError(f"no meaning for WQ_{name}")
    for register, found in fields.items():
        for field, parts in found.items():
            if set(parts) != {"SHIFT", "BITS"}:
                raise MapError(f"WQ_{register}_{field.upper()} needs both _SHIFT and _BITS")
            found[field] = (parts["SHIFT"], parts["BITS"])
    if not addresses or not states or not causes or not fields:
        raise MapError("no addresses, fields, states or causes")
    return {"addresses": addresses, "fields": fields, "states": states, "causes": causes}


# datasheet of ctrl, section Registers

def _section(text, title):
    match = re.search(rf"^## {re.escape(title)}\s*$(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MapError(f"no section {title}")
    return match.group(1)


def _rows(lines):
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]


def _tables(section):
    tables, current = [], []
    for line in section.splitlines() + [""]:
        if line.startswith("|"):
            current.append(line)
        elif current:
            tables.append(_rows(current))
            current = []
    return tables


def _span(text, parse):
    """'0x0C to 0x18' or 'TRIM0 to TRIM3' as a list, a single value as a list of one."""
    parts = [part.strip() for part in text.split(" to ")]
    if len(parts) == 1:
        return [parse(parts[0])]
    if len(parts) != 2:
        raise MapError(f"cannot read {text!r}")
    return [parse(parts[0]), parse(parts[1])]


def _register_names(text):
    names = _span(text, lambda part: part)
    if len(names) == 1:
        if not re.fullmatch(r"[A-Z][A-Z0-9]*", names[0]):
            raise MapError(f"not a register name: {text!r}")
        return names
    first, last = (re.fullmatch(r"([A-Z]+)(\d+)", name) for name in names)
    if not first or not last or first.group(1) != last.group(1):
        raise MapError(f"not a register range: {text!r}")
    return [f"{first.group(1)}{index}" for index in range(int(first.group(2)), int(last.group(2)) + 1)]


def _bits(text):
    match = re.fullmatch(r"(\d+)(?::(\d+))?", text)
    if not match:
        raise MapError(f"not a bit range: {text!r}")
    high = int(match.group(1))
    low = int(match.group(2)) if match.group(2) is not None else high
    if low > high or high >= WORD_BITS:
        raise MapError(f"not a bit range: {text!r}")
    return low, high - low + 1


def doc_map(text):
    section = _section(text, "Registers")
    tables = _tables(section)
    registers = next((table for table in tables if table[0][:4] == ["Address", "Register", "Bits", "Field"]), None)
    values = next((table for table in tables if table[0][:2] == ["state", "Name"]), None)
    if registers is None or values is None:
        raise MapError("no register table or no table of STATUS values")

    addresses, fields = {}, {}
    names = None
    for row in registers[2:]:
        if len(row) != len(registers[0]):
            raise MapError(f"row of {len(row)} cells: {row}")
        address, register, bits, field = row[:4]
        if address or register:
            names = _register_names(register)
            spots = _span(address, _number)
            if len(spots) == 2 and len(names) > 1 and (spots[1] - spots[0]) != 4 * (len(names) - 1):
                raise MapError(f"{address} does not hold {register} one word apart")
            if len(spots) != min(len(names), 2):
                raise MapError(f"{address} does not match {register}")
            for index, name in enumerate(names):
                addresses[name] = spots[0] + 4 * index
        if names is None:
            raise MapError("a field before the first register")
        words = field.split()
        if not words:
            raise MapError(f"no field name in {row}")
        for name in names:
            fields.setdefault(name, {})[words[0]] = _bits(bits)

    header = values[0]
    states, causes = {}, {}
    for target, column in ((states, "state"), (causes, "fail_cause")):
        if column not in header or header[header.index(column) + 1] != "Name":
            raise MapError(f"no {column} column")
        index = header.index(column)
        for row in values[2:]:
            if len(row) != len(header):
                raise MapError(f"row of {len(row)} cells: {row}")
            if row[index]:
                target[row[index + 1]] = _number(row[index])
    if not addresses or not states or not causes:
        raise MapError("no addresses, states or causes")
    return {"addresses": addresses, "fields": fields, "states": states, "causes": causes}


def load(rtl=RTL, header=HEADER, doc=DOC):
    def read(path):
        try:
            return Path(path).read_text()
        except OSError as error:
            raise MapError(f"cannot read {path}: {error}") from error
    return rtl_map(read(rtl)), header_map(read(header)), doc_map(read(doc))


def differences(rtl, header, doc):
    """Every disagreement of the three: addresses of every register, CTRL and STATUS fields in
    full, the header's other fields, and the fail causes."""
    found = []

    def compare(what, values):
        reference = values[0][1]
        for source, value in values[1:]:
            if value != reference:
                found.append(f"{what}: {values[0][0]} {reference}, {source} {value}")

    compare("addresses", [("rtl", rtl["addresses"]), ("header", header["addresses"]), ("doc", doc["addresses"])])
    for register in ("CTRL", "STATUS"):
        compare(f"{register} fields", [("rtl", rtl["fields"].get(register)),
                                       ("header", header["fields"].get(register)),
                                       ("doc", doc["fields"].get(register))])

    # the header names TRIM0 to TRIM3 as TRIM and their code as code
    for register, found_fields in header["fields"].items():
        if register in ("CTRL", "STATUS"):
            continue
        targets = [name for name in rtl["addresses"] if re.fullmatch(rf"{register}\d*", name)]
        if not targets:
            found.append(f"header field of {register}, which ctrl does not have")
        for target in targets:
            rtl_fields, doc_fields = rtl["fields"][target], doc["fields"].get(target, {})
            for field, value in found_fields.items():
                rtl_value = rtl_fields.get(field, next(iter(rtl_fields.values())) if len(rtl_fields) == 1 else None)
                doc_value = doc_fields.get(field, next(iter(doc_fields.values())) if len(doc_fields) == 1 else None)
                compare(f"{target} {field}", [("header", value), ("rtl", rtl_value), ("doc", doc_value)])

    compare("fail causes", [("rtl", {name.lower(): value for name, value in rtl["causes"].items()}),
                            ("header", {name.lower(): value for name, value in header["causes"].items()}),
                            ("doc", doc["causes"])])
    compare("states", [("rtl", rtl["states"]), ("header", header["states"])])
    compare("state values", [("rtl", sorted(rtl["states"].values())), ("doc", sorted(doc["states"].values()))])
    return found
