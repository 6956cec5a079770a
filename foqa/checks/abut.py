"""Every pair of row cells in every flip, abutted between taps and flipped rows, through Magic's full DRC and the kit's KLayout deck."""

import collections
import concurrent.futures
import dataclasses
import hashlib
import itertools
import json
import random
import re
import sys
import tempfile
import time
from bisect import bisect_left, bisect_right
from pathlib import Path

import klayout.db as db

from .. import decks
from ..kit import InputError
from ..library import read_gds
from ..report import Finding
from .wells import lef_classes

NAME = "abut"
OPTIONS = [
    (("--tap",), {"metavar": "CELL", "help": "the library's tap cell (default: its one cell of CLASS CORE WELLTAP, or of several the "
                                              "narrowest one-row cell with an n tap in the nwell and a p tap outside it, then by name)"}),
    (("--pairs",), {"choices": ["all", "sample"], "default": "all", "help": "every junction, or a fixed-seed sample of them (default all)"}),
    (("--seed",), {"type": int, "default": 1, "help": "seed of the sample (default 1)"}),
    (("--count",), {"type": int, "default": 1600, "help": "junctions in the sample (default 1600)"}),
    (("--batch",), {"type": int, "default": 1600, "metavar": "N", "help": "junctions in each batch, at most 1600 (default 1600)"}),
    (("-j", "--jobs"), {"type": int, "default": 1, "metavar": "N", "help": "deck runs side by side (default 1)"}),
    (("--timeout",), {"type": int, "default": 1800, "metavar": "S", "help": "seconds that each deck may take on a batch (default 1800)"}),
    (("--folder",), {"type": Path, "help": "a new folder for the batches, tool logs and pictures (default: a new temporary folder)"}),
    (("--resume",), {"type": Path, "metavar": "FOLDER", "help": "continue the run kept in FOLDER, skipping the batches done there"}),
    (("--pictures",), {"type": Path, "metavar": "FOLDER", "help": "where a PNG of each failing junction goes (default: pictures/ in the run's folder)"}),
]

FLIPS = ("R0", "MY")
DECKS = ("magic", "klayout")
LARGEST_BATCH = 1600  # the tools' memory grows faster than the array, so no batch is larger
ROW_LENGTH = 200_000  # nm; a row ends after the first junction that reaches it
APART = 10_000  # nm between the cells run alone, past the reach of every rule up to met5
MATCH = 5  # nm by which a marker may miss the cell's own marker and still be the same
PICTURE = 800  # pixels along the longer side
ALONE = "foqa_abut_alone"

# The kit's layers that a rule's name starts with, in Magic's names (met5.2, diff/tap.3) and KLayout's (m5.2, difftap.3)
RULE_LAYERS = {"m1": ("met1",), "met1": ("met1",), "m2": ("met2",), "met2": ("met2",), "m3": ("met3",), "met3": ("met3",),
               "m4": ("met4",), "met4": ("met4",), "m5": ("met5",), "met5": ("met5",), "via": ("via",), "via2": ("via2",),
               "via3": ("via3",), "via4": ("via4",), "mcon": ("mcon",), "ct": ("mcon",), "li": ("li1",), "licon": ("licon1",),
               "poly": ("poly",), "npc": ("npc",), "diff/tap": ("diff", "tap"), "difftap": ("diff", "tap"), "diff": ("diff",),
               "tap": ("tap",), "nsd": ("nsdm",), "psd": ("psdm",), "nwell": ("nwell",), "hvtp": ("hvtp",), "lvtn": ("lvtn",),
               "hvi": ("hvi",)}
# Layers that a rule with no such name may be about: what a cell draws to make its devices and wires, and for
# Magic's rules on shapes that overlap between subcells, its cuts
DRAWN = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
CUTS = ("licon1", "mcon", "via", "via2", "via3", "via4")
NEAR = 5  # nm around a marker in which a cell's shapes count as drawing it


def rule_layers(rule, text=""):
    named = RULE_LAYERS.get(rule.lower().split(".")[0])
    if named:
        return named
    return CUTS if "overlap" in text.lower() else DRAWN
GROUPS = ("alone", "junction", "rail", "context")


def um(value):
    return round(value / 1000, 4)


def counted(number, word):
    return f"{number} {word}" + ("" if number == 1 else "es" if word.endswith("ch") else "s")


# Junctions

def mirrored(junction):
    """The same junction seen from the other side: the pair turned round, each cell flipped."""
    left, left_flip, right, right_flip = junction
    other = {"R0": "MY", "MY": "R0"}
    return right, other[right_flip], left, other[left_flip]


def order(junction):
    left, left_flip, right, right_flip = junction
    return left, FLIPS.index(left_flip), right, FLIPS.index(right_flip)


def canonical(junction):
    """The form with the smaller name, or R0, on the left."""
    return min(junction, mirrored(junction), key=order)


def every_junction(cells, judged):
    """The distinct junctions of the row cells in both flips that hold a judged cell, sorted; N(2N + 1) for N cells."""
    sides = [(cell, flip) for cell in sorted(cells) for flip in FLIPS]
    found = []
    for left in sides:
        for right in sides:
            junction = (*left, *right)
            if order(junction) <= order(mirrored(junction)) and (left[0] in judged or right[0] in judged):
                found.append(junction)
    return found


def sample(junctions, seed, count):
    """A fixed-seed draw of junctions, in their sorted order; a count of all of them or more takes all."""
    if count < 1:
        raise InputError(f"--count {count} is under 1")
    return sorted(random.Random(seed).sample(junctions, min(count, len(junctions))), key=order)


def junction_name(junction):
    left, left_flip, right, right_flip = junction
    return f"{left} {left_flip} beside {right} {right_flip}"


