import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from foqa import cli, decks
from foqa import kit as kits
from foqa import library as libraries
from foqa.checks import abut
from foqa_support import BUILD, copy_library, edit_macro, foqa

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
PATCH = ROOT / "tests" / "faults" / "abut_vgnd_edge.patch"
BOUNDARY, MET2 = (235, 4), (69, 20)
HEIGHT = 5440
CELLS = ["fo16_buf_8", "fo16_ebufn_8", "fo16_inv_4", "fo16_schmitt_2", "fo16_tap_1", "fo16_tie_1"]


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


def fo16_array(folder):
    kit = kits.load(KIT)
    return abut.Array(libraries.load(folder, kit), "fo16_tap_1", 1270, kit.metals)


# Fake decks, which mark the batch GDS where a test asks

def placements(gds, top):
    """(cell, transformation, its outline placed) of each instance of a batch GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*BOUNDARY)
    return [(instance.cell.name, instance.trans, instance.cell.bbox_per_layer(index).transformed(instance.trans))
            for instance in layout.cell(top).each_inst()]


def fake_decks(monkeypatch, mark, calls=None):
    """Both decks replaced: mark(deck, top, placements) gives (rule, text, box) of each marker."""
    def deck(name):
        def run(gds, top, folder, timeout, kit=None):
            if calls is not None:
                calls.append((name, top))
            return [decks.Marker(name, rule, box, text) for rule, text, box in mark(name, top, placements(gds, top))]
        return run
    monkeypatch.setattr(decks, "magic", deck("magic"))
    monkeypatch.setattr(decks, "klayout", deck("klayout"))


def orientation(trans):
    return str(trans).split()[0]


def in_cells(cell, box, batch=None, rows=("r0", "m90", "m0", "r180")):
    """A Magic marker at the same place in a cell's own coordinates, wherever and however the cell is placed
    (r0 and m90 in unflipped rows, m0 and r180 in flipped ones), in one batch or in all."""
    def mark(deck, top, placed):
        if deck != "magic" or batch not in (None, top):
            return []
        return [("test.1", "planted (test.1)", trans * box) for name, trans, _ in placed if name == cell and orientation(trans) in rows]
    return mark


def findings(path):
    return json.loads(path.read_text())["checks"][0]["findings"]


# Junctions

@pytest.mark.parametrize("count", [6, 10])
def test_junction_count(count):
    names = [f"cell{index}" for index in range(count)]
    found = abut.every_junction(names, set(names))
    assert len(found) == count * (2 * count + 1) == len(set(found))
    sides = [(name, flip) for name in names for flip in abut.FLIPS]
    assert {abut.canonical((*left, *right)) for left in sides for right in sides} == set(found)
    assert abut.canonical(("cell1", "R0", "cell0", "MY")) == ("cell0", "R0", "cell1", "MY")
    assert abut.mirrored(("cell0", "R0", "cell0", "MY")) == ("cell0", "R0", "cell0", "MY")


def test_junctions_of_the_cells_judged():
    found = abut.every_junction(CELLS, {"fo16_inv_4"})
    assert len(found) == 78 - 55 and all("fo16_inv_4" in junction for junction in found)


def test_sample_is_fixed_by_its_seed():
    junctions = abut.every_junction(CELLS, set(CELLS))
    first = abut.sample(junctions, 3, 10)
    assert first == abut.sample(junctions, 3, 10) != abut.sample(junctions, 4, 10)
    assert first == sorted(first, key=abut.order) and set(first) <= set(junctions)
    assert abut.sample(junctions, 3, 78) == abut.sample(junctions, 3, 79) == sorted(junctions, key=abut.order)
    with pytest.raises(abut.InputError, match="--count 0 is under 1"):
        abut.sample(junctions, 3, 0)


# The arrays

def test_rows_of_pairs_between_taps(library):
    array = fo16_array(library)
    junctions = abut.every_junction(CELLS, set(CELLS))
    rows = array.junction_batch("foqa_abut_0001", junctions).rows
    contents = [[(placed.cell, placed.flip) for placed in row.placed] for row in rows]
    assert contents[0] == contents[1] and contents[-1] == contents[-2]
    assert [row.flipped for row in rows] == [index % 2 == 0 for index in range(len(rows))]
    assert [row.y for row in rows] == [index * HEIGHT for index in range(len(rows))]
    tested = []
    for content in contents[1:-1]:
        assert len(content) % 3 == 1 and set(content[::3]) == {("fo16_tap_1", "R0")}
        tested += [(*content[index + 1], *content[index + 2]) for index in range(0, len(content) - 1, 3)]
    assert tested == junctions


def test_cells_over_their_own_mirror(library):
    rows = fo16_array(library).cells_batch(["fo16_inv_4", "fo16_tie_1"]).rows
    assert len(rows) == 3 and rows[0].placed == rows[1].placed == rows[2].placed
    assert [row.flipped for row in rows] == [True, False, True]
    assert [(placed.cell, placed.flip) for placed in rows[1].placed] == [
        ("fo16_tap_1", "R0"), ("fo16_inv_4", "R0"), ("fo16_tap_1", "R0"), ("fo16_inv_4", "MY"), ("fo16_tap_1", "R0"),
        ("fo16_tie_1", "R0"), ("fo16_tap_1", "R0"), ("fo16_tie_1", "MY"), ("fo16_tap_1", "R0")]


def test_tap_rails_from_its_pins(library):
    assert fo16_array(library).rails == ("VGND", "VPWR")


# Where a marker lies: the nearest seam or rail within the reach, else the cell

def boundary(row, placed):
    return db.Box(placed.x, row.y, placed.x + placed.width, row.y + HEIGHT)


def two_rows():
    cells = (abut.Placed("a", "R0", 0, 1000), abut.Placed("b", "MY", 1000, 3000))
    return abut.Index([abut.Row(0, True, 0, cells), abut.Row(HEIGHT, False, 0, cells)], HEIGHT, 1270, boundary)


@pytest.mark.parametrize("x, y, kind", [
    (1200, HEIGHT + 100, "rail"),  # 0.095 um from the rail, 0.195 um from the seam
    (1100, HEIGHT + 200, "seam"),  # the other way round
    (1000 + 1275, HEIGHT + 1285, "seam"),  # 1.27 um from the seam, the reach, and 1.28 um from the rail
    (1000 + 1280, HEIGHT + 1285, "cell"),  # 1.275 um from the seam
])
def test_nearest_place(x, y, kind):
    place = two_rows().locate(db.Box(x - 5, y - 5, x + 5, y + 5))
    assert place.kind == kind
    if kind == "rail":
        assert (place.row.y, place.placed.cell, place.other.cell) == (HEIGHT, "b", "b")
    if kind == "seam":
        assert (place.placed.cell, place.other.cell, place.row.y) == ("a", "b", HEIGHT)


def three_cells():
    cells = (abut.Placed("a", "R0", 0, 1000), abut.Placed("b", "MY", 1000, 1000), abut.Placed("c", "R0", 2000, 3000))
    return abut.Index([abut.Row(0, False, 0, cells)], HEIGHT, 1270, boundary)


@pytest.mark.parametrize("x, pair", [
    (1900, ("b", "c")),  # inside b, 0.1 um from its right side and 0.9 um from its left
    (1100, ("a", "b")),  # the other way round
    (2100, ("b", "c")),  # inside c, 0.1 um from b
])
def test_seam_nearer_each_side(x, pair):
    place = three_cells().locate(db.Box(x - 5, 2000, x + 5, 2010))
    assert (place.kind, place.placed.cell, place.other.cell) == ("seam", *pair)


def test_pair_named_only_when_it_draws_every_shape_of_the_marker():
    """At the seam of b and c, a marker that a and c draw, as a cell whose metal reaches past its outline would, is no
    fault of the pair b and c: it is named by a and c together."""
    index = three_cells()
    row = index.rows[0]
    a, b, c = row.placed
    place = index.locate(db.Box(1950, 2000, 2050, 2010), [(row, a), (row, c)])
    assert place.kind == "cell" and [each.cell for _, each in place.drawn] == ["a", "c"]
    place = index.locate(db.Box(1950, 2000, 2050, 2010), [(row, b), (row, c)])
    assert (place.kind, place.placed.cell, place.other.cell) == ("seam", "b", "c")
    place = index.locate(db.Box(1950, 2000, 2050, 2010), [(row, c)])
    assert (place.kind, place.placed.cell, place.other.cell) == ("seam", "b", "c")


def test_rail_taken_by_the_cells_that_draw_the_marker():
    """A marker 3 nm over the rail, drawn by the two cells either side of a seam in the lower row: the seam, not the rail."""
    index = two_rows()
    lower = index.rows[0]
    a, b = lower.placed
    place = index.locate(db.Box(900, HEIGHT - 600, 1100, HEIGHT + 3), [(lower, a), (lower, b)])
    assert (place.kind, place.placed.cell, place.other.cell) == ("seam", "a", "b")


def test_marker_in_a_third_cell_is_not_the_pairs():
    """1.0 um into c, within the reach of the seam of b and c, but across 0.3 um of a second seam: only a seam whose two
    cells hold it is named, so a marker that spans b, c and beyond the row's end takes the cell it lies in."""
    place = three_cells().locate(db.Box(2700, 2000, 5200, 2010))
    assert place.kind == "cell" and place.placed.cell == "c"


