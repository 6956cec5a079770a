"""DC sweeps on an extracted netlist, written out by ngspice and crossed here."""

import tempfile
from pathlib import Path

from fo16 import ngspice
from fo16.char import corners


class BenchError(Exception):
    pass


def run(text, folder, name):
    try:
        return ngspice.run(text, folder, name)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def read(path, name):
    """The first two columns of what wrdata wrote."""
    try:
        rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
        return [row[0] for row in rows], [row[1] for row in rows]
    except (OSError, ValueError, IndexError):
        raise BenchError(f"cannot read the {name} sweep") from None


def crossing(inputs, outputs, level, rising, what="X", unit="V"):
    """The input at which the output first crosses the level, going up when rising, else down."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise BenchError("the sweep gave no points to cross")
    for index in range(len(inputs) - 1):
        a, b = outputs[index], outputs[index + 1]
        if (a < level <= b) if rising else (a > level >= b):
            return inputs[index] + (level - a) / (b - a) * (inputs[index + 1] - inputs[index])
    raise BenchError(f"{what} never {'rose' if rising else 'fell'} through {level:g} {unit}")


def swept(sweep, corner_name, netlist, prefix):
    """sweep(corner, netlist, folder) in a folder of its own, for a netlist that must exist."""
    corner = corners.corner(corner_name)
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        return sweep(corner, netlist.resolve(), Path(folder))
