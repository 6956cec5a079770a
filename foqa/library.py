"""A library laid out the way open_pdks installs one: gds/, lef/, lib/ and cdl/ under one folder, each with
a library file named after the folder (sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef)."""

import dataclasses
import hashlib
import re
from pathlib import Path

import klayout.db as db

from .kit import InputError, listed, nm

PIN = "pin"  # the property under which KLayout's LEF reader names each pin shape
ENDLIB = b"\x00\x04\x04\x00"


@dataclasses.dataclass
class Macro:
    name: str
    site: str
    box: db.Box  # the LEF's SIZE at its ORIGIN, in nm
    pins: dict  # pin: [(layer, box)]
    obs: list  # [(layer, box)]
    signal: list  # pins whose USE is neither POWER nor GROUND


@dataclasses.dataclass
class Library:
    folder: Path
    name: str
    files: dict  # kind: path
    lef: db.Layout
    gds: db.Layout
    macros: dict  # cell: Macro
    sites: dict  # the library LEF's own sites: name: (width, height) in nm
    liberty: dict  # cell: pins, power pins included
    cdl: dict  # cell: ports
    notes: list

    @property
    def cells(self):
        return sorted(self.macros)

    def inputs(self):
        return [{"kind": kind, "path": str(path), "sha256": hashlib.sha256(path.read_bytes()).hexdigest()}
                for kind, path in sorted(self.files.items())]


def read_text(path, what):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the {what} {path} ({error.__class__.__name__})") from None


def files_of(folder, name):
    found = {"lef": folder / "lef" / f"{name}.lef", "gds": folder / "gds" / f"{name}.gds", "cdl": folder / "cdl" / f"{name}.cdl"}
    libs = sorted((folder / "lib").glob(f"{name}__*.lib"))
    typical = [path for path in libs if path.name.startswith(f"{name}__tt_")]
    if libs:
        found["liberty"] = (typical or libs)[0]
    for kind in ("lef", "gds", "cdl", "liberty"):
        if kind not in found or not found[kind].is_file():
            where = found.get(kind, folder / "lib" / f"{name}__*.lib")
            raise InputError(f"the library {folder} has no {kind} file: {where} is missing")
    return found