@pytest.mark.parametrize("left, right, cell", [(1100, 1300, "b"), (600, 900, "a")])
def test_rail_names_the_cells_that_hold_the_marker(left, right, cell):
    place = two_rows().locate(db.Box(left, HEIGHT - 50, right, HEIGHT + 50))
    assert (place.kind, place.placed.cell, place.other.cell) == ("rail", cell, cell)


@pytest.mark.parametrize("left, right", [(900, 1300), (600, 1100)])
def test_rail_marker_over_four_cells_is_no_pairs(left, right):
    """Across a seam at a rail, a marker lies in four cells, so no pair at the seam or the rail holds it."""
    place = two_rows().locate(db.Box(left, HEIGHT - 50, right, HEIGHT + 50))
    assert place.kind == "cell"


# Markers back to their junctions, with fake decks

def test_seam_markers_stable_between_batches(capsys, library, tmp_path, monkeypatch):
    """Planted at the seam of fo16_inv_4 R0 and fo16_tie_1 MY, and at the seam of fo16_tie_1 R0 and a tap on
    its right, which is the junction fo16_tap_1 MY beside fo16_tie_1 MY seen from the other side."""
    def mark(deck, top, placed):
        found = []
        for (left, left_trans, left_box), (right, right_trans, right_box) in zip(placed, placed[1:]):
            if left_box.right != right_box.left or left_box.bottom != right_box.bottom or deck != "magic":
                continue
            flipped = orientation(left_trans) in ("m0", "r180")
            for pair, orientations, height in ((("fo16_inv_4", "fo16_tie_1"), ("r0 m90", "m0 r180"), 2050),
                                               (("fo16_tie_1", "fo16_tap_1"), ("r0 r0", "m0 m0"), 1000)):
                if (left, right) == pair and f"{orientation(left_trans)} {orientation(right_trans)}" in orientations:
                    y = left_box.top - height if flipped else left_box.bottom + height
                    found.append(("test.1", "planted (test.1)", db.Box(right_box.left - 50, y - 50, right_box.left + 50, y + 50)))
        return found

    reports = []
    for size in (78, 7):
        fake_decks(monkeypatch, mark)
        report = tmp_path / f"{size}.json"
        code, printed = foqa(capsys, "abut", "--lib", str(library), "--batch", str(size), "--folder", str(tmp_path / str(size)), "-o", str(report))
        assert code == 1, printed
        reports.append([entry for entry in findings(report) if entry["kind"] == "finding"])
    assert reports[0] == reports[1] == [
        {"check": "abut", "cell": "fo16_inv_4|fo16_tie_1", "layer": "test.1", "x": 1.38, "y": 2.05,
         "message": "fo16_inv_4 R0 beside fo16_tie_1 MY, magic test.1: planted", "kind": "finding", "class": "junction"},
        {"check": "abut", "cell": "fo16_tap_1|fo16_tie_1", "layer": "test.1", "x": 0.46, "y": 1.0,
         "message": "fo16_tap_1 MY beside fo16_tie_1 MY, magic test.1: planted", "kind": "finding", "class": "junction"}]
    pictures = sorted(path.name for path in (tmp_path / "78" / "pictures").iterdir())
    assert pictures == ["fo16_inv_4_R0__fo16_tie_1_MY.png", "fo16_tap_1_MY__fo16_tie_1_MY.png"]
    assert (tmp_path / "78" / "pictures" / pictures[0]).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_mirror_junction_has_one_name_for_each_place(capsys, library, tmp_path, monkeypatch):
    """Magic marks each of two facing shapes: at fo16_inv_4 R0 beside its own mirror image, 0.07 um either side
    of the seam, and over its own mirror, 0.135 um either side of the VGND rail."""
    marks = [db.Box(1260, 3250, 1360, 3350), db.Box(1400, 3250, 1500, 3350), db.Box(640, 85, 740, 185), db.Box(640, -185, 740, -85)]
    def mark(deck, top, placed):
        found = []
        for (left, left_trans, left_box), (right, right_trans, _) in zip(placed, placed[1:]):
            if (left, right, orientation(left_trans), orientation(right_trans)) == ("fo16_inv_4", "fo16_inv_4", "r0", "m90") and deck == "magic":
                found += [("test.1", "planted (test.1)", box.moved(left_box.left, left_box.bottom)) for box in marks[:2]]
        if top == "foqa_abut_cells":
            found += [marker for box in marks[2:] for marker in in_cells("fo16_inv_4", box, rows=("r0",))(deck, top, placed)]
        return found
    fake_decks(monkeypatch, mark)
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "--folder", str(tmp_path / "run"))
    assert code == 1, printed
    assert "  fo16_inv_4|fo16_inv_4 test.1 at (1.31, 3.3): fo16_inv_4 R0 beside fo16_inv_4 MY, magic test.1: planted" in printed
    assert "  fo16_inv_4/fo16_inv_4 test.1 at (0.69, 0.135): fo16_inv_4 R0 above fo16_inv_4 MX at the VGND rail, magic test.1: planted" in printed
    assert "abut: fail, 2 findings in 1 cells" in printed


