"""Pin access and mcon counts, measured on a cell's GDS."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import gdstk

from . import generate
from .generate import nm

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
RAILS = ("VPWR", "VGND")
TECH_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
VIA_RULE = "L1M1_PR"


class AccessError(ValueError):
    """A cell or rule that can't be measured."""


@dataclasses.dataclass
class Layout:
    """One flattened cell in nm: polygons as point lists, labels as (text, (x, y))."""

    name: str
    boundary: tuple
    polygons: dict
    labels: dict

    def of(self, row, layer):
        return self.polygons.get(tuple(row.values["layers"][layer]), [])

    def texts(self, row, layer):
        return self.labels.get(tuple(row.values["layers"][layer]), [])


@dataclasses.dataclass
class PinAccess:
    cell: str
    points: dict  # pin: [(x, y) in um]
    needed: int

    @property
    def fewest(self):
        """The pin with the fewest landing points; the first by name among equals."""
        return min(sorted(self.points), key=lambda pin: len(self.points[pin]), default=None)

    @property
    def short(self):
        return [pin for pin in sorted(self.points) if len(self.points[pin]) < self.needed]


@dataclasses.dataclass
class Connection:
    cell: str
    room: tuple  # overlap of the li1 and the met1, (left, bottom, right, top) in um
    drawn: int
    fits: int

    @property
    def short(self):
        return self.drawn < self.fits


@dataclasses.dataclass
class ViaRule:
    """A VIARULE GENERATE in nm; below and above are the lower and upper layers' enclosures, (x, y)."""

    cut: int
    pitch: tuple
    below: tuple
    above: tuple


# Reading

def um(value):
    return round(value / 1000, 3)


def points_nm(polygon):
    return [(nm(x), nm(y)) for x, y in polygon.points]


def points_of(polygon):
    return [(round(x), round(y)) for x, y in polygon.points]


def read_library(gds):
    path = Path(gds)
    if not path.is_file():
        raise AccessError(f"{path}: no such file")
    try:
        return gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise AccessError(f"{path}: not a readable GDS ({error})") from None


def top_cells(library, gds):
    cells = library.top_level()
    if not cells:
        raise AccessError(f"{gds}: no cell")
    return sorted(cells, key=lambda cell: cell.name)


def layout(library, gds, row, name=None):
    settings(row)
    cells = top_cells(library, gds)
    if name is None:
        if len(cells) != 1:
            raise AccessError(f"{gds}: {len(cells)} cells ({', '.join(cell.name for cell in cells)}); name one")
        cell = cells[0]
    else:
        found = [cell for cell in library.cells if cell.name == name]
        if not found:
            raise AccessError(f"{gds}: no cell {name}")
        cell = found[0]

    polygons, labels = {}, {}
    for polygon in cell.get_polygons(depth=None):
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(points_nm(polygon))
    for label in cell.get_labels(depth=None):
        x, y = label.origin
        labels.setdefault((label.layer, label.texttype), []).append((label.text, (nm(x), nm(y))))

    # Overlapping pieces of one layer are one shape, as the generator draws them.
    for layer in ("li1", "met1"):
        key = tuple(row.values["layers"][layer])
        if key in polygons:
            polygons[key] = [points_of(polygon) for polygon in gdstk.boolean([gdstk.Polygon(points) for points in polygons[key]], [], "or")]

    boundary = polygons.get(tuple(row.values["layers"]["boundary"]), [])
    if len(boundary) != 1:
        raise AccessError(f"{gds}: {cell.name} has {len(boundary)} prBoundary polygons, not one")
    xs, ys = [x for x, _ in boundary[0]], [y for _, y in boundary[0]]
    return Layout(cell.name, (min(xs), min(ys), max(xs), max(ys)), polygons, labels)


