"""Reader for the text stick diagrams in fo16/sticks."""

import dataclasses
import re
from pathlib import Path

RAILS = ("VPWR", "VGND")
DIRECTIVES = ("cell", "width", "pins", "nets", "P", "N", "poly", "pad", "li1", "met1", "mcon", "label")
TRACK_WORDS = ("P", "N", "P-", "N+")


class StickError(Exception):
    """A fault in a stick file, with the file and line that hold it."""

    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {message}")


@dataclasses.dataclass
class DeviceRow:
    kind: str  # "P" or "N"
    widths: list  # finger width in um of each diffusion run, or one for all; empty for a tap row
    columns: list  # per column: ("contact", net), ("bare", None), ("gate", net), ("break", None) or None
    tap: bool
    line: int
    junction: tuple = None  # (net, width, height) in um of a diode's junction

    @property
    def devices(self):
        return not self.tap and self.junction is None and bool(self.columns)


@dataclasses.dataclass
class Route:
    layer: str  # "poly", "li1" or "met1"
    net: str
    points: list  # (column, track), where a track may be "P" or "N"
    line: int
    width: float = None  # um; None for the layer's usual width


@dataclasses.dataclass
class Pad:
    net: str
    column: int
    track: int
    line: int
    tall: bool = False  # li1 drawn up the column rather than along the track


@dataclasses.dataclass
class Stick:
    path: Path
    name: str
    width: float
    width_line: int
    pins: list
    nets: list
    rows: dict
    routes: list
    pads: list
    vias: list
    labels: list = dataclasses.field(default_factory=list)

    @property
    def breaks(self):
        """Gate columns that hold a tight diffusion break in both rows."""
        return sorted(column for column, entry in enumerate(self.rows["P"].columns) if entry == ("break", None))

    def known(self, net):
        return net in RAILS or net in self.pins or net in self.nets


def _number(path, line, word, what):
    try:
        value = float(word)
    except ValueError:
        raise StickError(path, line, f"{what} '{word}' is not a number") from None
    if value <= 0:
        raise StickError(path, line, f"{what} {word} must be positive")
    return value


def _point(path, line, word):
    match = re.fullmatch(r"(\d+),(\d+|P-|N\+|P|N)", word)
    if not match:
        raise StickError(path, line, f"'{word}' is not a point COLUMN,TRACK (TRACK may be P, N, P- or N+)")
    track = match[2] if match[2] in TRACK_WORDS else int(match[2])
    return int(match[1]), track


def _device_row(path, line, kind, words):
    if words == ["tap"]:
        return DeviceRow(kind, [], [], True, line)
    if words == ["empty"]:
        return DeviceRow(kind, [], [], False, line)
    if words and words[0] == "diode":
        if len(words) != 4 or not re.fullmatch(r"\w+", words[1]):
            raise StickError(path, line, f"a junction is '{kind} diode NET WIDTH HEIGHT'")
        width, height = (_number(path, line, word, "junction size") for word in words[2:])
        return DeviceRow(kind, [], [], False, line, (words[1], width, height))
    if len(words) < 2:
        raise StickError(path, line, f"the {kind} row needs a finger width and its columns")
    widths = [_number(path, line, word, "finger width") for word in words[0].split(",")]
    columns = []
    for index, word in enumerate(words[1:]):
        gate = re.fullmatch(r"\[(\w+)\]", word)
        if word == "-":
            columns.append(None)
        elif word == "|":
            if index % 2 == 0:
                raise StickError(path, line, f"column {index} is a contact column, and a break '|' takes a gate column")
            columns.append(("break", None))
        elif word == "~" and index % 2 == 0:
            columns.append(("bare", None))
        elif index % 2 == 0:
            if gate:
                raise StickError(path, line, f"column {index} is a contact column, and holds the gate {word}")
            if not re.fullmatch(r"\w+", word):
                raise StickError(path, line, f"column {index}: '{word}' is not a net name")
            columns.append(("contact", word))
        else:
            if not gate:
                raise StickError(path, line, f"column {index} is a gate column, and holds '{word}' (write gates as [NET])")
            columns.append(("gate", gate[1]))
    return DeviceRow(kind, widths, columns, False, line)


