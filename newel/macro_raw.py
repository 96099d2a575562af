"""ngspice raw file reader"""

import re
from pathlib import Path

import numpy


def read(path):
    """The vectors of a real binary raw file with one plot, as {lower-case name: array}."""
    data = Path(path).read_bytes()
    end = data.find(b"Binary:\n")
    if end < 0:
        raise RuntimeError(f"{path}: no binary section")
    header = data[:end].decode(errors="replace")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", header)
    if not flags or "real" not in flags[1]:
        raise RuntimeError(f"{path}: only real data is read here")
    variables = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", header)[1])
    names = [line.split()[1] for line in re.split(r"(?m)^Variables:", header, maxsplit=1)[1].split("\n") if len(line.split()) >= 3]
    if len(names) != variables:
        raise RuntimeError(f"{path}: {variables} variables announced, {len(names)} listed")
    values = numpy.frombuffer(data[end + len(b"Binary:\n"):], dtype="<f8")
    if values.size < variables * points:
        raise RuntimeError(f"{path}: {values.size} values for {variables} x {points}")
    table = values[:variables * points].reshape(points, variables)
    return {name.lower(): table[:, index].copy() for index, name in enumerate(names)}