def settings(row):
    """The [access] and [tracks] values in nm."""
    try:
        access, tracks = row.values["access"], row.values["tracks"]
        pad = [nm(side) for side in access["pad"]]
        found = {
            "points": int(access["points"]),
            "mcon": nm(access["mcon"]),
            "pads": sorted({(pad[0], pad[1]), (pad[1], pad[0])}),
            "wire": nm(access["wire"]),
            "spacing": nm(access["spacing"]),
            "pitch": nm(tracks["pitch"]),
            "offset": nm(tracks["offset"]),
            "count": int(tracks["count"]),
            "vertical_pitch": nm(tracks["vertical_pitch"]),
            "vertical_offset": nm(tracks["vertical_offset"]),
        }
        missing = [layer for layer in ("boundary", "li1", "li1_label", "mcon", "met1", "met1_label") if layer not in row.values["layers"]]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise AccessError(f"the row description lacks a value: {error}") from None
    if missing:
        raise AccessError(f"the row description has no layer {', '.join(missing)}")
    if found["pitch"] <= 0 or found["vertical_pitch"] <= 0:
        raise AccessError("the row description has a track pitch that is not positive")
    return found


# Geometry

def bounds(points):
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def box_points(box):
    left, bottom, right, top = box
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def holds(points, place):
    """A point inside a polygon or on its edge."""
    x, y = place
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        if min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2) and (x2 - x1) * (y - y1) == (y2 - y1) * (x - x1):
            return True
    return gdstk.Polygon(points).contain(place)


def covered(box, polygons):
    """A box wholly inside the union of polygons, edges touching."""
    if not polygons:
        return False
    rest = gdstk.boolean(gdstk.Polygon(box_points(box)), [gdstk.Polygon(points) for points in polygons], "not")
    return area(rest) < 1


def overlap(first, second):
    return gdstk.boolean(gdstk.Polygon(first), gdstk.Polygon(second), "and")


def gap(box, points):
    """Euclidean distance from a box to a Manhattan polygon; 0 when they touch or overlap."""
    left, bottom, right, top = box
    if holds(points, ((left + right) / 2, (bottom + top) / 2)):
        return 0
    nearest = math.inf
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        if x1 != x2 and y1 != y2:
            raise AccessError(f"met1 has an edge off the axes, from ({um(x1)}, {um(y1)}) to ({um(x2)}, {um(y2)})")
        dx = max(0, min(x1, x2) - right, left - max(x1, x2))
        dy = max(0, min(y1, y2) - top, bottom - max(y1, y2))
        nearest = min(nearest, math.hypot(dx, dy))
    return nearest


def clear(box, polygons, spacing):
    return all(gap(box, points) >= spacing for points in polygons)


# Pin access

def pins(cell, row):
    """{pin: [li1 polygon]}, from the li1 labels that are not supplies."""
    li1 = cell.of(row, "li1")
    found, owner = {}, {}
    for text, place in cell.texts(row, "li1_label"):
        if text in SUPPLIES:
            continue
        under = [index for index, points in enumerate(li1) if holds(points, place)]
        if not under:
            raise AccessError(f"{cell.name}: the label {text} at ({um(place[0])}, {um(place[1])}) has no li1 under it")
        for index in under:
            if owner.setdefault(index, text) != text:
                raise AccessError(f"{cell.name}: one li1 polygon carries the labels {owner[index]} and {text}")
            found.setdefault(text, [])
            if li1[index] not in found[text]:
                found[text].append(li1[index])
    return found


def crossings(cell, values):
    left, bottom, right, _ = cell.boundary
    ys = [bottom + values["offset"] + k * values["pitch"] for k in range(values["count"])]
    xs = [x for x in range(left + values["vertical_offset"], right, values["vertical_pitch"]) if x > left]
    return [(x, y) for y in ys for x in xs]


def lands(place, li1, met1, cell, values):
    x, y = place
    half = values["mcon"] / 2
    if not covered((x - half, y - half, x + half, y + half), li1):
        return False
    spacing = values["spacing"]
    if not any(clear((x - width / 2, y - height / 2, x + width / 2, y + height / 2), met1, spacing) for width, height in values["pads"]):
        return False
    left, _, right, _ = cell.boundary
    wire = values["wire"] / 2
    return any(clear((low, y - wire, high, y + wire), met1, spacing) for low, high in ((left, x), (x, right)))


def measure_access(cell, row):
    values = settings(row)
    met1 = cell.of(row, "met1")
    points = {}
    for pin, li1 in sorted(pins(cell, row).items()):
        boxes = [bounds(points) for points in li1]
        near = [(x, y) for x, y in crossings(cell, values)
                if any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes)]
        points[pin] = [(um(x), um(y)) for x, y in near if lands((x, y), li1, met1, cell, values)]
    return PinAccess(cell.name, points, values["points"])