@pytest.mark.parametrize("box, where", [
    (db.Box(250, -50, 350, 50), "fo16_inv_4/fo16_inv_4 test.1 at (0.3, 0): fo16_inv_4 R0 above fo16_inv_4 MX at the VGND rail"),
    (db.Box(250, HEIGHT - 50, 350, HEIGHT + 50), "fo16_inv_4/fo16_inv_4 test.1 at (0.3, 5.44): fo16_inv_4 R0 below fo16_inv_4 MX at the VPWR rail"),
])
def test_rail_markers_in_the_cells_frame(capsys, library, tmp_path, monkeypatch, box, where):
    """Planted on the cell over its own mirror in both flips, 0.3 um from the cell's own left side, in the row
    between the two mirrored copies."""
    fake_decks(monkeypatch, in_cells("fo16_inv_4", box, "foqa_abut_cells", ("r0", "m90")))
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "--folder", str(tmp_path / "run"))
    assert code == 1 and f"  {where}, magic test.1: planted" in printed
    assert "abut: fail, 1 findings in 1 cells, 2 notes" in printed and "note: fo16_tap_1 at (0, 0): findings by class: 1 rail" in printed


def test_marker_that_a_cell_raises_alone(capsys, library, tmp_path, monkeypatch):
    """Planted in every placement of fo16_schmitt_2, alone too: one finding of the cell alone, and none of the arrays."""
    fake_decks(monkeypatch, in_cells("fo16_schmitt_2", db.Box(1950, 1950, 2050, 2050)))
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_schmitt_2", "--folder", str(tmp_path / "run"), "-o", str(tmp_path / "r.json"))
    assert code == 1, printed
    assert "  fo16_schmitt_2 test.1 at (2, 2): fo16_schmitt_2 alone, beside fo16_tap_1 on either side, magic test.1: planted" in printed
    assert "abut: fail, 1 findings in 1 cells" in printed
    assert [entry["class"] for entry in findings(tmp_path / "r.json") if entry["kind"] == "finding"] == ["alone"]