# The arrays

@dataclasses.dataclass(frozen=True)
class Placed:
    cell: str
    flip: str  # in its row: R0 or MY
    x: int  # left side, nm
    width: int


@dataclasses.dataclass(frozen=True)
class Row:
    y: int  # bottom, nm
    flipped: bool  # mirrored about its middle, VGND on top
    group: int  # rows of one group touch, each the next one's neighbour
    placed: tuple  # Placed, left to right


@dataclasses.dataclass
class Batch:
    name: str
    junctions: list
    rows: list
    cells: list  # cells placed over their own mirror in this batch
    digest: str = ""


class Array:
    """Where the library's cells go. A row holds pairs of cells between taps (tap A B tap C D tap ...), so every
    diffusion lies within its own cell's width of a tap. The tested rows are stacked in alternating flips, each the
    neighbour of the next, with a mirrored copy of the first below them and of the last above, so that every row
    meets a flipped row at both rails."""

    def __init__(self, library, tap, reach, metals, layers=None):
        self.library, self.tap, self.reach = library, tap, reach
        self.boxes = {name: macro.box for name, macro in library.macros.items()}
        self.height = self.boxes[tap].height()
        self.rails = rail_names(library.macros[tap], metals)
        self.layers = layers or {}  # kit layer: (GDS layer, datatype)
        self.shapes, self.regions = {}, {}

    def region(self, cell, layers):
        """What a cell draws on the kit's layers, flattened, in its GDS frame."""
        key = (cell, layers)
        if key not in self.regions:
            layout, found = self.library.gds, db.Region()
            for name in layers:
                if name in self.layers:
                    index = layout.find_layer(*self.layers[name])
                    if index is not None:
                        found += db.Region(layout.cell(cell).begin_shapes_rec(index))
            self.regions[key] = found.merged()
        return self.regions[key]

    def distance(self, row, placed, layers, box, reach):
        """How far a placed cell's nearest shape of the layers lies from a box in the array's coordinates, on
        either axis, or None past reach."""
        local = self.trans(row, placed).inverted() * box
        shapes = self.region(placed.cell, layers).interacting(db.Region(local.enlarged(reach, reach)))
        gaps = [max(0, shape.left - local.right, local.left - shape.right, shape.bottom - local.top, local.bottom - shape.top)
                for shape in (polygon.bbox() for polygon in shapes.each())]
        return min(gaps) if gaps else None

    def outline(self, row, placed):
        """Everything the cell draws, placed: its GDS cell's bounding box in the array's coordinates."""
        if placed.cell not in self.shapes:
            self.shapes[placed.cell] = self.library.gds.cell(placed.cell).bbox()
        return self.trans(row, placed) * self.shapes[placed.cell]

    def width(self, cell):
        return self.boxes[cell].width()

    def row(self, entries, y, flipped, group):
        """A row of (cell, flip) entries placed side by side from x = 0."""
        placed, x = [], 0
        for cell, flip in entries:
            placed.append(Placed(cell, flip, x, self.width(cell)))
            x += self.width(cell)
        return Row(y, flipped, group, tuple(placed))

    def trans(self, row, placed):
        """From the cell's own coordinates to the array's."""
        box = self.boxes[placed.cell]
        top = row.y + self.height + box.bottom
        code, x, y = {(False, "R0"): (db.Trans.R0, placed.x - box.left, row.y - box.bottom),
                      (False, "MY"): (db.Trans.M90, placed.x + box.right, row.y - box.bottom),
                      (True, "R0"): (db.Trans.M0, placed.x - box.left, top),
                      (True, "MY"): (db.Trans.R180, placed.x + box.right, top)}[row.flipped, placed.flip]
        return db.Trans(code, x, y)

    def cell_frame(self, row, placed):
        """From the array's coordinates to the cell's own, with its LEF origin at 0."""
        box = self.boxes[placed.cell]
        return db.Trans(-box.left, -box.bottom) * self.trans(row, placed).inverted()

    def fill(self, units):
        """Rows of units, each unit between two taps: tap A B tap C D tap ..."""
        tap = (self.tap, "R0")
        rows, row, length = [], [], 0
        for unit in units:
            if row and length >= ROW_LENGTH:
                rows.append(row)
                row, length = [], 0
            row += ([] if row else [tap]) + [*unit, tap]
            length += sum(self.width(cell) for cell, _ in unit) + self.width(self.tap)
        return rows + [row] if row else rows

    def stack(self, contents, y, group, own_covers):
        """Rows that touch, in alternating flips, the first tested row unflipped. The tested rows are stacked one on
        the next, with a mirrored copy of the first below them and of the last above; with own_covers, each tested
        row lies between two mirrored copies of its own."""
        sequence = [copy for content in contents for copy in (content, content, content)] if own_covers else [contents[0], *contents, contents[-1]]
        return [self.row(content, y + index * self.height, index % 2 == 0, group) for index, content in enumerate(sequence)]

    def cells_batch(self, cells):
        """Each cell in both flips between taps, over its own mirror above and below, which no junction batch is
        sure to give."""
        rows = self.stack(self.fill([[(cell, flip)] for cell in cells for flip in FLIPS]), 0, 0, own_covers=True)
        return Batch("foqa_abut_cells", [], rows, list(cells))

    def alone_batch(self, cells):
        """Each cell by itself beside one tap, once with the tap on its left (tap A) and once on its right (A tap),
        as the other batches place it beside a tap, with every such pair far from the others. A marker that the
        cell raises in both is its own; one that a side raises alone belongs to the junction there."""
        tap, rows, x, y = self.tap, [], 0, 0
        for index, cell in enumerate(cells):
            for copy, entries in enumerate(((tap, cell), (cell, tap))):
                width = sum(self.width(each) for each in entries)
                if x and x + width > ROW_LENGTH:
                    x, y = 0, y + self.height + APART
                placed, left = [], x
                for each in entries:
                    placed.append(Placed(each, "R0", left, self.width(each)))
                    left += self.width(each)
                rows.append(Row(y, False, 2 * index + copy, tuple(placed)))
                x += width + APART
        return Batch(ALONE, [], rows, list(cells))

    def junction_batch(self, name, junctions):
        units = [[(left, left_flip), (right, right_flip)] for left, left_flip, right, right_flip in junctions]
        return Batch(name, list(junctions), self.stack(self.fill(units), 0, 0, own_covers=False), [])


