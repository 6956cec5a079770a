"""The process kit: manufacturing grid, sites and layers from its technology LEF, GDS numbers from the
names of its KLayout layer properties."""

import dataclasses
import functools
import re
from pathlib import Path


class InputError(Exception):
    """An input that foqa can't judge from: the run stops with exit 2. details holds in full what the message
    lists only in part."""

    def __init__(self, message, details=()):
        super().__init__(message)
        self.details = list(details)


SHOWN_NAMES = 8


def listed(names, most=SHOWN_NAMES):
    """Names for a message, the first few of them, saying how many more were left out."""
    names = list(names)
    return " ".join(names[:most]) + (f" and {len(names) - most} more" if len(names) > most else "")


@dataclasses.dataclass(frozen=True)
class Kit:
    root: Path
    tech_lef: Path
    layer_names: Path
    grid: int  # nm
    sites: dict  # name: (width, height) in nm
    layers: dict  # LEF layer: its TYPE
    gds: dict  # layer: {"drawing": (layer, datatype), "pin": ..., "label": ...}
    boundary: frozenset  # GDS layers of a cell's outline
    magic_tech: Path  # the kit's Magic technology file, whose DRC rules the checks read

    def statements(self, rule):
        """The statements of the Magic technology file's DRC section that name a rule, such as licon.1."""
        return [statement for statement in magic_statements(self.magic_tech) if re.search(rf"\({re.escape(rule)}\)\"\s*$", statement)]

    def rule(self, name, *layers):
        """One DRC value in nm. Every statement of the rule whose first layers hold `layers` must give it."""
        found = set()
        for statement in self.statements(name):
            words = statement.split('"')[0].split()
            number = next((index for index, word in enumerate(words) if word.isdigit()), None)
            if number is not None and all(layer in given.split(",") for layer, given in zip(layers, words[1:number])):
                found.add(int(words[number]))
        if len(found) != 1:
            raise InputError(f"{self.magic_tech}: the rule {' '.join((name, *layers))} has {len(found)} values, not one")
        return found.pop()

    def deck_rule(self, layer, kind):
        """(value in nm, rule name) of a layer's width or space rule in the kit's KLayout deck, in the periphery, as
        in `nsdm.outside(areaid_ce).width(0.38, euclidian).output("nsdm.2", ...)`."""
        deck = self.root / "libs.tech" / "klayout" / "drc" / f"{self.root.name}_mr.drc"
        try:
            text = deck.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"cannot read the KLayout deck {deck} ({error.__class__.__name__})") from None
        pattern = (rf"^\s*(?:not_sram_)?{re.escape(layer)}(?:\.(?:not|outside)\(areaid_ce\))?\.{kind}\(([\d.]+), euclidian\)"
                   rf'\.output\("([\w.]+)"')
        found = {(nm(value), name) for value, name in re.findall(pattern, text, re.M)}
        if len(found) != 1:
            raise InputError(f"{deck}: the {kind} rule of {layer} has {len(found)} readable statements, not one")
        return found.pop()

    @property
    def metals(self):
        return [name for name, kind in self.layers.items() if kind == "ROUTING"]


def nm(text):
    return round(float(text) * 1000)


def technology_lef(root):
    """The kit's nominal technology LEF: the one *__nom.tlef under libs.ref with no corner of its own."""
    found = sorted(path for path in root.glob("libs.ref/*/techlef/*__nom.tlef") if path.name.count("__") == 1)
    if len(found) != 1:
        raise InputError(f"{root}: {len(found)} nominal technology LEFs under libs.ref, not one; give --tech")
    return found[0]


def read_tech_lef(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the technology LEF {path} ({error.__class__.__name__})") from None
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+([\d.]+)\s*;", text, re.M)
    if not grid:
        raise InputError(f"{path} has no MANUFACTURINGGRID")
    sites = {name: (nm(width), nm(height)) for name, width, height
             in re.findall(r"^SITE (\S+)\n(?:(?!^END).*\n)*?\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)}
    layers = dict(re.findall(r"^LAYER (\S+)\n(?:(?!^END).*\n)*?\s*TYPE\s+(\w+)\s*;", text, re.M))
    if not sites or not layers:
        raise InputError(f"{path} has no SITE or no LAYER with a TYPE")
    return nm(grid[1]), sites, layers


def read_layer_names(path):
    """{layer: {purpose: (layer, datatype)}} from the names of a KLayout layer properties file, such as
    'li1.pin - 67/16', and the boundary layers, named 'prBoundary.boundary - 235/4' or 'boundary - 236/0'."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the layer properties {path} ({error.__class__.__name__})") from None
    found, boundary = {}, set()
    for layer, purpose, number, datatype in re.findall(r"<name>(\w+?)(?:\.(\w+))? - (\d+)/(\d+)</name>", text):
        pair = (int(number), int(datatype))
        if (layer, purpose) in (("prBoundary", "boundary"), ("boundary", "")):
            boundary.add(pair)
        if purpose:
            found.setdefault(layer, {}).setdefault(purpose, pair)
    return found, boundary


@functools.cache
def magic_statements(path):
    try:
        return Path(path).read_text().replace("\\\n", " ").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the Magic technology file {path} ({error.__class__.__name__})") from None


def load(pdk, tech=None):
    root = Path(pdk)
    if not root.is_dir():
        raise InputError(f"no kit at {root}: the folder does not exist")
    tech_lef = Path(tech) if tech else technology_lef(root)
    names = sorted(root.glob("libs.tech/klayout/tech/*.lyp"))
    if len(names) != 1:
        raise InputError(f"{root}: {len(names)} KLayout layer properties in libs.tech/klayout/tech, not one")
    grid, sites, layers = read_tech_lef(tech_lef)
    gds, boundary = read_layer_names(names[0])
    lacking = [name for name, kind in layers.items() if kind in ("ROUTING", "MASTERSLICE") and "drawing" not in gds.get(name, {})]
    if lacking or not boundary:
        raise InputError(f"{names[0]} names no drawing layer for {' '.join(lacking) or 'the cell boundary'}")
    magic = root / "libs.tech" / "magic" / f"{root.name}.tech"
    if not magic.is_file():
        raise InputError(f"{root}: no Magic technology file {magic}")
    return Kit(root, tech_lef, names[0], grid, sites, layers, gds, frozenset(boundary), magic)