def in_arrays(cell, box):
    """A Magic marker at one place in a cell's own coordinates, wherever the cell stands in a batch but alone."""
    mark = in_cells(cell, box)
    return lambda deck, top, placed: [] if top == abut.ALONE else mark(deck, top, placed)


def test_marker_in_context(capsys, library, tmp_path, monkeypatch):
    """Planted 2.76 um from either side of fo16_schmitt_2, wherever it stands but alone: a marker in context, named by
    the cell and the neighbours it was first seen with."""
    fake_decks(monkeypatch, in_arrays("fo16_schmitt_2", db.Box(2710, 2670, 2810, 2770)))
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_schmitt_2", "--folder", str(tmp_path / "run"), "-o", str(tmp_path / "r.json"))
    assert code == 1, printed
    found = [entry for entry in findings(tmp_path / "r.json") if entry["kind"] == "finding"]
    assert [(entry["cell"], entry["class"], entry["x"], entry["y"]) for entry in found] == [("fo16_schmitt_2", "context", 2.76, 2.72)]
    assert re.fullmatch(r"inside fo16_schmitt_2 (R0|MY) in a row, first seen with \S+ \S+ on its left, \S+ \S+ on its right, .*, which "
                        r"fo16_schmitt_2 does not raise alone, magic test.1: planted; in \d\d+ places", found[0]["message"]), found[0]["message"]