def rail_names(macro, metals):
    """Names of the pins whose metal runs along the bottom and the top side of the tap cell."""
    box = macro.box
    found = {}
    for pin, shapes in sorted(macro.pins.items()):
        for layer, shape in shapes:
            for side, y in (("bottom", box.bottom), ("top", box.top)):
                if layer in metals and shape.bottom <= y <= shape.top and shape.width() * 2 >= box.width():
                    found.setdefault(side, pin)
    return found.get("bottom", "bottom"), found.get("top", "top")


def digest(batch, library_digest):
    text = json.dumps([library_digest, batch.name, [(row.y, row.flipped, row.group, [dataclasses.astuple(placed) for placed in row.placed])
                                                    for row in batch.rows]])
    return hashlib.sha256(text.encode()).hexdigest()


# Batch GDS

def layout_of(array, rows, name):
    """A layout with the library's cells that the rows use, placed by instance in a new top cell."""
    layout = db.Layout()
    layout.assign(array.library.gds)
    used = {layout.cell(placed.cell).cell_index() for row in rows for placed in row.placed}
    needed = used | {child for index in used for child in layout.cell(index).called_cells()}
    layout.delete_cells([cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in needed])
    if layout.cell(name) is not None:
        raise InputError(f"the library holds a cell named {name}, which foqa abut keeps for its array")
    top = layout.create_cell(name)
    for row in rows:
        for placed in row.placed:
            top.insert(db.CellInstArray(layout.cell(placed.cell).cell_index(), array.trans(row, placed)))
    return layout, top


def write_batch(array, batch, path):
    """The batch as a GDS, read back: its one top cell must hold every instance and the bounding box written."""
    layout, top = layout_of(array, batch.rows, batch.name)
    count, box = sum(len(row.placed) for row in batch.rows), top.bbox()
    layout.write(str(path))
    read = read_gds(path)
    tops = [cell.name for cell in read.top_cells()]
    if tops != [batch.name]:
        raise InputError(f"{path} holds the top cells {' '.join(tops) or '(none)'}, not {batch.name} alone as written")
    back = read.cell(batch.name)
    if back.child_instances() != count or back.bbox() != box:
        raise InputError(f"{path} reads back with {back.child_instances()} instances in {back.bbox()}, "
                         f"not the {count} instances in {box} that were written")


# Running the decks

def store(path, payload):
    spare = path.with_name(path.name + ".part")
    spare.write_text(json.dumps(payload))
    spare.replace(path)


def kept(path, batch):
    """The markers of a deck run kept in the folder for this very batch, or None."""
    try:
        payload = json.loads(path.read_text())
        if payload["digest"] == batch.digest:
            return [decks.Marker(payload["deck"], rule, db.Box(*box), text) for rule, text, box in payload["markers"]]
    except (OSError, ValueError, KeyError, TypeError):
        pass
    return None


def run_deck(deck, gds, batch, folder, timeout, kit_root):
    began = time.monotonic()
    try:
        markers = getattr(decks, deck)(gds, batch.name, folder / f"{batch.name}.{deck}", timeout, kit=kit_root)
    except InputError as error:
        raise InputError(f"{batch.name}, {deck}: {error}") from None
    seconds = time.monotonic() - began
    store(folder / f"{batch.name}.{deck}.json", {"digest": batch.digest, "deck": deck, "seconds": round(seconds, 1),
                                                 "markers": [(marker.rule, marker.text, [marker.box.left, marker.box.bottom, marker.box.right,
                                                                                        marker.box.top]) for marker in markers]})
    return markers, seconds


def run_batches(array, batches, folder, jobs, timeout, kit_root, say):
    """{batch name: markers of both decks}. Batch GDS files are written just ahead of the deck runs, which go
    side by side; the first deck that fails stops the run."""
    results = {batch.name: {} for batch in batches}
    times = {batch.name: {} for batch in batches}
    done = 0

    def settle(batch):
        nonlocal done
        done += 1
        counts = ", ".join(f"{deck} {len(results[batch.name][deck])} markers"
                           + (f" in {times[batch.name][deck]:.0f} s" if times[batch.name][deck] is not None else " kept") for deck in DECKS)
        what = counted(len(batch.junctions), "junction") if batch.junctions else counted(len(batch.cells), "cell")
        say(f"abut: {batch.name} ({what}): {counts}; {done} of {len(batches)} batches done")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}
        try:
            for batch in batches:
                for deck in DECKS:
                    markers = kept(folder / f"{batch.name}.{deck}.json", batch)
                    if markers is not None:
                        results[batch.name][deck], times[batch.name][deck] = markers, None
                if len(results[batch.name]) == len(DECKS):
                    settle(batch)
                    continue
                while len(running) >= 2 * jobs:
                    collect(running, results, times, settle)
                gds = folder / f"{batch.name}.gds"
                write_batch(array, batch, gds)
                for deck in DECKS:
                    if deck not in results[batch.name]:
                        running[pool.submit(run_deck, deck, gds, batch, folder, timeout, kit_root)] = (batch, deck)
            while running:
                collect(running, results, times, settle)
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return {name: [marker for deck in DECKS for marker in found[deck]] for name, found in results.items()}


