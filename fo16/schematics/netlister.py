"""CDL and SPICE text of the fo16 cells, with the standard library only."""

from pathlib import Path

from .cells import Junction

TOOL = "plain netlister"
LIBRARY = "fo16"
PIN_INFO = {"input": "I", "output": "O", "inout": "B"}


def number(value):
    return f"{value:g}"


def device_line(device):
    nets = " ".join(device.terminals)
    if isinstance(device, Junction):
        return f"X{device.name} {nets} {device.model} area={number(device.area)} perim={number(device.perimeter)}"
    return f"X{device.name} {nets} {device.model} w={number(device.width)} l={number(device.length)}"


def subcircuit(cell, dialect):
    ports = " ".join(cell.ports)
    devices = [device_line(device) for device in cell.devices]
    if dialect == "cdl":
        pins = " ".join(f"{port}:{PIN_INFO[cell.direction(port)]}" for port in cell.ports)
        return [f".SUBCKT {cell.name} {ports}", f"*.PININFO {pins}", *devices, f".ENDS {cell.name}"]
    return [f".subckt {cell.name} {ports}", *devices, ".ends"]


def text(title, cells, dialect, tool):
    lines = [f"* {title}, written by fo16/schematics ({tool})"]
    for cell in cells:
        lines += ["", *subcircuit(cell, dialect)]
    return "\n".join(lines) + "\n"


def write(cells, out, tool):
    """Write one file per cell and dialect. Returns the paths written."""
    written = []
    for dialect in ("cdl", "spice"):
        folder = Path(out) / dialect
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            path = folder / f"{cell.name}.{dialect}"
            path.write_text(text(cell.name, [cell], dialect, tool), newline="\n")
            written.append(path)
    return written