@pytest.mark.parametrize("row", ["top", "bottom"])
def test_marker_in_the_top_and_bottom_rows(capsys, library, tmp_path, monkeypatch, row):
    """Planted at the seam of the first junction of a batch's tested rows, in its top or its bottom row only."""
    def mark(deck, top, placed):
        if deck != "magic" or not top.startswith("foqa_abut_0"):
            return []
        seams = [(left_box, right_box) for (left, _, left_box), (right, _, right_box) in zip(placed, placed[1:])
                 if left_box.right == right_box.left and left_box.bottom == right_box.bottom and "fo16_tap_1" not in (left, right)]
        rows = sorted({left_box.bottom for left_box, _ in seams})
        bottom = rows[1] if row == "bottom" else rows[-2]  # the tested rows, inside the mirrored copies
        left_box, right_box = next(pair for pair in seams if pair[0].bottom == bottom)
        return [("test.1", "planted (test.1)", db.Box(right_box.left - 60, bottom + 2000, right_box.left + 40, bottom + 2100))]
    fake_decks(monkeypatch, mark)
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "--folder", str(tmp_path / "run"), "-o", str(tmp_path / "r.json"))
    assert code == 1, printed
    found = [entry for entry in findings(tmp_path / "r.json") if entry["kind"] == "finding"]
    assert len(found) == 1 and found[0]["class"] == "junction" and "|" in found[0]["cell"]


def test_clean_run_and_its_notes(capsys, library, tmp_path, monkeypatch):
    calls = []
    fake_decks(monkeypatch, lambda deck, top, placed: [], calls)
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--pairs", "sample", "--seed", "2", "--count", "20", "--folder",
                         str(tmp_path / "run"), "-j", "2")
    assert code == 0, printed
    assert ("note: fo16_tap_1 at (0, 0): a sample of 20 (9.52%) of the 210 junctions of the 10 row cells, seed 2, holding 10 of the 10 "
            "row cells") in printed
    assert sorted(calls) == [("klayout", "foqa_abut_0001"), ("klayout", "foqa_abut_alone"), ("klayout", "foqa_abut_cells"),
                             ("magic", "foqa_abut_0001"), ("magic", "foqa_abut_alone"), ("magic", "foqa_abut_cells")]


def test_progress_per_batch(capsys, library, tmp_path, monkeypatch):
    fake_decks(monkeypatch, lambda deck, top, placed: [])
    assert cli.main(["abut", "--lib", str(library), "--batch", "110", "--folder", str(tmp_path / "run")]) == 0
    progress = capsys.readouterr().err
    lines = progress.splitlines()
    assert [line.split(";")[1] for line in lines] == [f" {done} of 4 batches done" for done in (1, 2, 3, 4)]
    assert sorted(line.split(";")[0] for line in lines) == [
        "abut: foqa_abut_0001 (110 junctions): magic 0 markers in 0 s, klayout 0 markers in 0 s",
        "abut: foqa_abut_0002 (100 junctions): magic 0 markers in 0 s, klayout 0 markers in 0 s",
        "abut: foqa_abut_alone (10 cells): magic 0 markers in 0 s, klayout 0 markers in 0 s",
        "abut: foqa_abut_cells (10 cells): magic 0 markers in 0 s, klayout 0 markers in 0 s"]


# Resuming