def pin_access(gds, row=None, cell=None):
    """Landing points of every signal pin of one cell in a GDS file."""
    row = row or generate.load_row()
    return measure_access(layout(read_library(gds), gds, row, cell), row)


# mcons per connection

def l1m1_rule(tlef=None):
    """The kit's VIARULE L1M1_PR GENERATE, read from its technology LEF."""
    if tlef is None:
        if not os.environ.get("PDK_ROOT"):
            raise AccessError("PDK_ROOT is not set, so the kit's technology LEF can't be found")
        tlef = Path(os.environ["PDK_ROOT"]) / TECH_LEF
    try:
        words = Path(tlef).read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"{tlef}: cannot read the technology LEF ({error})") from None

    start = next((index for index in range(len(words) - 2)
                  if words[index:index + 3] == ["VIARULE", VIA_RULE, "GENERATE"]), None)
    if start is None:
        raise AccessError(f"{tlef}: no VIARULE {VIA_RULE} GENERATE")
    end = next((index for index in range(start, len(words) - 1) if words[index:index + 2] == ["END", VIA_RULE]), None)
    if end is None:
        raise AccessError(f"{tlef}: VIARULE {VIA_RULE} has no END")

    statements = " ".join(words[start + 3:end]).split(";")
    layer, enclosures, rect, pitch = None, {}, None, None
    try:
        for statement in statements:
            parts = statement.split()
            if not parts:
                continue
            if parts[0] == "LAYER":
                layer = parts[1]
            elif parts[0] == "ENCLOSURE":
                enclosures[layer] = (nm(float(parts[1])), nm(float(parts[2])))
            elif parts[0] == "RECT":
                rect = [nm(float(part)) for part in parts[1:5]]
            elif parts[0] == "SPACING":
                pitch = (nm(float(parts[1])), nm(float(parts[3])))
    except (IndexError, ValueError) as error:
        raise AccessError(f"{tlef}: unreadable VIARULE {VIA_RULE} ({error})") from None
    if rect is None or len(rect) != 4 or pitch is None or not {"li1", "met1"} <= set(enclosures):
        raise AccessError(f"{tlef}: VIARULE {VIA_RULE} needs li1 and met1 enclosures, a cut RECT and SPACING")
    if rect[2] - rect[0] != rect[3] - rect[1]:
        raise AccessError(f"{tlef}: the {VIA_RULE} cut is not square")
    return ViaRule(rect[2] - rect[0], pitch, enclosures["li1"], enclosures["met1"])


def fits_inside(box, polygon, enclosure):
    left, bottom, right, top = box
    ex, ey = enclosure
    return covered((left - ex, bottom - ey, right + ex, top + ey), [polygon])