def collect(running, results, times, settle):
    finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
    for future in finished:
        batch, deck = running.pop(future)
        results[batch.name][deck], times[batch.name][deck] = future.result()
        if len(results[batch.name]) == len(DECKS):
            settle(batch)


# Markers back to junctions

@dataclasses.dataclass(frozen=True)
class Place:
    """Where a marker lies: at a seam of two cells of a row, at the rail between two rows, or inside one cell."""
    kind: str  # seam, rail or cell
    row: Row
    placed: Placed
    other_row: Row = None
    other: Placed = None
    drawn: tuple = ()  # (row, placed) of every cell that draws the marker, for a cell


class Index:
    """Rows and cells of a batch by place, and where a marker lies. Magic marks the offending shape on one side of
    a seam only, up to a rule's distance from it, so a marker belongs to the nearest seam or rail within a reach,
    the kit's nwell spacing, which is the widest spacing of the layers up to met1, as long as the two cells there
    hold it, and otherwise to the cell it lies in. outline(row, placed) is what a placed cell draws."""

    def __init__(self, rows, height, reach, outline):
        self.rows = sorted(rows, key=lambda row: row.y)
        self.bottoms = [row.y for row in self.rows]
        self.height, self.reach, self.outline = height, reach, outline
        self.lefts = {row: [placed.x for placed in row.placed] for row in self.rows}

    def holds(self, box, pairs):
        """Whether the outlines of the (row, placed) pairs cover the marker."""
        return (db.Region(box) - db.Region([self.outline(row, placed) for row, placed in pairs])).is_empty()

    def holders(self, box):
        """(row, placed) of the one cell that a marker lies inside: the cell whose outline on the site grid holds
        it, or else the only cell whose drawn extent holds it, since wells and large metal may reach past the
        outline. None for a marker across a seam or rail."""
        inside, drawn = [], []
        for row in self.rows_at(box.bottom - self.height, box.top + self.height):
            for placed in self.in_row(row, box.left - self.height, box.right + self.height):
                frame = db.Box(placed.x, row.y, placed.x + placed.width, row.y + self.height)
                if frame.contains(box.p1) and frame.contains(box.p2):
                    inside.append((row, placed))
                extent = self.outline(row, placed)
                if extent.contains(box.p1) and extent.contains(box.p2):
                    drawn.append((row, placed))
        return inside or (drawn if len(drawn) == 1 else [])

    def beside(self, row, placed):
        """The cells either side of a placed cell in its row, and the nearest one in each row above and below."""
        at = row.placed.index(placed)
        sides = [row.placed[at - 1] if at else None, row.placed[at + 1] if at + 1 < len(row.placed) else None]
        middle = placed.x + placed.width // 2
        across = []
        for other in self.rows_at(row.y - self.height, row.y + 2 * self.height):
            if other is row or other.group != row.group or abs(other.y - row.y) != self.height:
                continue
            cells = self.in_row(other, middle, middle)
            if cells:
                across.append((other.y > row.y, cells[0]))
        return sides, sorted(across, key=lambda each: each[0])

    def rows_at(self, low, high):
        rows = self.rows[bisect_left(self.bottoms, low - self.height):bisect_right(self.bottoms, high)]
        return [row for row in rows if row.y <= high and row.y + self.height >= low]

    def in_row(self, row, low, high):
        """The cells of a row that the span [low, high] meets."""
        first = max(0, bisect_left(self.lefts[row], low) - 1)
        return [placed for placed in row.placed[first:bisect_right(self.lefts[row], high)] if placed.x + placed.width >= low]

    def near(self, box, margin):
        """(row, placed) of every cell whose drawn extent comes within margin of a box."""
        wider = box.enlarged(margin, margin)
        return [(row, placed) for row in self.rows_at(wider.bottom - self.height, wider.top + self.height)
                for placed in self.in_row(row, wider.left - self.height, wider.right + self.height)
                if self.outline(row, placed).overlaps(wider) or self.outline(row, placed).touches(wider)]

    def locate(self, box, drawn=()):
        """Where a marker lies. drawn holds (row, placed) of the cells whose shapes make it: a seam or rail is named
        only when its two cells take in all of them, and with none, only when the two cells' extents hold it."""
        centre, reach = box.center(), self.reach
        rows = self.rows_at(box.bottom - reach, box.top + reach)
        ids = {(id(row), id(placed)) for row, placed in drawn}

        def taken(pairs):
            if ids:
                return ids <= {(id(row), id(placed)) for row, placed in pairs}
            return self.holds(box, pairs)

        near = []  # (distance, distance from the centre, place)
        for lower, upper in zip(rows, rows[1:]):
            rail = upper.y
            if rail != lower.y + self.height or upper.group != lower.group:
                continue
            distance = max(0, box.bottom - rail, rail - box.top)
            if distance <= reach and self.in_row(lower, box.left, box.right) and self.in_row(upper, box.left, box.right):
                reference, other = (lower, upper) if not lower.flipped else (upper, lower)
                place = Place("rail", reference, self.widest(reference, box, drawn), other, self.widest(other, box, drawn))
                if taken([(reference, place.placed), (other, place.other)]):
                    near.append((distance, abs(centre.y - rail), place))
        for row in rows:
            if box.bottom > row.y + self.height or box.top < row.y:
                continue
            cells = self.in_row(row, box.left - reach, box.right + reach)
            for left, right in zip(cells, cells[1:]):
                distance = max(0, box.left - right.x, right.x - box.right)
                if left.x + left.width == right.x and distance <= reach and taken([(row, left), (row, right)]):
                    near.append((distance, abs(centre.x - right.x), Place("seam", row, left, row, right)))
        if near:
            return min(near, key=lambda each: each[:2])[2]
        if drawn:
            row, placed = min(drawn, key=lambda each: (each[0].y, each[1].x))
            return Place("cell", row, placed, drawn=tuple(drawn))
        rows = self.rows_at(centre.y, centre.y) or [min(self.rows, key=lambda row: min(abs(row.y - centre.y), abs(row.y + self.height - centre.y)))]
        row = rows[0]
        cells = self.in_row(row, centre.x, centre.x) or row.placed
        placed = min(cells, key=lambda placed: max(0, placed.x - centre.x, centre.x - placed.x - placed.width))
        return Place("cell", row, placed, drawn=((row, placed),))

    def widest(self, row, box, drawn=()):
        """The cell of a row that draws the marker, or else the one that shares the most of its width, and of those the
        one nearest its centre."""
        def share(placed):
            return min(box.right, placed.x + placed.width) - max(box.left, placed.x), -abs(placed.x + placed.width // 2 - box.center().x)
        cells = self.in_row(row, box.left, box.right)
        drawing = [placed for other, placed in drawn if other is row and placed in cells]
        return max(drawing or cells, key=share)


def same_place(first, second):
    """Two boxes whose corners lie within MATCH of each other's."""
    return (abs(first.left - second.left) <= MATCH and abs(first.bottom - second.bottom) <= MATCH and abs(first.right - second.right) <= MATCH
            and abs(first.top - second.top) <= MATCH)


def description(text, rule):
    """A deck's text without the rule's name, which Magic gives at the end in parentheses and KLayout at the start."""
    text = text.strip()
    if text.endswith(f"({rule})"):
        text = text[:-len(rule) - 2]
    if text.startswith(rule):
        text = text[len(rule):].lstrip(" :")
    return text.strip()


@dataclasses.dataclass
class Picture:
    name: str
    rows: list  # rows in the frame of the finding
    boxes: list = dataclasses.field(default_factory=list)  # markers in that frame


class Mapper:
    """Findings from the merged markers of each batch, in four classes: a cell alone, a junction at a seam, two
    cells at a rail, and a cell in context. A location is in um in the frame of what the marker lies at, with the
    row unflipped: the junction's left cell's left side at x = 0 and its bottom rail at y = 0, or the same for the
    cell of the unflipped row at a rail, turned to R0, or for the cell a marker lies inside. It is the same in
    every batch and every run. The batch of cells alone must come first: a marker that lies inside one cell and
    that the cell raises alone is dropped from the other batches."""

    def __init__(self, array, judged):
        self.array, self.judged = array, set(judged)
        self.findings, self.pictures = {}, {}
        self.own = {}  # cell: [(deck, rule, box in the cell's frame)] of its markers alone
        self.contexts = {}  # (cell, deck, rule, place): [finding, places]

    def merged(self, markers):
        """Markers of one deck and rule that touch, as one: Magic cuts a violation into tiles that depend on what lies around it."""
        groups = {}
        for marker in markers:
            box = marker.box if marker.box.width() and marker.box.height() else marker.box.enlarged(1, 1)
            groups.setdefault((marker.deck, marker.rule, marker.text), []).append(box)
        return [(key, polygon.bbox()) for key, boxes in sorted(groups.items()) for polygon in db.Region(boxes).merged().each()]

    def drawn(self, index, rule, text, box):
        """(row, placed) of the cells whose shapes on the rule's layers make the marker, within NEAR of it. Magic marks
        one side of a spacing only, so where one cell alone draws it, the nearest other cell with a shape within the
        spacing that the deck's text gives is the other side."""
        layers = rule_layers(rule, text)
        if layers is CUTS:
            return self.overlapping_cuts(index, box)
        found = [(row, placed) for row, placed in index.near(box, NEAR) if self.array.distance(row, placed, layers, box, NEAR) is not None]
        spacing = re.search(r"spacing\D*?([\d.]+)\s*um", text, re.I)
        if len(found) != 1 or not spacing:
            return found
        reach = round(float(spacing[1]) * 1000)
        others = [(distance, row, placed) for row, placed in index.near(box, reach) if (row, placed) != found[0]
                  and (distance := self.array.distance(row, placed, layers, box, reach)) is not None]
        if not others:
            return found
        nearest = min(distance for distance, _, _ in others)
        return found + [(row, placed) for distance, row, placed in others if distance == nearest]

    def overlapping_cuts(self, index, box):
        """The cells whose cuts under a marker overlap another cell's in part, which is what Magic refuses between
        subcells: overlap that is not one shape over another of the same size."""
        near = db.Region(box.enlarged(NEAR, NEAR))
        pieces = {}
        for row, placed in index.near(box, NEAR):
            for layer in CUTS:
                cuts = self.array.region(placed.cell, (layer,)).transformed(self.array.trans(row, placed)) & near
                if not cuts.is_empty():
                    pieces.setdefault((row, placed), {})[layer] = cuts
        found = set()
        for first, second in itertools.combinations(pieces, 2):
            for layer in pieces[first].keys() & pieces[second].keys():
                one, other = pieces[first][layer].interacting(pieces[second][layer]), pieces[second][layer].interacting(pieces[first][layer])
                if not (one ^ other).is_empty():
                    found |= {first, second}
        return [key for key in pieces if key in found]

    def add_batch(self, batch, markers):
        index = Index(batch.rows, self.array.height, self.array.reach, self.array.outline)
        if batch.name == ALONE:
            self.add_alone(index, markers)
            return
        for (deck, rule, text), box in self.merged(markers):
            drawn = self.drawn(index, rule, text, box)
            alone = drawn if len(drawn) == 1 else [] if drawn else index.holders(box)
            if not any(self.raised_alone(row, placed, deck, rule, box) for row, placed in alone):
                self.add(index, index.locate(box, drawn), deck, rule, text, box)

    def raised_alone(self, row, placed, deck, rule, box):
        """Whether the cell raises the same marker alone: same deck and rule, each corner within MATCH."""
        seen = self.array.cell_frame(row, placed) * box
        return any(deck == own_deck and rule == own_rule and same_place(own_box, seen) for own_deck, own_rule, own_box in self.own.get(placed.cell, []))

    def keep(self, finding, name, picture, seen):
        self.findings.setdefault(finding.key, finding)
        self.pictures.setdefault(name, Picture(name, picture)).boxes.append(seen)

    def add_alone(self, index, markers):
        """The cell's own markers: those inside it in both of its places beside a tap, the same in its own frame.
        A marker across the seam with the tap, or inside the tap, is left to the junction batches."""
        seen = {}  # (cell, copy): [(deck, rule, text, box in the cell's frame)]
        for (deck, rule, text), box in self.merged(markers):
            holders = self.drawn(index, rule, text, box) or index.holders(box)
            if len(holders) != 1:
                continue
            row, placed = holders[0]
            if placed is not row.placed[1 - row.group % 2]:
                continue
            seen.setdefault((placed.cell, row.group % 2), []).append((deck, rule, text, self.array.cell_frame(row, placed) * box))
        tap = self.array.tap
        for (cell, copy), found in sorted(seen.items()):
            if copy:
                continue
            others = seen.get((cell, 1), [])
            for deck, rule, text, box in found:
                if not any(deck == other[0] and rule == other[1] and same_place(other[3], box) for other in others):
                    continue
                self.own.setdefault(cell, []).append((deck, rule, box))
                if cell not in self.judged:
                    continue
                said = f"{deck} {rule}" + (f": {described}" if (described := description(text, rule)) else "")
                centre = box.center()
                finding = Finding(NAME, cell, rule, um(centre.x), um(centre.y), f"{cell} alone, beside {tap} on either side, {said}",
                                  group="alone")
                shown = self.array.row([(tap, "R0"), (cell, "R0"), (tap, "R0")], 0, False, 0)
                self.keep(finding, f"{cell}_alone", [shown], self.array.cell_frame(shown, shown.placed[1]).inverted() * box)

    def add(self, index, place, deck, rule, text, box):
        array, height = self.array, self.array.height
        said = f"{deck} {rule}" + (f": {described}" if (described := description(text, rule)) else "")
        if place.kind == "cell":
            self.add_context(index, place, deck, rule, said, box)
            return
        if place.kind == "seam":
            left, right, row = place.placed, place.other, place.row
            frame = db.Trans(db.Trans.M0, -left.x, row.y + height) if row.flipped else db.Trans(-left.x, -row.y)
            junction = (left.cell, left.flip, right.cell, right.flip)
            width = left.width + right.width
            # A junction that is its own mirror image has two names for each place: we keep the one on the left.
            if canonical(junction) != junction or (mirrored(junction) == junction and 2 * (frame * box).center().x > width):
                junction = canonical(junction)
                frame = db.Trans(db.Trans.M90, width, 0) * frame
            cell, message, group = f"{junction[0]}|{junction[2]}", f"{junction_name(junction)}, {said}", "junction"
            name, picture = "{}_{}__{}_{}".format(*junction), [array.row([junction[:2], junction[2:]], 0, False, 0)]
        else:
            # In the frame of the cell of the unflipped row, turned to R0, the other cell is MX or R180
            reference, other = place.placed, place.other
            frame = array.cell_frame(place.row, reference)
            turned = "MX" if other.flip == reference.flip else "R180"
            shift = (frame * db.Box(other.x, place.other_row.y, other.x + other.width, place.other_row.y + height)).left
            above = place.other_row.y < place.row.y
            rail = array.rails[0] if above else array.rails[1]
            # A cell over its own mirror is the same seen from either side of the rail: we keep the side of the reference.
            level = 0 if above else height
            if (other.cell, turned, shift) == (reference.cell, "MX", 0) and ((frame * box).center().y < level) == above:
                frame = db.Trans(db.Trans.M0, 0, 2 * level) * frame
            cell, group = f"{reference.cell}/{other.cell}", "rail"
            message = (f"{reference.cell} R0 {'above' if above else 'below'} {other.cell} {turned} at the {rail} rail"
                       + (f", shifted {um(shift):g} um" if shift else "") + f", {said}")
            name = f"{reference.cell}__{other.cell}_{turned}_{rail}" + (f"_{shift}" if shift else "")
            picture = [array.row([(reference.cell, "R0")], 0, False, 0),
                       Row(-height if above else height, True, 0, (Placed(other.cell, "R0" if turned == "MX" else "MY", shift, other.width),))]
        seen = frame * box
        centre = seen.center()
        self.keep(Finding(NAME, cell, rule, um(centre.x), um(centre.y), message, group=group), name, picture, seen)

    def add_context(self, index, place, deck, rule, said, box):
        """A marker that no seam or rail takes: named by the cell that draws it, with the neighbours of the first place
        it was seen, and how many places gave it; or by every cell that draws it, where several far apart do."""
        row, placed = place.row, place.placed
        frame = self.array.cell_frame(row, placed)
        seen = frame * box
        centre = seen.center()
        counts = collections.Counter((each.cell, each.flip) for _, each in place.drawn) if len(place.drawn) > 1 else {(placed.cell, placed.flip): 1}
        cells = sorted(counts)
        name = "+".join(dict.fromkeys(cell for cell, _ in cells))
        key = (name, deck, rule, um(centre.x), um(centre.y))
        if key in self.contexts:
            self.contexts[key][1] += 1
            return
        if len(place.drawn) > 1:
            drawing = ", ".join(f"{cell} {flip}" + (f" ({counts[cell, flip]} of them)" if counts[cell, flip] > 1 else "") for cell, flip in cells)
            message = f"drawn by {drawing} together, with {placed.cell} {placed.flip} as the frame, none of which raises it alone, {said}"
            shown = [Row(each_row.y - row.y, each_row.flipped, 0, (dataclasses.replace(each, x=each.x - placed.x),)) for each_row, each in place.drawn]
            name_of = f"{name.replace('+', '__')}_context_{len(self.contexts) + 1}"
            self.contexts[key] = [Finding(NAME, name, rule, um(centre.x), um(centre.y), message, group="context"), 1]
            self.pictures[name_of] = Picture(name_of, shown, [db.Trans(-placed.x, -row.y) * box])
            return
        (left, right), across = index.beside(row, placed)
        words = [f"{side.cell} {side.flip} on its {where}" for side, where in ((left, "left"), (right, "right")) if side]
        words += [f"{other.cell} {'above' if up != row.flipped else 'below'}" for up, other in across]
        neighbours = ", ".join(words) or "nothing beside it"
        message = f"inside {placed.cell} {placed.flip} in a row, first seen with {neighbours}, which {placed.cell} does not raise alone, {said}"
        shown = self.array.row([(side.cell, side.flip) for side in (left, placed, right) if side], 0, False, 0)
        self.contexts[key] = [Finding(NAME, placed.cell, rule, um(centre.x), um(centre.y), message, group="context"), 1]
        name_of = f"{placed.cell}_context_{len(self.contexts)}"
        self.pictures[name_of] = Picture(name_of, [shown], [self.array.cell_frame(shown, shown.placed[1 if left else 0]).inverted() * seen])

    def settled(self):
        """Every finding, the contexts with the count of places that gave them."""
        found = dict(self.findings)
        for finding, places in self.contexts.values():
            if places > 1:
                finding = dataclasses.replace(finding, message=f"{finding.message}; in {places} places")
            found.setdefault(finding.key, finding)
        return list(found.values())


def draw_pictures(array, pictures, folder, kit):
    """A PNG of each failing junction, rail or cell with its markers, drawn by KLayout's layout view."""
    import klayout.lay as lay

    folder.mkdir(parents=True, exist_ok=True)
    for picture in pictures.values():
        layout, top = layout_of(array, picture.rows, "foqa_abut_picture")
        markers = layout.layer(db.LayerInfo(10000, 0, "markers"))
        for box in picture.boxes:
            top.shapes(markers).insert(box)
        view = lay.LayoutView()
        view.show_layout(layout, False)
        view.load_layer_props(str(kit.layer_names))
        shown = lay.LayerPropertiesNode()
        shown.source = "10000/0"
        shown.name = "markers"
        shown.frame_color = shown.fill_color = 0xff00ff
        shown.dither_pattern = 1
        shown.width = 3
        view.insert_layer(view.end_layers(), shown)
        view.max_hier()
        view.zoom_fit()
        box = top.bbox()
        scale = PICTURE / max(box.width(), box.height())
        view.save_image(str(folder / f"{picture.name}.png"), max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))