def test_resume_skips_the_batches_done(capsys, library, tmp_path, monkeypatch):
    folder = tmp_path / "run"
    fake_decks(monkeypatch, in_cells("fo16_schmitt_2", db.Box(1950, 1950, 2050, 2050)))
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--batch", "40", "--folder", str(folder), "-o", str(tmp_path / "first.json"))
    assert code == 1, printed
    (folder / "foqa_abut_0002.klayout.json").unlink()
    kept = json.loads((folder / "foqa_abut_0001.magic.json").read_text())
    (folder / "foqa_abut_0001.magic.json").write_text(json.dumps(kept | {"digest": "of another batch"}))

    calls = []
    fake_decks(monkeypatch, in_cells("fo16_schmitt_2", db.Box(1950, 1950, 2050, 2050)), calls)
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--batch", "40", "--resume", str(folder), "-o", str(tmp_path / "again.json"))
    assert code == 1, printed
    assert sorted(calls) == [("klayout", "foqa_abut_0002"), ("magic", "foqa_abut_0001")]
    assert findings(tmp_path / "first.json") == findings(tmp_path / "again.json")


@pytest.mark.parametrize("words, says", [
    (["--batch", "39", "--resume", "{folder}"], "the run kept there is of other junctions, batches or library files; start a new folder"),
    (["--folder", "{folder}"], "is not empty; give --resume"),
    (["--resume", "{empty}"], "no readable plan.json of a foqa abut run there"),
    (["--folder", "{folder}", "--resume", "{folder}"], "give --folder for a new run or --resume for one kept, not both"),
])
def test_resume_refused(capsys, library, tmp_path, monkeypatch, words, says):
    folder, empty = tmp_path / "run", tmp_path / "empty"
    empty.mkdir()
    fake_decks(monkeypatch, lambda deck, top, placed: [])
    assert foqa(capsys, "abut", "--lib", str(library), "--batch", "40", "--folder", str(folder))[0] == 0
    code, printed = foqa(capsys, "abut", "--lib", str(library), *[word.format(folder=folder, empty=empty) for word in words])
    assert code == 2 and says in printed


# Inputs and batches that can't be judged from

@pytest.mark.parametrize("words, says", [
    (["--batch", "1601"], "--batch 1601 is over 1600 junctions, the most that a batch may hold"),
    (["--tap", "fo16_tap_2"], "--tap fo16_tap_2: the library fo16 holds no such cell"),
    (["--pairs", "sample", "--count", "0"], "--count 0 is under 1"),
    (["--jobs", "0"], "--jobs 0 is under 1"),
])
def test_options_refused(capsys, library, tmp_path, words, says):
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--folder", str(tmp_path / "run"), *words)
    assert code == 2 and says in printed


def test_welltap_with_no_taps_is_not_chosen(capsys, library, tmp_path, monkeypatch):
    """fo16_tie_1 made a WELLTAP cell in the LEF holds no tap, so the choice falls on fo16_tap_1, and the report says so."""
    edit_macro(library, "fo16_tie_1", "CLASS CORE ;", "CLASS CORE WELLTAP ;")
    fake_decks(monkeypatch, lambda deck, top, placed: [])
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "--folder", str(tmp_path / "run"))
    assert code == 0, printed
    assert ("note: fo16_tap_1 at (0, 0): tap cell fo16_tap_1: of the 2 cells of CLASS CORE WELLTAP, 1 are one row high with an n tap in "
            "the nwell and a p tap outside it, and fo16_tap_1 is the narrowest (0.46 um); --tap names another") in printed


