"""Connections that rest on one cut, and spacings drawn below the library's relaxed values."""

import dataclasses
import math
import tomllib
from pathlib import Path

import klayout.db as db

from ..kit import InputError, magic_statements
from ..report import Finding

NAME = "contacts"
OPTIONS = [(("--relaxed",), {"type": Path, "metavar": "FILE",
                             "help": "the library's relaxed spacings (default: rules.toml in the library folder, if there is one)"})]

# Our names for the kit's layers
LAYERS = {"diff": "diff", "tap": "tap", "poly": "poly", "licon": "licon1", "li1": "li1", "mcon": "mcon", "met1": "met1",
          "via": "via", "met2": "met2", "nwell": "nwell", "nsdm": "nsdm", "psdm": "psdm", "npc": "npc"}
STANDARD_CELL = ("areaid", "standardc")


def um(value):
    return round(value / 1000, 4)


@dataclasses.dataclass(frozen=True)
class Enclosure:
    layer: str
    every: int  # on every side
    end: int  # on both sides along one axis, either axis


@dataclasses.dataclass(frozen=True)
class Cut:
    layer: str
    conductor: str  # the lower piece that the cut joins
    lower: Enclosure
    upper: Enclosure
    size: int
    spacing: int
    keep_off: tuple  # (layer, distance) besides the cuts of its own layer


# Rules of the kit

def via_border(kit):
    """Border, size and separation of the via's 'squares-grid' line under the GDS layer VIA1."""
    lines = magic_statements(kit.magic_tech)
    for index, line in enumerate(lines):
        if line.split()[:2] == ["layer", "VIA1"]:
            for following in lines[index + 1:index + 4]:
                words = following.split()
                if words[:1] == ["squares-grid"] and len(words) == 4 and all(word.isdigit() for word in words[1:]):
                    return tuple(int(word) for word in words[1:])
            break
    raise InputError(f"{kit.magic_tech}: no squares-grid line under 'layer VIA1', so the drawn via's size is unknown")


def cuts(kit, standard):
    """{lower layer: Cut} with the kit's values in nm. `standard` takes licon.11 for gates under areaid.standardc."""
    licon, spacing = kit.rule("licon.1"), kit.rule("licon.2")
    li1 = Enclosure("li1", 0, kit.rule("li.5"))
    border, via, separation = via_border(kit)
    if via + 2 * border != kit.rule("via.1a + 2 * via.4a") or separation - 2 * border != kit.rule("via.2 - 2 * via.4a"):
        raise InputError(f"{kit.magic_tech}: the via's squares-grid {border} {via} {separation} disagrees with its DRC rules")
    gate = kit.rule("licon.11", "ndc", "scnfet" if standard else "nfet")
    return {
        "diff": Cut("licon", "source", Enclosure("diff", kit.rule("licon.5a"), kit.rule("licon.5c")), li1, licon, spacing,
                    (("gate", gate),)),
        "tap": Cut("licon", "tap", Enclosure("tap", 0, kit.rule("licon.7")), li1, licon, spacing, ()),
        "poly": Cut("licon", "field", Enclosure("poly", kit.rule("licon.8"), kit.rule("licon.8a")), li1, licon, spacing,
                    (("difftap", kit.rule("licon.14")), ("pdiff", kit.rule("licon.9 + psdm.5a")))),
        "li1": Cut("mcon", "li1", Enclosure("li1", 0, 0), Enclosure("met1", kit.rule("met1.4"), kit.rule("met1.5")),
                   kit.rule("mcon.1"), kit.rule("mcon.2"), ()),
        "met1": Cut("via", "met1", Enclosure("met1", border, border + kit.rule("via.5a - via.4a")),
                    Enclosure("met2", border, border + kit.rule("met2.5 - met2.4")), via, separation, ()),
    }


# Layers of one cell, flattened

def read_layers(kit, library, name):
    layout, cell = library.gds, library.gds.cell(name)

    def region(pair):
        index = layout.find_layer(*pair)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    found = {}
    for key, layer in LAYERS.items():
        pair = kit.gds.get(layer, {}).get("drawing")
        if pair is None:
            raise InputError(f"{kit.layer_names} names no drawing purpose for {layer}")
        found[key] = region(pair)
    marker = kit.gds.get(STANDARD_CELL[0], {}).get(STANDARD_CELL[1])
    standard = marker is not None and not region(marker).is_empty()

    found["gate"] = found["poly"] & found["diff"]
    found["source"] = found["diff"] - found["poly"]
    found["field"] = found["poly"] - found["diff"]
    found["difftap"] = (found["diff"] + found["tap"]).merged()
    found["pdiff"] = found["diff"] & found["psdm"]
    found["ndiff"] = found["diff"] & found["nsdm"]
    found["diff licon"] = found["licon"].overlapping(found["diff"])
    found["difftap licon"] = found["licon"].overlapping(found["difftap"])
    found["poly licon"] = found["licon"].overlapping(found["poly"]).not_overlapping(found["difftap"])
    return found, standard