def read(path):
    """Parse one stick file. Every fault raises StickError naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StickError(path, 0, f"cannot read the stick file ({error.__class__.__name__}: {error})") from None

    name = width = None
    width_line = last = 0
    pins, nets, rows, routes, pads, vias, labels = [], [], {}, [], [], [], []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        last = number
        head, rest = words[0], words[1:]
        if head not in DIRECTIVES:
            raise StickError(path, number, f"unknown directive '{head}'")
        if head != "cell" and name is None:
            raise StickError(path, number, "the first directive must be 'cell NAME'")

        if head == "cell":
            if name is not None or len(rest) != 1:
                raise StickError(path, number, "'cell NAME' must come once, first")
            name = rest[0]
            if name != path.stem:
                raise StickError(path, number, f"cell {name} is in a file named {path.name}")
        elif head == "width":
            if len(rest) != 1:
                raise StickError(path, number, "'width' takes one value in um")
            width = _number(path, number, rest[0], "width")
            width_line = number
        elif head in ("pins", "nets"):
            for net in rest:
                if not re.fullmatch(r"[A-Za-z]\w*", net) or net in RAILS or net in pins + nets:
                    raise StickError(path, number, f"'{net}' can't be declared here")
            (pins if head == "pins" else nets).extend(rest)
        elif head in ("P", "N"):
            if head in rows:
                raise StickError(path, number, f"a second {head} row")
            rows[head] = _device_row(path, number, head, rest)
        elif head in ("poly", "li1", "met1"):
            drawn = None
            if rest and re.fullmatch(r"[0-9.]+", rest[0]):
                drawn = _number(path, number, rest[0], f"{head} width")
                rest = rest[1:]
            if len(rest) < 3:
                raise StickError(path, number, f"'{head} [WIDTH] NET POINT POINT ...' needs a net and two points or more")
            points = [_point(path, number, word) for word in rest[1:]]
            for (c1, t1), (c2, t2) in zip(points, points[1:]):
                if c1 != c2 and t1 != t2:
                    raise StickError(path, number, f"{head} segment {c1},{t1} to {c2},{t2} is neither across nor up")
            routes.append(Route(head, rest[0], points, number, drawn))
        elif head in ("pad", "mcon", "label"):
            tall = head == "pad" and rest[2:] == ["tall"]
            if len(rest) != 2 + tall:
                raise StickError(path, number, f"'{head} NET COLUMN,TRACK'" + (" [tall]" if head == "pad" else ""))
            column, track = _point(path, number, rest[1])
            if head in ("pad", "label") and not isinstance(track, int):
                raise StickError(path, number, f"a {head} sits on a numbered track")
            {"pad": pads, "mcon": vias, "label": labels}[head].append(Pad(rest[0], column, track, number, tall))

    if name is None:
        raise StickError(path, 0, "no 'cell NAME' line")
    if width is None:
        raise StickError(path, last, "no 'width' line before the end of the file")
    for kind in ("P", "N"):
        if kind not in rows:
            raise StickError(path, last, f"no {kind} device row before the end of the file")
    stick = Stick(path, name, width, width_line, pins, nets, rows, routes, pads, vias, labels)

    # A tight break spans both rows, since it moves every column after it.
    if all(row.devices for row in rows.values()):
        for column in range(max(len(rows["P"].columns), len(rows["N"].columns))):
            ends = [row.columns[column] == ("break", None) if column < len(row.columns) else False for row in rows.values()]
            if any(ends) and not all(ends):
                raise StickError(path, rows["N"].line, f"a break '|' in column {column} must stand in both rows")

    for row in rows.values():
        for column, entry in enumerate(row.columns):
            if entry and entry[1] is not None and not stick.known(entry[1]):
                raise StickError(path, row.line, f"unknown net '{entry[1]}' in column {column}")
        if row.junction and row.junction[0] not in pins:
            raise StickError(path, row.line, f"the junction's net {row.junction[0]} is no pin")
    for item in [*routes, *pads, *vias, *labels]:
        if not stick.known(item.net):
            raise StickError(path, item.line, f"unknown net '{item.net}'")
    for item in labels:
        if item.net not in pins:
            raise StickError(path, item.line, f"a label places a pin, and {item.net} is no pin")
    return stick