def test_batch_gds_cut_short(capsys, library, tmp_path, monkeypatch):
    real = abut.layout_of

    class CutShort:
        def __init__(self, layout):
            self.layout = layout

        def write(self, path):
            self.layout.write(path)
            data = Path(path).read_bytes()
            Path(path).write_bytes(data[:len(data) // 2])

    def cut(*args):
        layout, top = real(*args)
        return CutShort(layout), top
    monkeypatch.setattr(abut, "layout_of", cut)
    fake_decks(monkeypatch, lambda deck, top, placed: [])
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--folder", str(tmp_path / "run"))
    assert code == 2 and "foqa_abut_alone.gds does not end with an ENDLIB record, so it is cut short" in printed


def test_batch_gds_missing_an_instance(capsys, library, tmp_path, monkeypatch):
    real = abut.layout_of

    def dropped(*args):
        layout, top = real(*args)
        next(top.each_inst()).delete()
        return layout, top
    monkeypatch.setattr(abut, "layout_of", dropped)
    fake_decks(monkeypatch, lambda deck, top, placed: [])
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--folder", str(tmp_path / "run"))
    assert code == 2 and "foqa_abut_alone.gds reads back with 39 instances in" in printed and "not the 40 instances in" in printed


def test_a_deck_error_stops_the_run(capsys, library, tmp_path, monkeypatch):
    fake_decks(monkeypatch, lambda deck, top, placed: [])

    def broken(gds, top, folder, timeout, kit=None):
        raise decks.DeckError("magic exited with code 1")
    monkeypatch.setattr(decks, "magic", broken)
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--folder", str(tmp_path / "run"))
    assert code == 2 and "abut: error, foqa_abut_alone, magic: magic exited with code 1" in printed


# The kit's decks

def test_clean_library_passes(capsys, library, tmp_path):
    code, printed = foqa(capsys, "abut", "--lib", str(library), "--pairs", "all", "-j", "2", "--folder", str(tmp_path / "run"))
    assert code == 0, printed
    assert "abut: pass, 0 findings in 10 cells, 1 notes" in printed
    assert "note: fo16_tap_1 at (0, 0): all the 210 junctions of the 10 row cells, in 1 batch of rows between fo16_tap_1 cells" in printed


def draw_met2(folder, cell, right):
    """A met2 bar 0.14 um wide whose right side stands `right` nm inside the cell's right side."""
    path = folder / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    width = layout.cell(cell).bbox_per_layer(layout.find_layer(*BOUNDARY)).right
    low = 1000 if cell == "fo16_tie_1" else 3000
    layout.cell(cell).shapes(layout.layer(*MET2)).insert(db.Box(width - right - 140, low, width - right, low + 600))
    layout.write(str(path))


def test_planted_faults(capsys, library, tmp_path):
    """Three cases in one run. fo16_inv_4 with its n diffusion 0.10 um above y = 0 (the fault patch), which only
    its own mirror below meets within difftap.3, and with a met2 bar 0.065 um inside its right side, 0.13 um from
    its mirror image beside it, past met2.2 (0.14 um). fo16_tie_1 has a bar 0.07 um inside, exactly at the rule."""
    source = tmp_path / "source"
    shutil.copytree(ROOT / "fo16", source / "fo16", ignore=shutil.ignore_patterns("__pycache__"))
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=source, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    for path in (BUILD / "gds").glob("fo16_*.gds"):
        shutil.copy(path, library / "gds")
    done = subprocess.run([sys.executable, "-m", "fo16.layout", "--out", str(library / "gds"), "--library", "fo16_inv_4"],
                          cwd=source, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    draw_met2(library, "fo16_inv_4", 65)
    draw_met2(library, "fo16_tie_1", 70)

    report = tmp_path / "report.json"
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "fo16_tie_1", "-j", "2", "--folder", str(tmp_path / "run"),
                         "-o", str(report))
    assert code == 1, printed
    found = {(entry["cell"], entry["layer"], entry["x"], entry["y"]): entry["message"] for entry in findings(report) if entry["kind"] == "finding"}
    assert found == {
        ("fo16_inv_4|fo16_inv_4", "met2.2", 1.31, 3.3): "fo16_inv_4 R0 beside fo16_inv_4 MY, magic met2.2: Metal2 spacing < 0.14um",
        ("fo16_inv_4|fo16_inv_4", "m2.2", 1.38, 3.3): "fo16_inv_4 R0 beside fo16_inv_4 MY, klayout m2.2: min. m2 spacing : 0.14um",
        ("fo16_inv_4/fo16_inv_4", "diff/tap.3", 0.69, 0.135):
            "fo16_inv_4 R0 above fo16_inv_4 MX at the VGND rail, magic diff/tap.3: Diffusion spacing < 0.27um",
        ("fo16_inv_4/fo16_inv_4", "difftap.3", 0.69, 0.0):
            "fo16_inv_4 R0 above fo16_inv_4 MX at the VGND rail, klayout difftap.3: min. difftap spacing : 0.27um",
    }
    pictures = sorted(path.name for path in (tmp_path / "run" / "pictures").iterdir())
    assert pictures == ["fo16_inv_4_R0__fo16_inv_4_MY.png", "fo16_inv_4__fo16_inv_4_MX_VGND.png"]


def draw_into(folder, cell, layer, box):
    path = folder / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(cell).shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))