# Single cuts

def within(frame, material, size, across, up):
    """Lower-left corners at which a cut, grown by `across` left and right and by `up` below and above, lies
    inside the material. The kernel is 1 nm short on each side, so that where a cut just fits we keep a
    sliver 2 nm wide rather than a line with no area."""
    margin = size + max(across, up)
    outside = db.Region(frame.enlarged(margin, margin)) - material
    return db.Region(frame) - outside.minkowski_sum(db.Box(-size - across + 1, -size - up + 1, across - 1, up - 1))


def too_close(obstacles, size, distance):
    """Lower-left corners at which a cut would come closer than `distance` to the obstacles on either axis."""
    return obstacles.minkowski_sum(db.Box(-size - distance + 1, -size - distance + 1, distance - 1, distance - 1))


def nearest_on_grid(allowed, target, grid):
    """The grid point of the allowed corners nearest the target, ties broken by y and then x."""
    best = None
    for piece in allowed.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        low_x, high_x = math.ceil(box.left / grid) * grid, math.floor(box.right / grid) * grid
        low_y, high_y = math.ceil(box.bottom / grid) * grid, math.floor(box.top / grid) * grid
        if low_x > high_x or low_y > high_y:
            continue
        point = db.Point(min(max(target.x, low_x), high_x), min(max(target.y, low_y), high_y))
        key = ((point.x - target.x) ** 2 + (point.y - target.y) ** 2, point.y, point.x)
        if piece.inside(point) and (best is None or key < best[0]):
            best = (key, point)
    return best[1] if best else None