# The check

def both_taps(library, kit, cell):
    """Whether a cell's layout holds an n tap in the nwell and a p tap outside it."""
    layout, top = library.gds, library.gds.cell(cell)
    if top is None:
        return False
    region = {}
    for name in ("tap", "nwell"):
        number, datatype = kit.gds[name]["drawing"]
        index = layout.find_layer(number, datatype)
        region[name] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    return not (region["tap"] & region["nwell"]).is_empty() and not (region["tap"] - region["nwell"]).is_empty()


def choose_tap(library, kit, tap):
    """The tap cell, and a note on how it was chosen where the library has more than one WELLTAP cell: the
    narrowest one row high that holds both taps, then the first by name."""
    if tap:
        if tap not in library.macros:
            raise InputError(f"--tap {tap}: the library {library.name} holds no such cell")
        return tap, None
    taps = sorted(cell for cell, kind in lef_classes(library).items() if kind == "CORE WELLTAP" and cell in library.macros)
    if not taps:
        raise InputError("the library's LEF has no cell of CLASS CORE WELLTAP; name its tap cell with --tap")
    if len(taps) == 1:
        return taps[0], None
    heights = {cell: library.sites.get(library.macros[cell].site, kit.sites.get(library.macros[cell].site, (0, None)))[1] for cell in taps}
    fit = [cell for cell in taps if library.macros[cell].box.height() == heights[cell] and both_taps(library, kit, cell)]
    if not fit:
        raise InputError(f"none of the library's {len(taps)} cells of CLASS CORE WELLTAP ({' '.join(taps)}) is one row high with an n tap "
                         "in the nwell and a p tap outside it; name its tap cell with --tap")
    chosen = min(fit, key=lambda cell: (library.macros[cell].box.width(), cell))
    narrowest = [cell for cell in fit if library.macros[cell].box.width() == library.macros[chosen].box.width()]
    return chosen, (f"tap cell {chosen}: of the {len(taps)} cells of CLASS CORE WELLTAP, {len(fit)} are one row high with an n tap in the "
                    f"nwell and a p tap outside it, and {chosen} is the narrowest ({um(library.macros[chosen].box.width()):g} um)"
                    + (f", first by name of {len(narrowest)} as narrow ({' '.join(narrowest)})" if len(narrowest) > 1 else "")
                    + "; --tap names another")


