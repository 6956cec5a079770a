import json
import os
import re
import shutil
from pathlib import Path

import pytest

from foqa_support import copy_library, edit_macro, foqa

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
HD = KIT / "libs.ref" / "sky130_fd_sc_hd"
TECH = HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
SECOND_A = "        RECT 0.950 2.125 1.290 2.295 ;\n"  # fo16_inv_4's pin A on the crossing (1.15, 2.21)
OBS = "  OBS\n      LAYER li1 ;\n"


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


def findings(path):
    return [entry for entry in json.loads(path.read_text())["checks"][0]["findings"] if entry["kind"] == "finding"]


def test_clean_library_passes(capsys, library):
    code, printed = foqa(capsys, "pins", "--lib", str(library))
    assert code == 0, printed
    assert "pins: pass, 0 findings in 10 cells, 7 notes" in printed


# Worst pin: the first by name in fo16_inv_4, the second in fo16_tie_1

def test_worst_pin_in_either_order(capsys, library):
    code, printed = foqa(capsys, "pins", "--lib", str(library))
    assert code == 0
    assert "note: fo16_inv_4 at (0, 0): worst pin A with 2 crossings (A 2, Y 12)" in printed
    assert "note: fo16_tie_1 at (0, 0): worst pin LO with 4 crossings (HI 6, LO 4)" in printed


def test_pin_with_one_crossing(capsys, library, tmp_path):
    edit_macro(library, "fo16_inv_4", SECOND_A, "")
    code, printed = foqa(capsys, "pins", "--lib", str(library), "fo16_inv_4", "-o", str(tmp_path / "report.json"))
    assert code == 1, printed
    line = "  fo16_inv_4 li1 at (0.23, 2.21): pin A has 1 track crossing with room for a via and its wire, fewer than 2"
    assert line in printed.splitlines()
    assert "worst pin A with 1 crossing (A 1, Y 12)" in printed
    assert [entry["cell"] for entry in findings(tmp_path / "report.json")] == ["fo16_inv_4"]


def test_pin_with_no_crossing(capsys, library):
    edit_macro(library, "fo16_inv_4", "RECT 0.090 2.125 0.430 2.295 ;", "RECT 0.090 2.300 0.430 2.470 ;")
    edit_macro(library, "fo16_inv_4", SECOND_A, "")
    code, printed = foqa(capsys, "pins", "--lib", str(library), "fo16_inv_4")
    assert code == 1
    assert "fo16_inv_4 li1 at (0.26, 2.385): pin A has 0 track crossings with room" in printed


@pytest.mark.parametrize("bottom, code", [(2.465, 0), (2.460, 1)])
def test_crossing_blocked_by_an_obstruction(capsys, library, bottom, code):
    # The pad over (1.15, 2.21) reaches y = 2.325, and met1 spacing is 0.14 um.
    edit_macro(library, "fo16_inv_4", OBS, f"{OBS}        RECT 0.000 0.000 0.010 0.010 ;\n      LAYER met1 ;\n"
               f"        RECT 1.000 {bottom:.3f} 1.300 2.700 ;\n      LAYER li1 ;\n")
    found, printed = foqa(capsys, "pins", "--lib", str(library), "fo16_inv_4")
    assert found == code, printed
    assert ("pin A has 1 track crossing" in printed) == bool(code)


def test_crossing_blocked_by_another_net(capsys, library):
    edit_macro(library, "fo16_inv_4", "      LAYER li1 ;\n        RECT 0.090 2.125",
               "      LAYER met1 ;\n        RECT 1.100 2.100 1.300 2.300 ;\n      LAYER li1 ;\n        RECT 0.090 2.125")
    code, printed = foqa(capsys, "pins", "--lib", str(library), "fo16_inv_4")
    assert code == 0, printed  # the pin's own met1 is no blocker
    assert "worst pin A with 2 crossings" in printed


def test_crossings_in_some_placements_only(capsys, library):
    # A site of half the met2 pitch puts the met2 tracks at two offsets in the cell.
    lef = library / "lef" / "fo16.lef"
    lef.write_text(lef.read_text().replace("SIZE 0.460 BY 5.440 ;\nEND fo16site", "SIZE 0.230 BY 5.440 ;\nEND fo16site"))
    code, printed = foqa(capsys, "pins", "--lib", str(library), "fo16_inv_4")
    assert code == 1
    assert "pin A has 0 track crossings" in printed
    assert "note: fo16 met2 at (0, 0): the met2 tracks fall at 2 offsets in the placements of a fo16site cell, " \
           "so none of its crossings is counted" in printed


def tech_copy(tmp_path, old, new):
    text = TECH.read_text()
    layer = re.search(r"^LAYER met1\n.*?^END met1\n", text, re.M | re.S)
    assert old in layer[0]
    path = tmp_path / "nokit.tlef"
    path.write_text(text[:layer.start()] + layer[0].replace(old, new) + text[layer.end():])
    return path


@pytest.mark.parametrize("old, new, words", [
    ("  PITCH 0.34 ;\n", "", "the routing layer met1 needs a DIRECTION, PITCH and OFFSET for its tracks"),
    ("  PITCH 0.34 ;\n", "  PITCH 0.3x4 ;\n", "LAYER met1 has an unreadable PITCH, OFFSET, WIDTH or SPACING"),
    ("  SPACINGTABLE\n", "  XSPACINGTABLE\n", "the routing layer met1 needs a DIRECTION, a WIDTH and a SPACING"),
])
def test_tech_lef_missing_or_garbled(capsys, library, tmp_path, old, new, words):
    tech = tech_copy(tmp_path, old, new)
    code, printed = foqa(capsys, "pins", "--lib", str(library), "--tech", str(tech))
    assert code == 2 and words in printed, printed


def test_tech_lef_copy_unchanged_passes(capsys, library, tmp_path):
    tech = tech_copy(tmp_path, "  PITCH 0.34 ;\n", "  PITCH 0.34 ;\n")
    code, printed = foqa(capsys, "pins", "--lib", str(library), "--tech", str(tech))
    assert code == 0, printed


def test_points_not_positive(capsys, library):
    code, printed = foqa(capsys, "pins", "--lib", str(library), "--points", "0")
    assert code == 2 and "--points must be a whole number of at least 1, not 0" in printed