def most_cuts(room, li1, met1, rule, below, above):
    """The largest array of cuts at the rule's pitch inside the room, each metal enclosing the array. One
    array is what the generator and the kit's via rule place, so cuts that would fit only off the array's
    grid are not counted."""
    left, bottom, right, top = room
    cut, (pitch_x, pitch_y) = rule.cut, rule.pitch
    vertices = li1 + met1
    best = 0
    for columns in range(1, (right - left - cut) // pitch_x + 2 if right - left >= cut else 1):
        for rows in range(1, (top - bottom - cut) // pitch_y + 2 if top - bottom >= cut else 1):
            if columns * rows <= best:
                continue
            width, height = cut + (columns - 1) * pitch_x, cut + (rows - 1) * pitch_y

            # An array that fits can slide left and down until a metal edge or the room stops it,
            # so only those stops need trying.
            xs = {left, right - width} | {x + enclosure[0] + shift for x, _ in vertices
                                          for enclosure in (below, above) for shift in (0, -2 * enclosure[0] - width)}
            ys = {bottom, top - height} | {y + enclosure[1] + shift for _, y in vertices
                                           for enclosure in (below, above) for shift in (0, -2 * enclosure[1] - height)}
            xs = sorted(x for x in xs if left <= x <= right - width)
            ys = sorted(y for y in ys if bottom <= y <= top - height)
            if any(fits_inside((x, y, x + width, y + height), li1, below) and fits_inside((x, y, x + width, y + height), met1, above)
                   for x in xs for y in ys):
                best = columns * rows
    return best


def measure_mcons(cell, row, rule):
    li1 = cell.of(row, "li1")
    rails = {index for index, points in enumerate(cell.of(row, "met1"))
             if any(text in RAILS and holds(points, place) for text, place in cell.texts(row, "met1_label"))}
    met1 = [points for index, points in enumerate(cell.of(row, "met1")) if index not in rails]
    rail_met1 = [points for index, points in enumerate(cell.of(row, "met1")) if index in rails]

    def touching(points, polygons):
        return [index for index, other in enumerate(polygons) if area(overlap(points, other)) >= 1]

    cuts = [points for points in cell.of(row, "mcon") if not touching(points, rail_met1)]
    pairs = sorted({(low, high) for points in cuts for low in touching(points, li1) for high in touching(points, met1)})

    found = []
    for low, high in pairs:
        shared = overlap(li1[low], met1[high])
        held = [points for points in cuts if any(area(overlap(points, points_of(polygon))) >= 1 for polygon in shared)]
        if not held:
            continue
        # An overlap of another shape than a rectangle is searched over its bounding box, with each
        # trial array held to the li1 and met1 polygons themselves.
        room = bounds([point for polygon in shared for point in points_of(polygon)])
        drawn = len(held)
        turned = (tuple(reversed(rule.below)), tuple(reversed(rule.above)))
        fits = max(most_cuts(room, li1[low], met1[high], rule, below, above)
                   for below, above in ((rule.below, rule.above), turned))
        found.append(Connection(cell.name, tuple(um(value) for value in room), drawn, fits))
    return sorted(found, key=lambda connection: (connection.room[1], connection.room[0]))


def mcon_fill(gds, row=None, cell=None, rule=None):
    """Every li1-to-met1 connection of one cell off the rails, with its mcons drawn and the most that fit."""
    row = row or generate.load_row()
    rule = rule or l1m1_rule()
    return measure_mcons(layout(read_library(gds), gds, row, cell), row, rule)


# Command line

def report(found, connections):
    lines = [found.cell]
    for pin in sorted(found.points):
        places = " ".join(f"({x:g}, {y:g})" for x, y in found.points[pin])
        mark = "  short" if pin in found.short else ""
        lines.append(f"  {pin}: {len(found.points[pin])}{mark}  {places}".rstrip())
    if found.fewest is not None:
        lines.append(f"  fewest: {found.fewest} with {len(found.points[found.fewest])} of {found.needed}")
    for connection in connections:
        left, bottom, right, top = connection.room
        mark = "  short" if connection.short else ""
        lines.append(f"  mcons ({left:g}, {bottom:g}) to ({right:g}, {top:g}): {connection.drawn} drawn, {connection.fits} fit{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.layout.access", description="Pin access of fo16 cells, read from GDS.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files; every cell of each is measured")
    parser.add_argument("--row", default=generate.ROW_FILE, type=Path)
    parser.add_argument("--mcons", action="store_true", help="also count mcons on each li1-to-met1 connection")
    parser.add_argument("--tlef", type=Path, help="technology LEF (default: the kit's hd tlef under PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        row = generate.load_row(args.row)
        settings(row)
        rule = l1m1_rule(args.tlef) if args.mcons else None
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = broken = False
    for gds in args.gds:
        try:
            library = read_library(gds)
            names = [cell.name for cell in top_cells(library, gds)]
        except AccessError as error:
            print(f"error: {error}", file=sys.stderr)
            broken = True
            continue
        for name in names:
            try:
                cell = layout(library, gds, row, name)
                found = measure_access(cell, row)
            except AccessError as error:
                print(f"error: {error}", file=sys.stderr)
                broken = True
                continue
            connections = []
            if rule:
                try:
                    connections = measure_mcons(cell, row, rule)
                except AccessError as error:
                    print(f"error: {error}", file=sys.stderr)
                    broken = True
            print(report(found, connections))
            failed |= bool(found.short) or any(connection.short for connection in connections)
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