def row_cells(library, tap):
    """The cells of CLASS CORE one row high, and a note naming the others."""
    classes = lef_classes(library)
    height = library.macros[tap].box.height()
    cells, others = [], []
    for cell, macro in sorted(library.macros.items()):
        if classes.get(cell, "").split()[:1] == ["CORE"] and macro.box.height() == height:
            cells.append(cell)
        else:
            others.append(cell)
    return cells, others


def check_options(options):
    for name in ("count", "batch", "jobs", "timeout"):
        if options[name] < 1:
            raise InputError(f"--{name} {options[name]} is under 1")
    if options["batch"] > LARGEST_BATCH:
        raise InputError(f"--batch {options['batch']} is over {LARGEST_BATCH} junctions, the most that a batch may hold")
    if options["folder"] and options["resume"]:
        raise InputError("give --folder for a new run or --resume for one kept, not both")


def run_folder(options, plan):
    """The run's folder: a new one, with the plan written; or a kept one, whose plan must be this run's."""
    if options["resume"]:
        folder = options["resume"]
        try:
            kept_plan = json.loads((folder / "plan.json").read_text())
        except (OSError, ValueError) as error:
            raise InputError(f"--resume {folder}: no readable plan.json of a foqa abut run there ({error.__class__.__name__})") from None
        if kept_plan != plan:
            raise InputError(f"--resume {folder}: the run kept there is of other junctions, batches or library files; start a new folder")
        return folder
    folder = options["folder"] or Path(tempfile.mkdtemp(prefix="foqa-abut-"))
    if folder.exists() and any(folder.iterdir()):
        raise InputError(f"--folder {folder} is not empty; give --resume {folder} to continue the run kept there")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    return folder