def second_cut(cut, piece, first, layers, grid):
    """The centre of a second cut that fits beside the first in one piece of overlap, or None."""
    size = cut.size
    keep_off = [(cut.layer, cut.spacing), *cut.keep_off]
    reach = size + max([cut.lower.end, cut.upper.end] + [distance for _, distance in keep_off]) + grid
    frame = piece.bbox().enlarged(reach, reach)
    local = db.Region(frame)

    allowed = within(frame, db.Region(piece), size, 0, 0)
    for enclosure in (cut.lower, cut.upper):
        material = layers[enclosure.layer] & local
        allowed &= (within(frame, material, size, enclosure.end, enclosure.every)
                    + within(frame, material, size, enclosure.every, enclosure.end))
    for layer, distance in keep_off:
        allowed -= too_close(layers[layer] & local, size, distance)

    # The regions keep a sliver of 1 nm past an exact fit, so a corner they allow is held to the rules exactly.
    for _ in range(TRIES):
        corner = nearest_on_grid(allowed, first.bbox().p1, grid)
        if corner is None:
            return None
        box = db.Box(corner.x, corner.y, corner.x + size, corner.y + size)
        if fits_exactly(cut, box, piece, layers, keep_off):
            return box.center()
        allowed -= db.Region(db.Box(corner.x - grid // 2, corner.y - grid // 2, corner.x + grid // 2, corner.y + grid // 2))
    return None


TRIES = 8  # grid points that may fail the exact test before a cut is taken not to fit


def fits_exactly(cut, box, piece, layers, keep_off):
    """Whether a cut lies in the piece, inside both layers by their enclosures, and clear of what it keeps off."""
    if not (db.Region(box) - db.Region(piece)).is_empty():
        return False
    for enclosure in (cut.lower, cut.upper):
        material = layers[enclosure.layer]
        if all(not (db.Region(box.enlarged(across, up)) - material).is_empty()
               for across, up in ((enclosure.end, enclosure.every), (enclosure.every, enclosure.end))):
            return False
    return all(layers[layer].interacting(db.Region(box.enlarged(distance - 1, distance - 1))).is_empty() for layer, distance in keep_off)


def single_cuts(name, layers, kinds, grid):
    found = []
    for lower, cut in kinds.items():
        held = layers[cut.layer]
        for piece in (layers[cut.conductor] & layers[cut.upper.layer]).each():
            inside = held.overlapping(db.Region(piece))
            if inside.count() != 1:
                continue
            first = next(iter(inside.each()))
            centre = first.bbox().center()
            where = second_cut(cut, piece, first, layers, grid)
            words = f"single {cut.layer} from {lower} to {cut.upper.layer}"
            if where is None:
                found.append(Finding(NAME, name, cut.layer, um(centre.x), um(centre.y), f"{words}, no room for a second", note=True))
            else:
                found.append(Finding(NAME, name, cut.layer, um(centre.x), um(centre.y),
                                     f"{words}, a second fits at ({um(where.x):g}, {um(where.y):g})"))
    return found


# Spacings against the relaxed values

@dataclasses.dataclass(frozen=True)
class Spacing:
    first: str
    second: str  # None for the first layer's own spacing
    layer: str  # the kit layer that a note names
    words: str
    metrics: object = db.Metrics.Euclidian


# poly.4 holds for parallel edges only, so it is measured by projection.
SPACINGS = {
    "difftap.3": Spacing("difftap", None, "diff", "diff or tap to diff or tap"),
    "poly.2": Spacing("poly", None, "poly", "poly to poly"),
    "poly.4": Spacing("field", "diff", "poly", "poly to diff", db.Metrics.Projection),
    "licon.11": Spacing("diff licon", "gate", "licon", "diffusion licon to gate"),
    "licon.2": Spacing("licon", None, "licon", "licon to licon"),
    "licon.14": Spacing("poly licon", "difftap", "licon", "poly licon to diff or tap"),
    "licon.9 + psdm.5a": Spacing("poly licon", "pdiff", "licon", "poly licon to p diff"),
    "licon.4": Spacing("difftap licon", "npc", "licon", "diffusion licon to npc"),
    "li.3": Spacing("li1", None, "li1", "li1 to li1"),
    "mcon.2": Spacing("mcon", None, "mcon", "mcon to mcon"),
    "met1.2": Spacing("met1", None, "met1", "met1 to met1"),
    "difftap.9": Spacing("ndiff", "nwell", "diff", "n diff to nwell"),
}


@dataclasses.dataclass(frozen=True)
class Relaxed:
    table: str  # such as spacing.poly
    rule: str
    value: int  # nm


def read_relaxed(path, library):
    """The entries of a relaxed-values file that we measure, and the names of those we don't."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the relaxed values {path} ({error.__class__.__name__}: {error})") from None
    measured, skipped = [], []
    for group, tables in data.items():
        if not isinstance(tables, dict) or not tables or not all(isinstance(table, dict) for table in tables.values()):
            raise InputError(f"{path}: {group} is not a group of tables such as [{group}.NAME]")
        for key, table in tables.items():
            rule, kit, value = table.get("rule"), table.get("kit"), table.get(library.name)
            numbers = [number for number in (kit, value) if isinstance(number, (int, float)) and not isinstance(number, bool)]
            if not isinstance(rule, str) or len(numbers) != 2:
                raise InputError(f"{path}: [{group}.{key}] needs a rule, the kit's value and {library.name}'s value in um")
            if not 0 < kit <= value:
                raise InputError(f"{path}: [{group}.{key}] gives {library.name} {value:g} um against the kit's {kit:g} um")
            if group == "spacing" and rule in SPACINGS:
                measured.append(Relaxed(f"{group}.{key}", rule, round(value * 1000)))
            else:
                skipped.append(f"{group}.{key} ({rule})")
    return measured, skipped


def spacings(name, layers, relaxed):
    found = []
    for entry in relaxed:
        spacing = SPACINGS[entry.rule]
        options = {"metrics": spacing.metrics, "zero_distance_mode": db.ZeroDistanceMode.NeverIncludeZeroDistance}
        if spacing.second is None:
            pairs = layers[spacing.first].space_check(entry.value, **options)
        else:
            pairs = layers[spacing.first].separation_check(layers[spacing.second], entry.value, **options)
        if pairs.is_empty():
            continue

        # One note for each group of touching edge pairs, with the least distance among them
        groups = list(pairs.polygons(1).merged().each())
        least = {}
        for pair in pairs.each():
            group = next(index for index, polygon in enumerate(groups) if polygon.touches(pair.polygon(1)))
            least[group] = min(least.get(group, pair.distance()), pair.distance())
        for index, polygon in enumerate(groups):
            centre = polygon.bbox().center()
            found.append(Finding(NAME, name, spacing.layer, um(centre.x), um(centre.y),
                                 f"{spacing.words} {um(least[index]):g} um, under the relaxed {um(entry.value):g} um "
                                 f"of {entry.table} ({entry.rule})", note=True))
    return found


def check(library, kit, cells=None, relaxed=None):
    found = []
    default = library.folder / "rules.toml"
    path = relaxed or (default if default.is_file() else None)
    measured = []
    if path is None:
        found.append(Finding(NAME, library.name, "", 0.0, 0.0, f"no relaxed values: there is no {default} and no --relaxed, "
                             "so only single cuts are judged", note=True))
    else:
        measured, skipped = read_relaxed(path, library)
        if skipped:
            found.append(Finding(NAME, library.name, "", 0.0, 0.0, f"entries of {path} that this check does not measure: "
                                 f"{', '.join(skipped)}", note=True))
    kinds = {standard: cuts(kit, standard) for standard in (False, True)}
    for name in cells or library.cells:
        layers, standard = read_layers(kit, library, name)
        found += single_cuts(name, layers, kinds[standard], kit.grid)
        found += spacings(name, layers, measured)
    return found
