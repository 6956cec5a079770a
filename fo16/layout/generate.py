"""Stick diagram and row description to GDS, with gdstk."""

import dataclasses
import datetime
import tomllib
from pathlib import Path

import gdstk

from .stick import RAILS, StickError

ROW_FILE = Path(__file__).resolve().parents[1] / "row.toml"
STAMP = datetime.datetime(2000, 1, 1)

# Fixed sizes of the kit's contacts and wires, in nm
LICON = 170
LICON_PITCH = 340
DIFF_AROUND_LICON = 40
DIFF_AROUND_LICON_END = 60
TAP_AROUND_LICON_END = 120
POLY_AROUND_LICON = 50
POLY_AROUND_LICON_END = 80
LI1_WIDTH = 170
LI1_AROUND_LICON_END = 80
LI1_PAD_LENGTH = 340
MCON = 170
MCON_PITCH = 360
MET1_WIDTH = 230
MET1_END = 145
MET1_AROUND_MCON = 30
MET1_AROUND_MCON_END = 60
BAR_CLEARANCE = 150
ENDCAP = 130
DIFF_MARGIN = 135
POLY_LICON_DIFF = 190
POLY_LICON_PSDM = 110
NPC_AROUND_LICON = 100
NPC_SPACE = 270
LEAST_WIDTH = {"poly": 150, "li1": 170, "met1": 140}

