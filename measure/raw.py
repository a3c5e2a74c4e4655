"""ngspice binary raw files (real data: transient and DC), read into arrays by vector name."""
from pathlib import Path

import numpy as np

from . import MeasureError


def read_raw(path):
    """{name: array} of the first plot of a binary, real raw file; names lower case, v(...) unwrapped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields, names, index = {}, [], 0
    while index < len(header):
        line = header[index]
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            names = [part.split()[1] for part in header[index + 1:] if part.strip()]
            break
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data (an AC plot) is not read here")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data where {count} x {points} doubles need {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(points, count)
    return {_plain(name): data[:, column] for column, name in enumerate(names)}


def _plain(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name