def test_square_the_cell_raises_alone(capsys, library, tmp_path):
    """A 0.14 um met1 square in the middle of fo16_inv_4 breaks met1's least area in the cell itself: one finding of
    fo16_inv_4 alone from each deck, and none at its junctions, rails or in context."""
    draw_into(library, "fo16_inv_4", (68, 20), db.Box(620, 2650, 760, 2790))
    report = tmp_path / "report.json"
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "-j", "2", "--folder", str(tmp_path / "run"), "-o", str(report))
    assert code == 1, printed
    found = [entry for entry in findings(report) if entry["kind"] == "finding"]
    assert sorted((entry["cell"], entry["class"], entry["x"], entry["y"], entry["message"].split(", ")[2].split()[0]) for entry in found) == [
        ("fo16_inv_4", "alone", 0.69, 2.72, "klayout"), ("fo16_inv_4", "alone", 0.69, 2.72, "magic")]


def test_diffusion_near_the_side_is_named_at_its_junctions(capsys, library, tmp_path):
    """fo16_inv_4's n diffusion drawn on to 0.06 um from its left side comes within 0.195 um of every neighbour's:
    a fault of its junctions, the tap's among them, and not of the cell alone."""
    draw_into(library, "fo16_inv_4", (65, 20), db.Box(60, 470, 300, 1770))
    report = tmp_path / "report.json"
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "-j", "2", "--folder", str(tmp_path / "run"), "-o", str(report))
    assert code == 1, printed
    found = [entry for entry in findings(report) if entry["kind"] == "finding"]
    assert found and {entry["class"] for entry in found} == {"junction"}
    assert {entry["layer"] for entry in found} == {"diff/tap.3", "difftap.3"}
    assert "fo16_inv_4|fo16_tap_1" in {entry["cell"] for entry in found}
    assert "fo16_inv_4 MY beside fo16_inv_4 R0" in {entry["message"].split(",")[0] for entry in found}


def test_deck_time_out(capsys, library, tmp_path):
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_tie_1", "--timeout", "1", "--folder", str(tmp_path / "run"))
    assert code == 2 and "ran past its time-out of 1 s and was stopped" in printed


# The tap cell among several WELLTAP cells

def add_taps(folder, cell):
    """An n tap in the nwell and a p tap outside it, drawn into a cell of the library's GDS."""
    path = folder / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    tap = layout.layer(65, 44)
    layout.cell(cell).shapes(tap).insert(db.Box(140, 700, 320, 1000))
    layout.cell(cell).shapes(tap).insert(db.Box(140, 4300, 320, 4600))
    layout.write(str(path))
    text = (folder / "lef" / "fo16.lef").read_text()
    kind = re.search(rf"^MACRO {cell}\n\s*(CLASS [^;]*;)", text, re.M)[1]
    edit_macro(folder, cell, kind, "CLASS CORE WELLTAP ;")


@pytest.mark.parametrize("other, chosen, ties", [
    ("fo16_fill_4", "fo16_tap_1", ""),  # the wider cell comes first by name
    ("fo16_tie_1", "fo16_tap_1", ""),  # the wider cell comes second
    ("fo16_fill_1", "fo16_fill_1", ", first by name of 2 as narrow (fo16_fill_1 fo16_tap_1)"),
])
def test_narrowest_tap_then_by_name(capsys, library, tmp_path, monkeypatch, other, chosen, ties):
    add_taps(library, other)
    fake_decks(monkeypatch, lambda deck, top, placed: [])
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "--folder", str(tmp_path / "run"))
    assert code == 0, printed
    assert (f"tap cell {chosen}: of the 2 cells of CLASS CORE WELLTAP, 2 are one row high with an n tap in the nwell and a p tap outside "
            f"it, and {chosen} is the narrowest (0.46 um){ties}; --tap names another") in printed
    code, printed = foqa(capsys, "abut", "--lib", str(library), "fo16_inv_4", "--tap", other, "--folder", str(tmp_path / "again"))
    assert code == 0 and f"between {other} cells" in printed