# A tight break puts the contacts on either side of it a diffusion spacing apart.
BREAK = 2 * (LICON // 2 + DIFF_AROUND_LICON) + 2 * DIFF_MARGIN


def nm(value):
    return round(value * 1000)


@dataclasses.dataclass
class Row:
    """row.toml in nm."""

    values: dict

    def __getattr__(self, key):
        section, _, name = key.partition("__")
        value = self.values[section][name] if name else self.values[section]
        return nm(value) if isinstance(value, float) else value

    def layer(self, name):
        number, datatype = self.values["layers"][name]
        return {"layer": number, "datatype": datatype}

    def track_y(self, track):
        return self.tracks__offset + track * self.tracks__pitch


def column_x(stick, row, column):
    """x of a column, with every tight break before it widened to a diffusion spacing; a break column
    itself sits halfway across its break."""
    stretch = BREAK - 2 * row.columns__pitch
    before = sum(1 for place in stick.breaks if place < column)
    x = row.columns__first + column * row.columns__pitch + before * stretch
    return x + stretch // 2 if column in stick.breaks else x


def load_row(path=ROW_FILE):
    with open(path, "rb") as handle:
        return Row(tomllib.load(handle))


class Shapes:
    """Rectangles by layer, and by net where the layer carries one."""

    def __init__(self):
        self.boxes = {}

    def add(self, layer, box, net=None):
        left, bottom, right, top = box
        self.boxes.setdefault(layer, {}).setdefault(net, []).append((min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def of(self, layer, net=None):
        return self.boxes.get(layer, {}).get(net, [])

    def nets(self, layer):
        return sorted(net for net in self.boxes.get(layer, {}) if net is not None)


def merged(boxes, row, layer):
    rectangles = [gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000)) for left, bottom, right, top in boxes]
    return gdstk.boolean(rectangles, [], "or", precision=1e-4, **row.layer(layer)) if rectangles else []


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


# Devices

def contact_rows(width):
    """Centres of the licons along a finger, from its bottom edge."""
    count = (width - 2 * DIFF_AROUND_LICON_END - LICON) // LICON_PITCH + 1
    span = count * LICON + (count - 1) * (LICON_PITCH - LICON)
    start = (width - span) // 2 // 5 * 5
    return [start + LICON // 2 + index * LICON_PITCH for index in range(count)]


def diffusion_span(row, kind, width):
    if kind == "N":
        return row.devices__n_bottom, row.devices__n_bottom + width
    return row.devices__p_top - width, row.devices__p_top


def runs(stick, device):
    """Maximal diffusion runs as (first column, last column)."""
    found, start = [], None
    columns = [None if entry == ("break", None) else entry for entry in device.columns] + [None]
    for column, entry in enumerate(columns):
        if entry and start is None:
            if entry[0] == "gate":
                raise StickError(stick.path, device.line, f"the gate in column {column} has no diffusion on its left")
            start = column
        elif not entry and start is not None:
            if column % 2 == 0:
                raise StickError(stick.path, device.line, f"the gate in column {column - 1} has no diffusion on its right")
            found.append((start, column - 1))
            start = None
    for first, last in found:
        if first == last:
            raise StickError(stick.path, device.line, f"the contact in column {first} has no gate beside it")
    return found


def run_widths(stick, row, device):
    """{column: finger width in nm} for every column of a diffusion run."""
    found = runs(stick, device)
    if len(device.widths) not in (1, len(found)):
        runs_found = f"{len(found)} diffusion run" + ("" if len(found) == 1 else "s")
        raise StickError(stick.path, device.line, f"{len(device.widths)} finger widths for {runs_found}")
    widths = device.widths * len(found) if len(device.widths) == 1 else device.widths
    return {column: nm(width) for (first, last), width in zip(found, widths) for column in range(first, last + 1)}


def check_devices(stick, row):
    width = nm(stick.width)
    if width % row.site_width:
        raise StickError(stick.path, stick.width_line, f"width {stick.width:g} um is not a whole number of {row.site_width / 1000:g} um sites")
    for device in stick.rows.values():
        if device.junction:
            check_junction(stick, row, device)
        if not device.devices:
            continue
        room = row.devices__n_top - row.devices__n_bottom if device.kind == "N" else row.devices__p_top - row.devices__p_bottom
        for finger in sorted(set(run_widths(stick, row, device).values())):
            if finger % row.grid or finger < row.devices__min_contacted_width or finger > room:
                raise StickError(stick.path, device.line, f"finger width {finger / 1000:g} um is off the {row.grid} nm grid or outside "
                                 f"{row.devices__min_contacted_width / 1000:g} to {room / 1000:g} um")
        if device.columns and column_x(stick, row, len(device.columns) - 1) + LICON // 2 + DIFF_AROUND_LICON + DIFF_MARGIN > width:
            raise StickError(stick.path, device.line, f"{len(device.columns)} columns do not fit in {stick.width:g} um")
        # A contact on the far rail (a Schmitt trigger's feedback drain) is strapped across the cell to it.
        for column, entry in enumerate(device.columns):
            if entry and entry[0] == "gate" and entry[1] in RAILS:
                raise StickError(stick.path, device.line, f"a gate on the rail {entry[1]} in column {column}")


def draw_devices(stick, row, shapes):
    contacts = {}  # (kind, column): licon centres in y
    spans = {}  # (kind, column): the diffusion's bottom and top
    for kind, device in stick.rows.items():
        if not device.devices:
            continue
        widths = run_widths(stick, row, device)
        for column, width in widths.items():
            spans[kind, column] = diffusion_span(row, kind, width)
        for first, last in runs(stick, device):
            left = column_x(stick, row, first) - LICON // 2 - DIFF_AROUND_LICON
            right = column_x(stick, row, last) + LICON // 2 + DIFF_AROUND_LICON
            bottom, top = spans[kind, first]
            shapes.add("diff", (left, bottom, right, top), kind)
        for column, entry in enumerate(device.columns):
            if not entry or entry[0] in ("bare", "break"):
                continue
            x = column_x(stick, row, column)
            bottom, top = spans[kind, column]
            if entry[0] == "contact":
                centres = [bottom + offset for offset in contact_rows(top - bottom)]
                contacts[kind, column] = centres
                for y in centres:
                    shapes.add("licon", (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
                low, high = centres[0] - LICON // 2 - LI1_AROUND_LICON_END, centres[-1] + LICON // 2 + LI1_AROUND_LICON_END
                if entry[1] == "VGND":
                    low = 0
                elif entry[1] == "VPWR":
                    high = row.height
                shapes.add("li1", (x - LI1_WIDTH // 2, low, x + LI1_WIDTH // 2, high), entry[1])
            else:
                half = row.devices__length // 2
                low, high = bottom - ENDCAP, top + ENDCAP
                other = stick.rows["N" if kind == "P" else "P"]
                if not other.tap and column < len(other.columns) and other.columns[column] == entry:
                    low, high = (row.devices__n_bottom - ENDCAP, high) if kind == "P" else (low, row.devices__p_top + ENDCAP)
                shapes.add("poly", (x - half, low, x + half, high), entry[1])
    return contacts, spans


def tap_islands(row):
    """(kind, implant, island bottom, island top) of the two taps."""
    island = row.taps__height + 2 * row.taps__implant_around
    low = row.taps__island_margin
    high = row.height - row.taps__island_margin
    return [("N", "psdm", low, low + island), ("P", "nsdm", high - island, high)]


def draw_taps(stick, row, shapes):
    width = nm(stick.width)
    x, half = width // 2, row.taps__width // 2
    for kind, implant, low, high in tap_islands(row):
        if not stick.rows[kind].tap:
            continue
        bottom, top = low + row.taps__implant_around, high - row.taps__implant_around
        shapes.add("tap", (x - half, bottom, x + half, top))
        shapes.add(implant, (0, low, width, high))
        first = bottom + TAP_AROUND_LICON_END + LICON // 2
        last = top - TAP_AROUND_LICON_END - LICON // 2
        count = (last - first) // LICON_PITCH + 1
        step = (last - first) // max(1, count - 1)
        for y in [first + index * step for index in range(count)] if count > 1 else [(first + last) // 2]:
            shapes.add("licon", (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
        reach = TAP_AROUND_LICON_END - LI1_AROUND_LICON_END
        strap = (0, top - reach) if kind == "N" else (bottom + reach, row.height)
        shapes.add("li1", (x - LI1_WIDTH // 2, strap[0], x + LI1_WIDTH // 2, strap[1]), "VGND" if kind == "N" else "VPWR")


# Diode junctions

def junction_box(stick, row, device):
    """A junction centred across the cell, against the row's outer edge as the fingers are."""
    net, width, height = device.junction
    width, height = nm(width), nm(height)
    left = (nm(stick.width) - width) // 2 // row.grid * row.grid
    bottom, top = diffusion_span(row, device.kind, height)
    return left, bottom, left + width, top


def check_junction(stick, row, device):
    _, width, height = device.junction
    room = row.devices__n_top - row.devices__n_bottom if device.kind == "N" else row.devices__p_top - row.devices__p_bottom
    if nm(width) % (2 * row.grid) or nm(height) % row.grid:
        raise StickError(stick.path, device.line, f"the junction {width:g} by {height:g} um is off the grid (width in {2 * row.grid} nm, height in {row.grid} nm)")
    if nm(width) > nm(stick.width) - 2 * DIFF_MARGIN or nm(height) > room:
        raise StickError(stick.path, device.line, f"the junction {width:g} by {height:g} um does not fit in "
                         f"{(nm(stick.width) - 2 * DIFF_MARGIN) / 1000:g} by {room / 1000:g} um")
    if not licon_centres(nm(width)) or not licon_centres(nm(height)):
        raise StickError(stick.path, device.line, f"no licon fits in the junction {width:g} by {height:g} um")


def licon_centres(length):
    """Offsets of as many licons as fit along a junction side at the licon pitch, with the end enclosure, centred."""
    count = (length - 2 * DIFF_AROUND_LICON_END - LICON) // LICON_PITCH + 1 if length >= 2 * DIFF_AROUND_LICON_END + LICON else 0
    span = count * LICON + (count - 1) * (LICON_PITCH - LICON)
    start = (length - span) // 2 // 5 * 5
    return [start + LICON // 2 + index * LICON_PITCH for index in range(count)]


def draw_junctions(stick, row, shapes):
    """Diffusion under areaid.diode, a licon array and an li1 plate over it. Plates of one net in both rows
    are joined straight across the gap."""
    plates = {}
    for kind, device in stick.rows.items():
        if not device.junction:
            continue
        net = device.junction[0]
        left, bottom, right, top = junction_box(stick, row, device)
        shapes.add("diff", (left, bottom, right, top), kind)
        shapes.add("areaid_diode", (left, bottom, right, top))
        xs = [left + offset for offset in licon_centres(right - left)]
        ys = [bottom + offset for offset in licon_centres(top - bottom)]
        for x in xs:
            for y in ys:
                shapes.add("licon", (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
        reach = LICON // 2 + LI1_AROUND_LICON_END
        plates.setdefault(net, []).append((xs[0] - reach, ys[0] - reach, xs[-1] + reach, ys[-1] + reach))
    for net, boxes in plates.items():
        if len(boxes) == 2:
            boxes = [(max(boxes[0][0], boxes[1][0]), min(boxes[0][1], boxes[1][1]), min(boxes[0][2], boxes[1][2]), max(boxes[0][3], boxes[1][3]))] + boxes
        for box in boxes:
            shapes.add("li1", box, net)


# Routes and pads

def point_y(stick, row, layer, column, track, contacts, line, spans):
    """y of a point: a track, or for poly the gate's edge (P, N) or a bar just clear of the diffusion (P-, N+),
    and for li1, met1 and mcon the contact nearest the middle of the cell (P, N)."""
    if isinstance(track, int):
        if not 0 <= track < row.tracks__count:
            raise StickError(stick.path, line, f"track {track} is outside the row's {row.tracks__count} tracks")
        return row.track_y(track)
    kind = track[0]
    device = stick.rows[kind]
    if not device.devices:
        raise StickError(stick.path, line, f"the {kind} row has no devices")
    if (kind, column) not in spans:
        raise StickError(stick.path, line, f"column {column} has no diffusion in the {kind} row")
    bottom, top = spans[kind, column]
    if layer == "poly":
        entry = device.columns[column] if column < len(device.columns) else None
        if track in ("P", "N") and (not entry or entry[0] != "gate"):
            raise StickError(stick.path, line, f"column {column} has no gate in the {kind} row")
        edge = bottom if kind == "P" else top
        return edge + {"P": 0, "N": 0, "P-": -BAR_CLEARANCE, "N+": BAR_CLEARANCE}[track]
    if track not in ("P", "N"):
        raise StickError(stick.path, line, f"{track} is a poly bar's place; {layer} takes P or N")
    if (kind, column) not in contacts:
        raise StickError(stick.path, line, f"column {column} has no contact in the {kind} row")
    return contacts[kind, column][0] if kind == "P" else contacts[kind, column][-1]


def draw_routes(stick, row, shapes, contacts, spans):
    width = nm(stick.width)
    for route in stick.routes:
        half = {"poly": row.devices__length // 2, "li1": LI1_WIDTH // 2, "met1": MET1_WIDTH // 2}[route.layer]
        end = MET1_END if route.layer == "met1" else half
        if route.width is not None:
            drawn = nm(route.width)
            if drawn < LEAST_WIDTH[route.layer] or drawn % (2 * row.grid):
                raise StickError(stick.path, route.line, f"{route.layer} width {route.width:g} um is under "
                                 f"{LEAST_WIDTH[route.layer] / 1000:g} um or off the {2 * row.grid} nm grid")
            half = drawn // 2
        points = []
        for column, track in route.points:
            x = column_x(stick, row, column)
            if x + half > width:
                raise StickError(stick.path, route.line, f"column {column} is outside the cell")
            points.append((x, point_y(stick, row, route.layer, column, track, contacts, route.line, spans)))
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                box = (min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)
            else:
                box = (x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)
            shapes.add(route.layer, box, route.net)

    for pad in stick.pads:
        if not 0 <= pad.track < row.tracks__count:
            raise StickError(stick.path, pad.line, f"track {pad.track} is outside the row's {row.tracks__count} tracks")
        x, y = column_x(stick, row, pad.column), row.track_y(pad.track)
        if x + LI1_PAD_LENGTH // 2 > width:
            raise StickError(stick.path, pad.line, f"column {pad.column} is outside the cell")
        licon = (x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2)

        # licon.9 keeps a poly contact off psdm, which starts at the implant split.
        if licon[3] + POLY_LICON_PSDM > row.wells__implant_split:
            raise StickError(stick.path, pad.line, f"a poly contact on track {pad.track} comes within "
                             f"{POLY_LICON_PSDM / 1000:g} um of psdm; pads sit on track {row.gap__track} or below")
        if any(distance(licon, box) < POLY_LICON_DIFF for box in shapes.of("diff", "N") + shapes.of("diff", "P")):
            raise StickError(stick.path, pad.line, f"the poly contact at {pad.column},{pad.track} is closer than "
                             f"{POLY_LICON_DIFF / 1000:g} um to diffusion (licon.14)")
        shapes.add("licon", licon)
        reach_x, reach_y = LICON // 2 + POLY_AROUND_LICON, LICON // 2 + POLY_AROUND_LICON_END
        left, right = x - reach_x, x + reach_x

        # A pad beside a gate of its own net grows onto it, which leaves no notch between them.
        for side in (-1, 1):
            beside = column_x(stick, row, pad.column + side)
            for net in shapes.nets("poly"):
                for box in shapes.of("poly", net):
                    upright = box[2] - box[0] == row.devices__length
                    if upright and (box[0] + box[2]) // 2 == beside and box[1] < y + reach_y and box[3] > y - reach_y:
                        if net != pad.net:
                            raise StickError(stick.path, pad.line, f"the pad of {pad.net} sits beside {net} poly in column {pad.column + side}")
                        left, right = min(left, beside), max(right, beside)
        shapes.add("poly", (left, y - reach_y, right, y + reach_y), pad.net)
        if pad.tall:
            shapes.add("li1", (x - LI1_WIDTH // 2, y - LI1_PAD_LENGTH // 2, x + LI1_WIDTH // 2, y + LI1_PAD_LENGTH // 2), pad.net)
        else:
            shapes.add("li1", (x - LI1_PAD_LENGTH // 2, y - LI1_WIDTH // 2, x + LI1_PAD_LENGTH // 2, y + LI1_WIDTH // 2), pad.net)
    draw_npc(stick, row, shapes)


def draw_npc(stick, row, shapes):
    """A band of npc across the cell on the gap track, and under each pad off it a strip that reaches the
    band, so that no two pieces of npc stand closer than npc.2 allows."""
    if not stick.pads:
        return
    width = nm(stick.width)
    y = row.track_y(row.gap__track)
    band = (0, y - row.gap__npc_half_height, width, y + row.gap__npc_half_height)
    strips = []
    for pad in stick.pads:
        if pad.track == row.gap__track:
            continue
        x, low = column_x(stick, row, pad.column), row.track_y(pad.track) - LICON // 2 - NPC_AROUND_LICON
        strips.append([x - LICON // 2 - NPC_AROUND_LICON, min(low, band[1]), x + LICON // 2 + NPC_AROUND_LICON, band[1]])
    strips.sort()
    joined = []
    for strip in strips:
        if joined and strip[0] - joined[-1][2] < NPC_SPACE:
            joined[-1] = [joined[-1][0], min(joined[-1][1], strip[1]), max(joined[-1][2], strip[2]), band[1]]
        else:
            joined.append(strip)
    shapes.add("npc", band)
    for strip in joined:
        shapes.add("npc", tuple(strip))


def distance(first, second):
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return (dx * dx + dy * dy) ** 0.5


def mcon_array(li1, met1, along_x):
    """Centres of as many mcons as fit inside a box of li1 and a box of met1, with met1's end enclosure
    along x or along y."""
    ends = (MET1_AROUND_MCON_END, MET1_AROUND_MCON) if along_x else (MET1_AROUND_MCON, MET1_AROUND_MCON_END)
    left, right = max(li1[0], met1[0] + ends[0]), min(li1[2], met1[2] - ends[0])
    bottom, top = max(li1[1], met1[1] + ends[1]), min(li1[3], met1[3] - ends[1])
    centres = []
    for low, high in ((left, right), (bottom, top)):
        count = (high - low - MCON) // MCON_PITCH + 1 if high - low >= MCON else 0
        start = (low + high - (count - 1) * MCON_PITCH) // 2 // 5 * 5
        centres.append([start + index * MCON_PITCH for index in range(count)])
    return [(x, y) for x in centres[0] for y in centres[1]]


def in_line(first, second):
    """Two boxes with the same extent across that overlap or touch along."""
    upright = first[0] == second[0] and first[2] == second[2] and first[1] <= second[3] and second[1] <= first[3]
    level = first[1] == second[1] and first[3] == second[3] and first[0] <= second[2] and second[0] <= first[2]
    return upright or level


def joined(boxes):
    """Boxes of one net, with any two in line joined into one."""
    found = list(boxes)
    while pair := next(((a, b) for a in range(len(found)) for b in range(a + 1, len(found)) if in_line(found[a], found[b])), None):
        first, second = found[pair[0]], found.pop(pair[1])
        found[pair[0]] = (min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3]))
    return found


def holding(boxes, x, y):
    return [box for box in joined(boxes) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]


def draw_vias(stick, row, shapes, contacts, spans):
    """mcons between li1 and met1 of one net: at each point, as many as fit in the li1 and met1 that hold it."""
    for via in stick.vias:
        x = column_x(stick, row, via.column)
        y = point_y(stick, row, "mcon", via.column, via.track, contacts, via.line, spans)
        li1, met1 = holding(shapes.of("li1", via.net), x, y), holding(shapes.of("met1", via.net), x, y)
        if not li1:
            raise StickError(stick.path, via.line, f"the mcon of {via.net} at {via.column},{via.track} has no li1 of its net around it")
        if not met1:
            raise StickError(stick.path, via.line, f"the mcon of {via.net} at {via.column},{via.track} has no met1 of its net around it")
        best = []
        for low in li1:
            for high in met1:
                for along_x in (True, False):
                    found = mcon_array(low, high, along_x)
                    if len(found) > len(best):
                        best = found
        if not best:
            raise StickError(stick.path, via.line, f"no mcon of {via.net} fits at {via.column},{via.track}")
        for cx, cy in best:
            shapes.add("mcon", (cx - MCON // 2, cy - MCON // 2, cx + MCON // 2, cy + MCON // 2))


def check_shorts(stick, shapes):
    for layer in ("poly", "li1", "met1"):
        nets = shapes.nets(layer)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                if any(overlaps(one, other) for one in shapes.of(layer, first) for other in shapes.of(layer, second)):
                    raise StickError(stick.path, 0, f"{layer} of {first} runs into {layer} of {second}")


# Row furniture

def draw_row(stick, row, shapes):
    width, height = nm(stick.width), row.height
    shapes.add("areaid_standardc", (0, 0, width, height))
    shapes.add("boundary", (0, 0, width, height))
    half = row.rails__met1_width // 2
    for net, y in (("VGND", 0), ("VPWR", height)):
        shapes.add("met1", (0, y - half, width, y + half), net)
        shapes.add("li1", (0, y - row.rails__li1_half_height, width, y + row.rails__li1_half_height), net)
        for x in range(row.rails__mcon_offset, width, row.rails__mcon_pitch):
            for offset in row.values["rails"]["mcon_rows"]:
                centre = y + nm(offset)
                shapes.add("mcon", (x - MCON // 2, centre - MCON // 2, x + MCON // 2, centre + MCON // 2))
    overhang = row.wells__nwell_overhang
    shapes.add("nwell", (-overhang, row.wells__nwell_bottom, width + overhang, row.wells__nwell_top))
    split = row.wells__implant_split
    bands = [("nsdm", 0, split), ("psdm", split, height)]
    for kind, implant, low, high in tap_islands(row):
        if stick.rows[kind].tap:
            bands = [piece for name, bottom, top in bands
                     for piece in ([(name, bottom, top)] if name == implant or top <= low or bottom >= high
                                   else [(name, bottom, low), (name, high, top)])]
    for name, bottom, top in bands:
        if top > bottom:
            shapes.add(name, (0, bottom, width, top))

    # Magic grows pwell only around diffusion and taps, so a cell with neither marks it with a pin square.
    if not shapes.of("diff", "N") and not shapes.of("tap"):
        x, y = width // 2, (row.devices__n_bottom + row.devices__n_top) // 2
        y -= y % row.grid
        half = row.rails__pwell_pin // 2
        shapes.add("pwell_pin", (x - half, y - half, x + half, y + half))


def labels(stick, row, shapes, cell, contacts, spans):
    width = nm(stick.width)
    placed = {}
    for item in stick.labels:
        x = column_x(stick, row, item.column)
        placed.setdefault(item.net, []).append((x, point_y(stick, row, "li1", item.column, item.track, contacts, item.line, spans), item))
    for net in stick.pins:
        boxes = shapes.of("li1", net)
        if not boxes:
            raise StickError(stick.path, 0, f"the pin {net} has no li1")
        pieces = merged(boxes, row, "li1_pin")
        for x, y, item in placed.get(net, []):
            if not any(polygon.contain((x / 1000, y / 1000)) for polygon in pieces):
                raise StickError(stick.path, item.line, f"the label of {net} at {item.column},{item.track} is on no li1 of {net}")
        for polygon in pieces:
            cell.add(polygon)
            chosen = [(x, y) for x, y, _ in placed.get(net, []) if polygon.contain((x / 1000, y / 1000))]
            if chosen:
                where = chosen[0]
            else:
                inside = max(polygon_boxes(polygon, boxes), key=lambda box: ((box[2] - box[0]) * (box[3] - box[1]), -box[0], -box[1]))
                where = (on_grid((inside[0] + inside[2]) // 2, row), on_grid((inside[1] + inside[3]) // 2, row))
            cell.add(gdstk.Label(net, (where[0] / 1000, where[1] / 1000), **texttype(row, "li1_label")))
    for net, y in (("VGND", 0), ("VPWR", row.height)):
        for polygon in merged(shapes.of("met1", net), row, "met1_pin"):
            cell.add(polygon)
        cell.add(gdstk.Label(net, (width / 2000, y / 1000), **texttype(row, "met1_label")))
    # Magic draws pwell only around n diffusion, so the body of the n devices is labelled there, and a cell
    # with none on its pwell pin. A tap's wells are its rails' own, and carry the rails' names.
    if shapes.of("tap"):
        well, body = "VPWR", "VGND"
        left, bottom, right, top = min(shapes.of("tap"), key=lambda box: box[1])
    else:
        well, body = "VPB", "VNB"
        left, bottom, right, top = (shapes.of("diff", "N") or shapes.of("pwell_pin"))[0]
    cell.add(gdstk.Label(well, (width / 2000, row.height / 1000), **texttype(row, "nwell_label")))
    cell.add(gdstk.Label(body, (on_grid((left + right) // 2, row) / 1000, on_grid((bottom + top) // 2, row) / 1000), **texttype(row, "pwell_label")))


def on_grid(value, row):
    return value - value % row.grid


def polygon_boxes(polygon, boxes):
    """The boxes that lie inside one merged polygon."""
    found = [box for box in boxes if polygon.contain(((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000))]
    return found or boxes


def texttype(row, name):
    number, datatype = row.values["layers"][name]
    return {"layer": number, "texttype": datatype}


# Whole cell

ORDER = ["nwell", "pwell_pin", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "li1", "mcon", "met1", "areaid_standardc",
         "areaid_diode", "boundary"]


def build(stick, row):
    """The cell for one stick, as a gdstk.Cell. Raises StickError on any fault."""
    check_devices(stick, row)
    shapes = Shapes()
    contacts, spans = draw_devices(stick, row, shapes)
    draw_junctions(stick, row, shapes)
    draw_taps(stick, row, shapes)
    draw_routes(stick, row, shapes, contacts, spans)
    draw_row(stick, row, shapes)
    draw_vias(stick, row, shapes, contacts, spans)
    check_shorts(stick, shapes)

    cell = gdstk.Cell(stick.name)
    for layer in ORDER:
        boxes = [box for net in sorted(shapes.boxes.get(layer, {}), key=lambda net: net or "") for box in shapes.of(layer, net)]
        for polygon in merged(boxes, row, layer):
            cell.add(polygon)
    labels(stick, row, shapes, cell, contacts, spans)
    return cell


def write(cells, path):
    library = gdstk.Library("fo16", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=STAMP)
