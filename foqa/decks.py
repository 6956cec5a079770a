"""The kit's two DRC decks, Magic's full rules and KLayout's sky130A_mr.drc, each run on one GDS."""

import dataclasses
import os
import re
import shlex
import shutil
import signal
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from .kit import InputError, listed
from .library import read_gds


@dataclasses.dataclass(frozen=True)
class Marker:
    deck: str  # magic or klayout
    rule: str  # as the deck names it: diff/tap.3 in Magic, difftap.3 in KLayout
    box: db.Box  # nm, in the top cell's coordinates
    text: str  # the deck's own description


class DeckError(InputError):
    """A deck run that could not judge its GDS: the run stops with exit 2."""


MAGIC_SCRIPT = """\
crashbackups stop
drc euclidean on
drc style drc(full)
puts "foqa: style [drc list style]"
gds read {gds}
foreach cell [cellname list allcells] {{puts "foqa: cell $cell"}}
load {top}
select top cell
drc check
drc catchup
puts "foqa: scale [cif scale out]"
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{puts "foqa: marker $box $why"}}
}}
puts "foqa: magic done"
quit -noprompt
"""

# Markers are flattened into the top cell before the deck reports them, because in deep mode the report
# keeps one example placement of each cell, and a marker inside a cell placed twice would be found once.
KLAYOUT_WRAPPER = """\
module DRC
  class DRCLayer
    alias_method :foqa_output, :output
    def output(*args)
      flatten.foqa_output(*args)
    end
  end
end

engine = DRC::DRCEngine.new
begin
  engine._start("foqa klayout")
  engine.instance_eval(File.read($deck), $deck)
ensure
  engine._finish
end
puts "foqa: klayout done"
"""

MAGIC_UNNAMED = "(UNNAMED)"  # the empty cell that Magic opens with


def kit_root(kit):
    if kit is not None:
        return Path(kit)
    if not os.environ.get("PDK_ROOT"):
        raise DeckError("no kit for the decks: give the kit or set PDK_ROOT")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def tool(name):
    found = shutil.which(name)
    if not found:
        raise DeckError(f"no {name} on PATH, so its deck can't run")
    return found


def kit_file(path, what):
    if not path.is_file():
        raise DeckError(f"the kit has no {what}: {path} is missing")
    return path


def gds_cells(gds, top):
    """The names of the cells of the GDS, which must be whole and hold the top cell."""
    try:
        layout = read_gds(Path(gds))
    except OSError as error:
        raise DeckError(f"cannot read the GDS {gds} ({error.__class__.__name__})") from None
    except InputError as error:
        raise DeckError(str(error)) from None
    names = {cell.name for cell in layout.each_cell()}
    if top not in names:
        raise DeckError(f"{gds} holds no cell {top}")
    return names


def quoted(word):
    """A Tcl word in braces, which keep spaces and brackets as they are."""
    if "{" in word or "}" in word or "\n" in word:
        raise DeckError(f"cannot pass {word!r} to Magic")
    return "{" + word + "}"


def run(deck, command, folder, timeout, environment=None):
    """Runs one deck in its folder, with its command line and log there, and returns the log's lines. The
    log must end with the deck's closing line."""
    (folder / f"{deck}.command").write_text(shlex.join(command) + "\n")
    log = folder / f"{deck}.log"
    with log.open("w") as out:
        try:
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                       env=environment, start_new_session=True)
        except OSError as error:
            raise DeckError(f"cannot start {deck} ({error.__class__.__name__}: {error})") from None
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # The tools start from shell scripts, so the whole group is stopped, not only the first process
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise DeckError(f"{deck} ran past its time-out of {timeout} s and was stopped; its log is {log}") from None
    lines = log.read_text(errors="replace").splitlines()
    if code != 0:
        raise DeckError(f"{deck} exited with code {code}; its log is {log}")
    closing = f"foqa: {deck} done"
    if not lines or lines[-1].strip() != closing:
        raise DeckError(f"{log} does not end with '{closing}', so {deck} stopped before the end of its deck")
    return lines


def rule_of(text):
    """The rule named in the last parentheses of a Magic error text, such as diff/tap.3."""
    found = re.search(r"\(([^()]+)\)\s*$", text)
    return found[1].strip() if found else text


def sorted_markers(markers):
    return sorted(set(markers), key=lambda marker: (marker.rule, marker.box.bottom, marker.box.left, marker.box.top,
                                                    marker.box.right, marker.text))


# Magic