def say(line):
    print(line, file=sys.stderr, flush=True)


def check(library, kit, cells=None, tap=None, pairs="all", seed=1, count=1600, batch=1600, jobs=1, timeout=1800,
          folder=None, resume=None, pictures=None):
    options = {"count": count, "batch": batch, "jobs": jobs, "timeout": timeout, "folder": folder, "resume": resume}
    check_options(options)
    tap, chosen = choose_tap(library, kit, tap)
    rows, others = row_cells(library, tap)
    judged = sorted(set(cells or library.cells) & set(rows))
    notes = [Finding(NAME, tap, "", 0.0, 0.0, chosen, note=True)] if chosen else []
    if others:
        notes.append(Finding(NAME, tap, "", 0.0, 0.0, f"{len(others)} cells are not CLASS CORE one row high and take no part: "
                             + " ".join(others), note=True))
    if not judged:
        raise InputError(f"none of the cells to judge is a row cell of CLASS CORE as high as {tap}")

    # Junctions and batches
    junctions = every_junction(rows, set(judged))
    total = len(junctions)
    if pairs == "sample":
        junctions = sample(junctions, seed, count)
    covered = {cell for junction in junctions for cell in junction[::2]}
    array = Array(library, tap, kit.rule("nwell.2a", "allnwell"), kit.metals,
                  {name: purposes["drawing"] for name, purposes in kit.gds.items() if "drawing" in purposes})
    batches = [array.alone_batch(sorted((covered | {tap}) & set(rows))), array.cells_batch(sorted(covered & set(judged)))]
    batches += [array.junction_batch(f"foqa_abut_{index + 1:04d}", junctions[start:start + batch])
                for index, start in enumerate(range(0, len(junctions), batch))]
    library_digest = {kind: hashlib.sha256(library.files[kind].read_bytes()).hexdigest() for kind in ("gds", "lef")}
    for each in batches:
        each.digest = digest(each, library_digest)
    plan = {"library": str(library.folder), "files": library_digest, "tap": tap, "batches": {each.name: each.digest for each in batches}}
    folder = run_folder(options, plan)
    whole = len(rows) * (2 * len(rows) + 1)
    if len(judged) < len(rows):
        scope = f"the {total} junctions, of the {whole} of the {len(rows)} row cells, that hold one of the {counted(len(judged), 'cell')} judged"
    else:
        scope = f"the {total} junctions of the {len(rows)} row cells"
    coverage = (f"a sample of {len(junctions)} ({len(junctions) / total:.2%}) of {scope}, seed {seed}, holding {len(covered)} of the "
                f"{len(rows)} row cells" if pairs == "sample" else f"all {scope}")
    kept_in = f"batches and tool logs are kept in {folder}"

    # Decks, then markers back to where they lie
    markers = run_batches(array, batches, folder, jobs, timeout, kit.root, say)
    mapper = Mapper(array, judged)
    for each in batches:
        mapper.add_batch(each, markers[each.name])
    found = sorted(mapper.settled(), key=lambda finding: (finding.cell, finding.layer, finding.x, finding.y, finding.message))
    if mapper.pictures:
        pictures = pictures or folder / "pictures"
        draw_pictures(array, mapper.pictures, pictures, kit)
        kept_in += f", and a picture of each failing junction, rail or cell in {pictures}"
    notes.append(Finding(NAME, tap, "", 0.0, 0.0, f"{coverage}, in {counted(len(batches) - 2, 'batch')} of rows between {tap} cells, after a batch "
                         f"that runs each of the {counted(len(batches[0].cells), 'cell')} alone beside a tap on either side and one that places each of the "
                         f"{counted(len(batches[1].cells), 'cell')} judged over its own mirror; {kept_in}", note=True))
    classes = collections.Counter(finding.group for finding in found)
    if classes:
        notes.append(Finding(NAME, tap, "", 0.0, 0.0, "findings by class: " + ", ".join(f"{classes[group]} {group}" for group in GROUPS if classes[group]),
                             note=True))
    return found + notes