def read_lef(path):
    """Macros with their pins and obstructions from KLayout's LEF reader, and the sites the file defines."""
    text = read_text(path, "LEF")
    statements = [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("#")]
    if not statements or statements[-1] != "END LIBRARY":
        raise InputError(f"{path} does not end with END LIBRARY, so it may be cut short")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.pin_property_name = PIN
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.produce_cell_outlines = True
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise InputError(f"KLayout cannot read {path}: {error}") from None
    if layout.dbu != 0.001:
        raise InputError(f"{path} reads with a database unit of {layout.dbu} um, not 0.001 um")
    sites = {name: (nm(width), nm(height)) for name, width, height
             in re.findall(r"^\s*SITE (\S+)\n(?:(?!^\s*END).*\n)*?\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)}
    site_of, power = {}, set()
    for name, body in re.findall(r"^\s*MACRO (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        site_of[name] = site[1] if site else ""
        for pin, pin_body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body, re.M | re.S):
            if re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", pin_body, re.M):
                power.add((name, pin))
    macros = {}
    for cell in layout.each_cell():
        pins, obs, outline = {}, [], None
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer, _, kind = info.name.rpartition(".")
            for shape in cell.shapes(index).each():
                if info.name == "OUTLINE":
                    outline = shape.bbox()
                elif kind == "PIN" and not shape.is_text():
                    pins.setdefault(shape.property(PIN), []).append((layer, shape.bbox()))
                elif kind == "OBS" and not shape.is_text():
                    obs.append((layer, shape.bbox()))
        if outline is None or None in pins:
            raise InputError(f"{path}: MACRO {cell.name} has no SIZE, or a pin shape with no pin name")
        signal = sorted(pin for pin in pins if (cell.name, pin) not in power)
        macros[cell.name] = Macro(cell.name, site_of.get(cell.name, ""), outline, pins, obs, signal)
    if not macros:
        raise InputError(f"{path} holds no MACRO")
    return layout, macros, sites


def read_gds(path):
    """The GDS, which must end with its ENDLIB record (padding zeros aside), so that a stream cut short is
    refused before it is read."""
    data = path.read_bytes()
    if not (data + b"\x00").rstrip(b"\x00").endswith(ENDLIB.rstrip(b"\x00")):
        raise InputError(f"{path} does not end with an ENDLIB record, so it is cut short")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"KLayout cannot read {path}: {error}") from None
    return layout


def read_liberty(path):
    """{cell: pins and power pins}, leaving out internal pins. Only group names and directions are read."""
    text = re.sub(r"/\*.*?\*/", "", read_text(path, "Liberty"), flags=re.S)
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise InputError(f"{path} holds no library group")
    found = {}
    chunks = re.split(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", text, flags=re.M)
    for name, body in zip(chunks[1::2], chunks[2::2]):
        pins = re.findall(r"^\s*(?:pg_)?pin\s*\(\s*\"?([^\"\s)]+)\"?\s*\)\s*\{([^{}]*)", body, re.M)
        found[name] = {pin for pin, head in pins if not re.search(r"direction\s*:\s*\"?internal", head)}
    if not found:
        raise InputError(f"{path} holds no cell")
    return found


def read_cdl(path):
    text = re.sub(r"\n\+", " ", read_text(path, "CDL"))
    found = {}
    for name, ports in re.findall(r"^\s*\.subckt\s+(\S+)([^\n]*)$", text, re.M | re.I):
        found[name] = [word for word in ports.split() if "=" not in word]
    if not found:
        raise InputError(f"{path} holds no .SUBCKT")
    return found


def labels(layout, cell, kit):
    """Names of the texts on every pin and label layer of the kit, in one cell of a GDS."""
    layers = {pair for purposes in kit.gds.values() for purpose, pair in purposes.items() if purpose in ("pin", "label")}
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in layers:
            found |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    return found


def compare_views(library, kit):
    """Every difference of cells or pins between the views, as one InputError. The GDS may hold cells that
    the LEF does not (subcells, or the cells of another LEF), and a cell with no signal pin may lack
    Liberty; both are noted."""
    macros, gds_cells = library.macros, {cell.name: cell for cell in library.gds.each_cell()}
    faults, whole = [], []
    for view, cells in (("GDS", gds_cells), ("CDL", library.cdl)):
        missing = sorted(set(macros) - set(cells))
        if missing:
            faults.append(f"{len(missing)} cells of the LEF are not in the {view}: {listed(missing)}")
            whole.append(f"{len(missing)} cells of the LEF are not in the {view}: {' '.join(missing)}")
    for view, cells in (("CDL", library.cdl), ("Liberty", library.liberty)):
        extra = sorted(set(cells) - set(macros))
        if extra:
            faults.append(f"{len(extra)} cells of the {view} are not in the LEF: {listed(extra)}")
            whole.append(f"{len(extra)} cells of the {view} are not in the LEF: {' '.join(extra)}")
    without = []
    first = len(faults)
    for name, macro in sorted(macros.items()):
        pins = set(macro.pins)
        if name in library.cdl and set(library.cdl[name]) != pins:
            faults.append(f"{name}: the LEF has the pins {' '.join(sorted(pins))}, the CDL {' '.join(sorted(library.cdl[name]))}")
        if name in library.liberty and library.liberty[name] != pins:
            faults.append(f"{name}: the LEF has the pins {' '.join(sorted(pins))}, the Liberty {' '.join(sorted(library.liberty[name]))}")
        if name in gds_cells:
            lacking = sorted(pins - labels(library.gds, gds_cells[name], kit))
            if lacking:
                faults.append(f"{name}: the GDS labels none of the LEF's pins {' '.join(lacking)}")
        if name not in library.liberty:
            if macro.signal:
                faults.append(f"{name} has the signal pins {' '.join(macro.signal)} and no Liberty")
            else:
                without.append(name)
    whole += faults[first:]
    if faults:
        more = f"; and {len(faults) - 10} more differences, every one in the report's error_details" if len(faults) > 10 else ""
        raise InputError("the views of the library differ: " + "; ".join(faults[:10]) + more, whole)
    notes = []
    if without:
        notes.append(f"{len(without)} cells with no signal pin have no Liberty: {' '.join(without)}")
    extra = sorted(set(gds_cells) - set(macros))
    tops = [cell.name for cell in library.gds.top_cells()]
    extra_tops = [name for name in extra if name in tops]
    if extra_tops:
        notes.append(f"{len(extra_tops)} top cells of the GDS are not in the LEF and are not judged: {' '.join(extra_tops)}")
    return notes


def load(folder, kit, name=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"no library at {folder}: the folder does not exist")
    name = name or folder.name
    files = files_of(folder, name)
    lef, macros, sites = read_lef(files["lef"])
    library = Library(folder, name, files, lef, read_gds(files["gds"]), macros, sites, read_liberty(files["liberty"]),
                      read_cdl(files["cdl"]), [])
    library.notes = compare_views(library, kit)
    return library
