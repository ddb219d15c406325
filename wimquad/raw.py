"""Reader for ngspice raw files (binary, real) written with `write`."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: array} of the last plot in an ngspice binary raw file."""
    data = Path(path).read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")
    plots = {}
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise RawError(f"{path}: no binary section")
        header = data[position:marker].decode("latin-1").splitlines()
        fields, names = {}, []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 3 and parts[0].isdigit():
                    names.append(parts[1])
                    continue
                in_variables = False
            if line.startswith("Variables:"):
                in_variables = True
                continue
            if ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip().lower()] = value.strip()
        if "complex" in fields.get("flags", "").lower():
            raise RawError(f"{path}: complex data is not read here")
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header lacks variable or point count") from error
        if len(names) != count:
            raise RawError(f"{path}: {len(names)} names for {count} variables")
        start = marker + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise RawError(f"{path}: truncated data, {len(data) - start} of {size} bytes")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        table = table.reshape(points, count)
        plots = {name.lower(): table[:, index].copy() for index, name in enumerate(names)}
        position = start + size
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots
