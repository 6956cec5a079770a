"""nwell and implants at the library's common heights on every cell side; tap reach of the kit's latch-up rules."""

import dataclasses
import math
import re
from collections import Counter

import klayout.db as db

from ..kit import InputError, nm
from ..report import Finding

NAME = "wells"
OPTIONS = [(("--tap-pitch",), {"dest": "tap_pitch", "default": "28", "metavar": "UM",
                               "help": "distance between the taps along a row in um (default 28, the fo16 bank's)"})]

IMPLANTS = ("nsdm", "psdm")
IMPLANT = {"N": "nsdm", "P": "psdm"}
LAYERS = ("nwell", "nsdm", "psdm", "diff", "tap")
REACH = r"\b([NP])-diff distance to ([NP])-tap must be < ([\d.]+)\s*um"


def um(value):
    return round(value / 1000, 4)


def span_text(spans):
    return ", ".join(f"{um(low):g} to {um(high):g}" for low, high in spans) + " um" if spans else "nowhere"


# Heights as sorted, disjoint (low, high) pairs in nm

def joined(spans):
    found = []
    for low, high in sorted(spans):
        if found and low <= found[-1][1]:
            found[-1] = (found[-1][0], max(found[-1][1], high))
        elif high > low:
            found.append((low, high))
    return found


def without(spans, cut):
    found = []
    for low, high in spans:
        for cut_low, cut_high in joined(cut):
            if cut_high <= low or cut_low >= high:
                continue
            if cut_low > low:
                found.append((low, cut_low))
            low = max(low, cut_high)
        if high > low:
            found.append((low, high))
    return found


def stacked(spans, rows, height):
    """A single row's heights repeated over several rows, every other row flipped as a placed row is."""
    found = []
    for row in range(rows):
        if row % 2:
            found += [((row + 1) * height - high, (row + 1) * height - low) for low, high in spans]
        else:
            found += [(row * height + low, row * height + high) for low, high in spans]
    return tuple(joined(found))


def side_spans(shapes, box, x, inward):
    strip = db.Box(min(x, x + inward), box.bottom, max(x, x + inward), box.top)
    bare = [(polygon.bbox().bottom, polygon.bbox().top) for polygon in (db.Region(strip) - shapes).each()]
    return tuple((low - box.bottom, high - box.bottom) for low, high in without([(box.bottom, box.top)], bare))


# Reading the library

class Cell:
    def __init__(self, name, macro, layout, kit, lef_class):
        self.name, self.box, self.lef_class = name, macro.box, lef_class
        cell = layout.cell(name)
        shapes = {}
        for layer in LAYERS:
            index = layout.find_layer(*kit.gds[layer]["drawing"])
            shapes[layer] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        self.shapes = shapes
        self.diffusion = {kind: shapes["diff"] & shapes[implant] for kind, implant in IMPLANT.items()}
        self.taps = {kind: shapes["tap"] & shapes[implant] for kind, implant in IMPLANT.items()}
        self.is_tap = lef_class == "CORE WELLTAP" or not shapes["tap"].is_empty()

    def sides(self, layers, grid):
        shapes = db.Region()
        for layer in layers:
            shapes += self.shapes[layer]
        return {"left": side_spans(shapes, self.box, self.box.left, grid), "right": side_spans(shapes, self.box, self.box.right, -grid)}


def lef_classes(library):
    try:
        text = library.files["lef"].read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the LEF {library.files['lef']} ({error.__class__.__name__})") from None
    return dict(re.findall(r"^\s*MACRO (\S+)\n(?:(?!^\s*END).*\n)*?\s*CLASS\s+([^;]*?)\s*;", text, re.M))


def read_pitch(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value <= 0 or abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise InputError(f"--tap-pitch {text!r} is not a positive distance in um with at most three decimals")
    return round(value * 1000)


def reach_rule(kit, rule):
    """(diffusion kind, tap kind, reach in nm, the statement's message) of a latch-up rule, from the deck."""
    found = {(match[1], match[2], nm(match[3]), match[0]) for statement in kit.statements(rule)
             for match in [re.search(REACH, statement)] if match}
    if len(found) != 1 or next(iter(found))[0] == next(iter(found))[1]:
        raise InputError(f"{kit.magic_tech}: the latch-up rule {rule} gives {len(found)} readable reaches of the form "
                         f"'N-diff distance to P-tap must be < 15.0um', not one between two kinds")
    return found.pop()


# Sides against the library's common heights

def common_heights(cells, layers, grid):
    """The heights that most sides of the given single-row cells share, for a layer or for layers together."""
    counts = Counter(spans for cell in cells for spans in cell.sides(layers, grid).values())
    ranked = counts.most_common(2)
    if not ranked:
        raise InputError(f"no single-row cell of the library holds {' or '.join(layers)}, so its common heights can't be measured")
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise InputError(f"no one set of {' and '.join(layers)} heights is shared by most cell sides: {span_text(ranked[0][0])} "
                         f"and {span_text(ranked[1][0])} have {ranked[0][1]} sides each")
    return ranked[0][0]


def side_findings(cell, layers, have, want, x, side, owner):
    """A finding at the low end of each stretch where a side differs from the common heights, on the layer
    that owner(missing, y) names."""
    name, plural = " and ".join(layers), len(layers) > 1
    context = (f"({name} {'meet' if plural else 'meets'} the side {'over ' if have else ''}{span_text(have)}, "
               f"the library's common heights are {span_text(want)})")
    found = []
    for missing, stretches in ((True, without(want, have)), (False, without(have, want))):
        for low, high in stretches:
            if missing:
                message = f"{name} {'are' if plural else 'is'} missing from the {side} side over {um(low):g} to {um(high):g} um {context}"
            else:
                message = (f"{name} {'meet' if plural else 'meets'} the {side} side over {um(low):g} to {um(high):g} um, "
                           f"beyond the library's common heights {context}")
            found.append(Finding(NAME, cell.name, owner(missing, low), um(x), um(cell.box.bottom + low), message))
    return sorted(found, key=lambda finding: finding.y)


# Rules at a cell's side

def neighbours(cell, layer, side, common, rows, row_height, margin):
    """{what: region} of the layer as a cell at the library's common heights and as the cell's own mirror would draw
    it beyond the side, in the cell's coordinates. Common heights that reach the row's edge carry on past it."""
    box = cell.box
    x = box.left if side == "left" else box.right
    outward = -1 if side == "left" else 1
    total = rows * row_height
    boxes = []
    for low, high in stacked(common[(layer,)], rows, row_height):
        boxes.append(db.Box(x, box.bottom + (low if low > 0 else -margin), x + outward * 2 * margin,
                            box.bottom + (high if high < total else total + margin)))
    return {"a cell at the library's common heights": db.Region(boxes),
            "its own mirror": cell.shapes[layer].transformed(db.Trans(db.Trans.M90, 2 * x, 0))}


def side_breaks(cell, layers, side, common, rows, row_height, rules):
    """(layer, rule, value, what, box) of each width, spacing or overlap rule that the layers break across the side
    beside a cell at the common heights or beside its own mirror: a marker of the rule that touches the side."""
    box = cell.box
    x = box.left if side == "left" else box.right
    margin = 3 * max(value for value, _ in rules.values())
    window = db.Region(db.Box(x - margin, box.bottom - margin, x + margin, box.top + margin))
    near = db.Region(db.Box(x - 1, box.bottom - margin // 2, x + 1, box.top + margin // 2))
    found = []
    beside = {layer: neighbours(cell, layer, side, common, rows, row_height, margin) for layer in layers}
    for layer in layers:
        (width, width_rule), (space, space_rule) = rules[layer, "width"], rules[layer, "space"]
        for what, other in beside[layer].items():
            joined_up = (cell.shapes[layer] + other).merged() & window
            for rule, value, markers in ((width_rule, width, joined_up.width_check(width)), (space_rule, space, joined_up.space_check(space))):
                for polygon in markers.polygons().merged().interacting(near).each():
                    found.append((layer, rule, value, what, polygon.bbox()))
    if set(IMPLANTS) <= set(layers):
        diffusion = cell.shapes["diff"] & window
        alone = cell.shapes["nsdm"] & cell.shapes["psdm"] & diffusion
        for what in beside["nsdm"]:
            mirror = what == "its own mirror"
            diffusion_here = diffusion + (cell.shapes["diff"].transformed(db.Trans(db.Trans.M90, 2 * x, 0)) & window if mirror else db.Region())
            both = (cell.shapes["nsdm"] + beside["nsdm"][what]) & (cell.shapes["psdm"] + beside["psdm"][what]) & diffusion_here
            for polygon in (both - alone).each():
                found.append(("nsdm", "nsdm_psdm_overlap", 0, what, polygon.bbox()))
    return found


def judge_sides(cell, common, row_height, grid, rules):
    rows, rest = divmod(cell.box.height(), row_height)
    if rest or not rows:
        return [Finding(NAME, cell.name, "SIZE", um(cell.box.right), um(cell.box.top),
                        f"height {um(cell.box.height()):g} um is not a whole number of the library's {um(row_height):g} um rows, "
                        f"so its sides are not compared")]
    found = []
    for layers in [("nwell",), IMPLANTS] if cell.is_tap else [("nwell",), ("nsdm",), ("psdm",)]:
        if all(cell.shapes[layer].is_empty() for layer in layers):
            what = " or ".join(layers)
            if layers == ("nwell",):
                found.append(Finding(NAME, cell.name, "nwell", um(cell.box.left), um(cell.box.bottom),
                                     "the cell holds no nwell, so it breaks the row's nwell at both its sides"))
            else:
                found.append(Finding(NAME, cell.name, layers[0], um(cell.box.left), um(cell.box.bottom),
                                     f"the cell holds no {what}, so the row's {what} ends at both its sides, which are not compared", note=True))
            continue
        want = stacked(common[layers], rows, row_height)
        for side, have in cell.sides(layers, grid).items():
            if have == want:
                continue
            # A tap cell's stretch is named after the implant that the common heights, or the cell, hold there.
            own = {layer: cell.sides((layer,), grid)[side] for layer in layers}
            expected = {layer: stacked(common[(layer,)], rows, row_height) for layer in layers}
            def owner(missing, y):
                spans = expected if missing else own
                return next((layer for layer in layers if any(low <= y < high for low, high in spans[layer])), layers[0])
            x = cell.box.left if side == "left" else cell.box.right
            breaks = side_breaks(cell, layers, side, common, rows, row_height, rules)
            if not breaks:
                found += [dataclasses.replace(finding, message=f"{finding.message}; beside a cell at the common heights and beside "
                                              "its own mirror it breaks no width, spacing or overlap rule", note=True)
                          for finding in side_findings(cell, layers, have, want, x, side, owner)]
                continue
            differs = "; ".join(finding.message for finding in side_findings(cell, layers, have, want, x, side, owner))
            for layer, rule, value, what, marker in sorted(breaks, key=lambda each: (each[4].bottom, each[1], each[3])):
                limit = f" of {um(value):g} um" if value else ""
                found.append(Finding(NAME, cell.name, layer, um(x), um(marker.bottom),
                                     f"beside {what}, the {side} side breaks {rule}{limit} over {um(marker.bottom - cell.box.bottom):g} to "
                                     f"{um(marker.top - cell.box.bottom):g} um: {differs}"))
    return found


# Tap reach

def row_tap(cell):
    """The nearest edges of a single-row tap cell's taps of each kind, to its right and to its left, with
    the cell either way round."""
    width = cell.box.width()
    def edges(kind):
        if cell.taps[kind].is_empty():
            return None
        box = cell.taps[kind].bbox()
        low, high = box.left - cell.box.left, box.right - cell.box.left
        return min(low, width - high), max(high, width - low)
    return {kind: edges(kind) for kind in IMPLANT}


def farthest(extent, width, tap, pitch):
    """(distance, x in the cell) of the point of one diffusion farthest from its nearest tap, over every
    placement of the cell between two taps; None when the cell doesn't fit between them. The tap edges are
    taken either way round, which leaves the row symmetric, so a cell turned round (FN) meets the same worst
    case."""
    tap_width, (tap_low, tap_high) = tap
    first, last = tap_width, pitch - width
    if last < first:
        return None
    low, high = extent
    x = min(max((pitch + tap_low + tap_high) / 2, first + low), last + high)
    inside = min(max(width / 2, low, x - last), high, x - first)
    return min(x - tap_high, pitch + tap_low - x), inside


def middle_point(extents, width):
    """(index, x) of the diffusion point nearest the middle of the cell."""
    points = [min(max(width / 2, low), high) for low, high in extents]
    index = min(range(len(points)), key=lambda each: abs(points[each] - width / 2))
    return index, points[index]


def worst_reach(extents, width, taps, pitch):
    """(distance, tap cell, diffusion index, x in the cell) of the farthest point over every diffusion and
    every tap cell; the distance is None when the cell doesn't fit between two taps."""
    best = None
    for name, tap_width, edges in taps:
        for index, extent in enumerate(extents):
            found = farthest(extent, width, (tap_width, edges), pitch)
            if found is None:
                return (None, name, *middle_point(extents, width))
            if best is None or found[0] > best[0]:
                best = (found[0], name, index, found[1])
    return best


def point_on(polygon, x):
    """A point of a polygon at x, halfway up the part of it there."""
    column = db.Region(polygon) & db.Region(db.Box(round(x) - 1, polygon.bbox().bottom, round(x) + 1, polygon.bbox().top))
    box = column.bbox() if not column.is_empty() else polygon.bbox()
    return round(x), (box.bottom + box.top) // 2


def judge_reach(cell, rule, reach, taps, pitch):
    diffusion_kind, tap_kind, limit, words = reach
    diffusion, own = cell.diffusion[diffusion_kind], cell.taps[tap_kind]
    if diffusion.is_empty():
        return [], None
    layer, what, tap_what = "diff", f"{diffusion_kind.lower()} diffusion", f"{tap_kind.lower()} tap"
    if not own.is_empty():
        bare = diffusion - own.sized(limit - 1)
        if bare.is_empty():
            return [], None
        box = next(iter(diffusion.interacting(bare).each())).bbox()
        return [Finding(NAME, cell.name, layer, um((box.left + box.right) / 2), um((box.bottom + box.top) / 2),
                        f"{what} lies {um(limit):g} um or more from the cell's own {tap_what}s ({rule}: {words})")], None
    if not taps:
        return [Finding(NAME, cell.name, layer, um(cell.box.left), um(cell.box.bottom),
                        f"no cell of the library holds {tap_what}s, so no row built from it reaches this cell's {what} ({rule}: {words})")], None
    polygons = sorted(diffusion.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    extents = [(polygon.bbox().left - cell.box.left, polygon.bbox().right - cell.box.left) for polygon in polygons]
    distance, tap, index, x = worst_reach(extents, cell.box.width(), taps, pitch)
    px, py = point_on(polygons[index], cell.box.left + x)
    if distance is None:
        return [Finding(NAME, cell.name, layer, um(px), um(py),
                        f"{um(cell.box.width()):g} um wide, the cell does not fit between two {tap} cells {um(pitch):g} um apart, "
                        f"so a row tapped at that pitch can't hold its {what} ({rule}: {words})")], None
    worst = (distance, cell.name, tap)
    if distance < limit:
        return [], worst
    return [Finding(NAME, cell.name, layer, um(px), um(py),
                    f"{what} can lie {um(distance):g} um from the nearest {tap_what}, with {tap} every {um(pitch):g} um along the row "
                    f"and the cell placed anywhere between two of them ({rule}: {words})")], worst


def check(library, kit, cells=None, tap_pitch="28"):
    pitch = read_pitch(tap_pitch)
    rules = {rule: reach_rule(kit, rule) for rule in ("LU.2", "LU.3")}
    classes = lef_classes(library)
    every = {name: Cell(name, library.macros[name], library.gds, kit, classes.get(name, "")) for name in library.cells}
    row_height = Counter(cell.box.height() for cell in every.values()).most_common(1)[0][0]
    single = [cell for cell in every.values() if cell.box.height() == row_height]

    common = {("nwell",): common_heights([cell for cell in single if not cell.shapes["nwell"].is_empty()], ("nwell",), kit.grid)}
    for layer in IMPLANTS:
        common[(layer,)] = common_heights([cell for cell in single if not cell.is_tap and not cell.shapes[layer].is_empty()], (layer,), kit.grid)
    common[IMPLANTS] = tuple(joined(common[("nsdm",)] + common[("psdm",)]))

    taps = {kind: [] for kind in IMPLANT}
    for cell in single:
        if cell.is_tap:
            for kind, edges in row_tap(cell).items():
                if edges:
                    taps[kind].append((cell.name, cell.box.width(), edges))

    side_rules = {(layer, kind): kit.deck_rule(layer, kind) for layer in ("nwell", *IMPLANTS) for kind in ("width", "space")}
    found, worst = [], {rule: None for rule in rules}
    for name in cells or library.cells:
        cell = every[name]
        found += judge_sides(cell, common, row_height, kit.grid, side_rules)
        if cell.lef_class == "CORE WELLTAP" and cell.shapes["tap"].is_empty():
            found.append(Finding(NAME, name, "tap", um(cell.box.left), um(cell.box.bottom), "CLASS CORE WELLTAP, yet the cell holds no tap diffusion"))
        for rule, reach in rules.items():
            more, farthest_here = judge_reach(cell, rule, reach, taps[reach[1]], pitch)
            found += more
            if farthest_here and (worst[rule] is None or farthest_here[0] > worst[rule][0]):
                worst[rule] = farthest_here

    for rule, (diffusion_kind, tap_kind, limit, words) in rules.items():
        if not taps[tap_kind]:
            continue
        distance, farthest_cell, tap = worst[rule] or (None, None, taps[tap_kind][0][0])
        what = f"{diffusion_kind.lower()} diffusion"
        far = (f"{what} of the judged row cells lies at most {um(distance):g} um from the nearest {tap_kind.lower()} tap ({farthest_cell})"
               if distance is not None else f"no judged row cell holds {what}")
        tap_box = every[tap].taps[tap_kind].bbox()
        found.append(Finding(NAME, tap, "tap", um(tap_box.center().x), um(tap_box.center().y),
                             f"{rule} judged with {tap} every {um(pitch):g} um along a row (--tap-pitch): {far}, "
                             f"against the reach of {um(limit):g} um ({words})", note=True))
    return found