def read_magic_log(lines, cells, log):
    style, scale, read, markers = None, None, set(), []
    for line in lines:
        if not line.startswith("foqa: "):
            continue
        kind, _, rest = line[len("foqa: "):].partition(" ")
        if kind == "style":
            style = rest.strip()
        elif kind == "cell":
            read.add(rest.strip())
        elif kind == "scale":
            scale = float(rest)
        elif kind == "marker" and (found := re.fullmatch(r"(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.+)", rest.strip())):
            markers.append((*(int(value) for value in found.groups()[:4]), found[5].strip()))
        elif line.strip() != "foqa: magic done":
            raise DeckError(f"{log}: cannot read the line {line!r}")
    if style != "drc(full)":
        raise DeckError(f"{log}: Magic checked with the DRC style {style}, not drc(full)")
    read.discard(MAGIC_UNNAMED)
    if read != cells:
        missing, extra = sorted(cells - read), sorted(read - cells)
        raise DeckError(f"{log}: Magic read {len(read)} cells, the GDS holds {len(cells)}"
                        + (f"; not read: {listed(missing)}" if missing else "")
                        + (f"; not in the GDS: {listed(extra)}" if extra else ""),
                        [f"not read: {' '.join(missing)}", f"not in the GDS: {' '.join(extra)}"])
    if scale is None or scale <= 0:
        raise DeckError(f"{log}: Magic gave no scale for its internal units")
    # Magic's scale is a float a few ulp off 5 nm, which is snapped to a picometre before it multiplies
    # coordinates of up to a few millimetres
    step = round(scale * 1e6) / 1e3
    return [Marker("magic", rule_of(text), db.Box(round(left * step), round(bottom * step), round(right * step), round(top * step)), text)
            for left, bottom, right, top, text in markers]


def magic(gds, top, folder, timeout, kit=None):
    """Markers of Magic's drc(full) style on the GDS's cell `top`. `kit` is the kit's root folder
    (default $PDK_ROOT/sky130A)."""
    root = kit_root(kit)
    rcfile = kit_file(root / "libs.tech" / "magic" / f"{root.name}.magicrc", "Magic startup file")
    command = tool("magic")
    folder = Path(folder).resolve()
    cells = gds_cells(gds, top)
    script = folder / "magic.tcl"
    folder.mkdir(parents=True, exist_ok=True)
    script.write_text(MAGIC_SCRIPT.format(gds=quoted(str(Path(gds).resolve())), top=quoted(top)))

    # The kit's startup file loads its technology from under PDK_ROOT
    environment = dict(os.environ, PDK_ROOT=str(root.parent))
    lines = run("magic", [command, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], folder, timeout, environment)
    return sorted_markers(read_magic_log(lines, cells, folder / "magic.log"))


# KLayout

def read_report(path, top):
    """Markers of a KLayout report database, each item's shapes boxed together in nm."""
    if not path.is_file():
        raise DeckError(f"KLayout wrote no report {path}")
    report = rdb.ReportDatabase("")
    try:
        report.load(str(path))
    except RuntimeError as error:
        raise DeckError(f"cannot read the report {path}: {error}") from None
    markers = []
    for item in report.each_item():
        cell = report.cell_by_id(item.cell_id())
        category = report.category_by_id(item.category_id())
        if cell is None or category is None or cell.qname() != top:
            where = cell.qname() if cell is not None else "no cell"
            raise DeckError(f"{path}: an item in {where}, not flat in the top cell {top}")
        box = db.DBox()
        for value in item.each_value():
            box += shape_box(value)
        if box.empty():
            raise DeckError(f"{path}: an item of {category.name()} has no shape")
        markers.append(Marker("klayout", category.name(), box.to_itype(0.001), category.description))
    return markers


def shape_box(value):
    if value.is_box():
        return value.box()
    for kind in ("polygon", "edge", "edge_pair", "path", "text"):
        if getattr(value, f"is_{kind}")():
            return getattr(value, kind)().bbox()
    return db.DBox()


def klayout(gds, top, folder, timeout, kit=None):
    """Markers of the kit's KLayout deck, front end, back end and grid rules, on the GDS's cell `top`, on
    one thread. `kit` is the kit's root folder (default $PDK_ROOT/sky130A)."""
    root = kit_root(kit)
    deck = kit_file(root / "libs.tech" / "klayout" / "drc" / f"{root.name}_mr.drc", "KLayout DRC deck")
    command = tool("klayout")
    folder = Path(folder).resolve()
    gds_cells(gds, top)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "klayout.rb"
    wrapper.write_text(KLAYOUT_WRAPPER)
    report = folder / "klayout.lyrdb"
    report.unlink(missing_ok=True)
    options = {"deck": deck, "input": Path(gds).resolve(), "top_cell": top, "report": report, "thr": 1,
               "feol": "true", "beol": "true", "offgrid": "true"}
    arguments = [word for name, value in options.items() for word in ("-rd", f"{name}={value}")]
    run("klayout", [command, "-b", "-r", str(wrapper), *arguments], folder, timeout)
    return sorted_markers(read_report(report, top))
