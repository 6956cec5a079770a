"""lefgds: LEF pins on the drawn metal of their labelled nets, traced through the cuts, and the library's pin-shape
convention, read from most of its cells."""

import dataclasses
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from foqa import kit as kits
from foqa.checks import lefgds
from foqa_support import copy_library, edit_macro, foqa

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
LABELS = {(67, 16): (67, 5), (68, 16): (68, 5)}  # pin shapes and the labels they mark, li1 and met1
CELLS = ["fo16_buf_16", "fo16_buf_8", "fo16_ebufn_8", "fo16_esddiode_2", "fo16_fill_1", "fo16_fill_4", "fo16_inv_4",
         "fo16_schmitt_2", "fo16_tap_1", "fo16_tie_1"]


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


@pytest.fixture(scope="module")
def sky130():
    return kits.load(KIT)


def mark_only(folder, cells):
    """Each pin shape of the cells cut down to a 0.17 um square at each label it held, as the kit's own cells draw them."""
    path = folder / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    for name in cells:
        cell = layout.cell(name)
        for pins, labels in LABELS.items():
            points = [shape.text.trans.disp for shape in cell.shapes(layout.layer(*labels)).each() if shape.is_text()]
            shapes = cell.shapes(layout.layer(*pins))
            shapes.clear()
            for point in points:
                shapes.insert(db.Box(point.x - 85, point.y - 85, point.x + 85, point.y + 85))
    layout.write(str(path))


def note(folder):
    findings = json.loads((folder / "report.json").read_text())["checks"][0]["findings"]
    return "".join(found["message"] for found in findings if found["kind"] == "note")


# The convention of most cells, in both orders

def test_fo16_covers_its_pins(capsys, library):
    code, printed = foqa(capsys, "lefgds", "--lib", str(library))
    assert code == 0, printed
    assert ("note: pins at (0, 0): the library's pin-shape convention, read from 10 of its 10 cells with pins on routing layers: "
            "GDS pin shapes labelled with the pin's name cover each LEF PIN rectangle") in printed


def test_most_cells_mark_their_pins(capsys, library):
    """Six of ten cells mark their pins: the marks are the convention, and the four that cover theirs follow it too."""
    mark_only(library, CELLS[:6])
    code, printed = foqa(capsys, "lefgds", "--lib", str(library))
    assert code == 0, printed
    assert "lefgds: pass, 0 findings in 10 cells, 1 notes" in printed
    assert ("read from 6 of its 10 cells with pins on routing layers: each pin has a GDS pin shape labelled with its name on some "
            "routing layer, and the LEF PIN rectangles reach beyond it onto the pin's drawn metal") in printed


def test_most_cells_cover_their_pins(capsys, library):
    """Four of ten cells mark their pins: the six that cover theirs set the convention, and the four break it."""
    mark_only(library, CELLS[:4])
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "-o", str(library / "report.json"))
    assert code == 1, printed
    assert "read from 6 of its 10 cells with pins on routing layers: GDS pin shapes labelled with the pin's name cover" in note(library)
    assert "fo16_buf_16 li1 at (" in printed and "PIN A on li1 is not covered by GDS pin shapes of li1 labelled A" in printed
    assert not any(f"{name} " in line for line in printed.splitlines() if "not covered" in line for name in CELLS[4:])


def test_even_split_takes_cover(capsys, library):
    mark_only(library, CELLS[:5])
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "-o", str(library / "report.json"))
    assert code == 1 and "read from 5 of its 10 cells with pins on routing layers: GDS pin shapes labelled with the pin's name cover" in note(library)


def test_pin_without_its_mark(capsys, library):
    """Under the marking convention, a pin whose label has no pin shape at all breaks it."""
    mark_only(library, CELLS)
    path = library / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("fo16_inv_4")
    shapes = cell.shapes(layout.layer(67, 16))
    for shape in list(shapes.each()):
        if shape.bbox().contains(db.Point(690, 3970)):
            shapes.erase(shape)
    layout.write(str(path))
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_inv_4")
    assert code == 1 and "PIN Y has no GDS pin shape labelled Y, against the library's convention" in printed


# Pins against the drawn metal of their net

def test_pin_one_grid_step_off_its_metal(capsys, library):
    edit_macro(library, "fo16_inv_4", "RECT 0.090 2.125 0.430 2.295", "RECT 0.090 2.125 0.435 2.295")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_inv_4")
    assert code == 1
    assert "fo16_inv_4 li1 at (0.4325, 2.21): PIN A on li1 reaches off the drawn li1 of the net labelled A, traced through the cuts" in printed


def test_pin_on_another_net(capsys, library):
    """PIN A given a rectangle inside Y's li1: drawn metal, but of another net."""
    mark_only(library, CELLS)
    edit_macro(library, "fo16_inv_4", "RECT 0.090 2.125 0.430 2.295", "RECT 0.090 2.125 0.430 2.295 ;\n        RECT 0.605 3.885 0.775 4.055")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_inv_4")
    assert code == 1 and "fo16_inv_4 li1 at (0.69, 3.97): PIN A on li1 reaches off the drawn li1 of the net labelled A" in printed


def test_pin_label_off_its_metal(capsys, library):
    """Both labels of A moved 1 um below the cell, where nothing is drawn."""
    path = library / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("fo16_inv_4")
    shapes = cell.shapes(layout.layer(67, 5))
    for shape in list(shapes.each()):
        if shape.text_string == "A":
            shapes.erase(shape)
            shapes.insert(db.Text("A", 690, -1000))
    layout.write(str(path))
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_inv_4")
    assert code == 1 and "PIN A on li1: no GDS label A lies on a drawn shape of its layer, so its net can't be traced" in printed


def drawn_cell(shapes):
    layout = db.Layout()
    cell = layout.create_cell("trace")
    for pair, box in shapes:
        if isinstance(box, str):
            cell.shapes(layout.layer(*pair)).insert(db.Text(box[0], int(box[1:]), 0))
        else:
            cell.shapes(layout.layer(*pair)).insert(db.Box(*box))
    return layout, cell


def test_trace_through_the_cuts(sky130):
    """A label on li1: an mcon joins one met1 bar and not the other; a licon, poly and a second licon join a second li1."""
    layout, cell = drawn_cell([((67, 20), (0, 0, 170, 1000)), ((67, 5), "A85"), ((67, 44), (0, 800, 170, 970)),
                               ((68, 20), (-100, 700, 500, 1000)), ((68, 20), (-100, 1400, 500, 1700)),
                               ((66, 44), (0, 0, 170, 170)), ((66, 20), (-50, -400, 1050, 220)),
                               ((66, 44), (800, -300, 970, -130)), ((67, 20), (800, -400, 970, 500)),
                               ((65, 20), (1400, -400, 2000, 300)), ((67, 20), (1500, 0, 1700, 200))])
    net = lefgds.net_of(cell, layout, sky130, "A", lefgds.drawn_layers(cell, layout, sky130))
    assert net["met1"].bbox() == db.Box(-100, 700, 500, 1000)
    assert net["li1"].count() == 2 and net["li1"].bbox() == db.Box(0, -400, 970, 1000)
    assert net["poly"].bbox() == db.Box(-50, -400, 1050, 220)
    assert lefgds.net_of(cell, layout, sky130, "B", lefgds.drawn_layers(cell, layout, sky130)) is None


def test_cut_without_a_drawing_layer(sky130):
    gds = {name: purposes for name, purposes in sky130.gds.items() if name != "licon1"}
    with pytest.raises(kits.InputError, match="the cut licon of the technology LEF has no drawing layer"):
        lefgds.stack(dataclasses.replace(sky130, gds=gds))
