import contextlib
import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from foqa.checks import wells
from foqa_support import copy_library, edit_macro, foqa

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "foqa"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
HD = KIT / "libs.ref" / "sky130_fd_sc_hd"

NWELL, NSDM, PSDM, DIFF, TAP = (64, 20), (93, 44), (94, 20), (65, 20), (65, 44)
WIDE = 30360  # fo16_tie_1 widened to 66 sites, in nm


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


@contextlib.contextmanager
def drawn(folder, name):
    """One cell of the copy's GDS, written back on leaving."""
    path = folder / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(path))
    yield layout, layout.cell(name)
    layout.write(str(path))


def cut(layout, cell, pair, box):
    shapes = cell.shapes(layout.layer(*pair))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def add(layout, cell, pair, box):
    cell.shapes(layout.layer(*pair)).insert(box)


def widen(folder):
    """fo16_tie_1 as wide as a cell between two taps about 31 um apart, with its rows' wells and implants."""
    edit_macro(folder, "fo16_tie_1", "SIZE 1.380 BY 5.440", f"SIZE {WIDE / 1000:.3f} BY 5.440")
    with drawn(folder, "fo16_tie_1") as (layout, cell):
        add(layout, cell, NWELL, db.Box(-190, 2290, WIDE + 190, 5630))
        add(layout, cell, NSDM, db.Box(0, 0, WIDE, 2410))
        add(layout, cell, PSDM, db.Box(0, 2410, WIDE, 5440))


# The clean library

def test_clean_library_passes(capsys, library, tmp_path):
    code, printed = foqa(capsys, "wells", "--lib", str(library), "-o", str(tmp_path / "report.json"))
    assert code == 0, printed
    assert "wells: pass, 0 findings in 10 cells, 2 notes" in printed
    assert ("note: fo16_tap_1 tap at (0.23, 0.88): LU.2 judged with fo16_tap_1 every 28 um along a row (--tap-pitch): n diffusion "
            "of the judged row cells lies at most 13.905 um from the nearest p tap (fo16_buf_16), against the reach of 15 um") in printed
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["exit"] == 0 and [entry["kind"] for entry in report["checks"][0]["findings"]] == ["note", "note"]


# Sides, one grid step either side of the limit

@pytest.mark.parametrize("side, depth, found", [("left", 0, None), ("left", 5, 0), ("left", 500, 0), ("right", 0, None), ("right", 5, 1.38)])
def test_nwell_notch(capsys, library, side, depth, found):
    """nwell pulled back from one side over 3.0 to 3.5 um: to the side itself, or past it into the cell. Past it, the
    nwell left below the notch is 0.71 um tall where it meets the side, under nwell.1, and the notch itself 0.5 um, under
    nwell.2a, beside either neighbour."""
    with drawn(library, "fo16_inv_4") as (layout, cell):
        cut(layout, cell, NWELL, db.Box(-1000, 3000, depth, 3500) if side == "left" else db.Box(1380 - depth, 3000, 3000, 3500))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_inv_4")
    assert code == (0 if found is None else 1), printed
    differs = (f"nwell is missing from the {side} side over 3 to 3.5 um (nwell meets the side over 2.29 to 3, 3.5 to 5.44 um, "
               "the library's common heights are 2.29 to 5.44 um)")
    for what in ("a cell at the library's common heights", "its own mirror"):
        assert found is None or (f"fo16_inv_4 nwell at ({found:g}, 2.29): beside {what}, the {side} side breaks nwell.1 of 0.84 um "
                                 f"over 2.29 to 3 um: {differs}") in printed
        assert found is None or (f"fo16_inv_4 nwell at ({found:g}, 3): beside {what}, the {side} side breaks nwell.2a of 1.27 um "
                                 f"over 3 to 3.5 um: {differs}") in printed


# A notch into the side and a step back from it, one grid step either side of nwell.2a (1.27 um): fo16_buf_16 is
# 5.06 um wide, so a pull-back of 1.275 um leaves its nwell whole inside the cell. The notch is 1.3 um tall, clear of
# nwell.2a between its own top and bottom, and leaves 0.91 and 1.13 um of nwell at the side, clear of nwell.1.

def pulled_back(library, side, depth, low, high):
    with drawn(library, "fo16_buf_16") as (layout, cell):
        cut(layout, cell, NWELL, db.Box(-1000, low, depth, high) if side == "left" else db.Box(5060 - depth, low, 6060, high))


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shape, low, high", [("notch", 3200, 4500), ("step", 3900, 7000)])
@pytest.mark.parametrize("depth, found", [(1265, True), (1275, False)])
def test_pull_back_either_side_of_the_spacing_rule(capsys, library, side, shape, low, high, depth, found):
    """Beside a cell at the common heights the pull-back is a gap of its own depth; beside the cell's own mirror, of twice
    that, so only the neighbour at the common heights breaks nwell.2a at 1.265 um, and at 1.275 um the side is a note."""
    pulled_back(library, side, depth, low, high)
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_buf_16")
    x = 0 if side == "left" else 5.06
    top = "4.5" if shape == "notch" else "5.44"
    differs = (f"nwell is missing from the {side} side over {low / 1000:g} to {top} um (nwell meets the side over "
               + ("2.29 to 3.2, 4.5 to 5.44 um" if shape == "notch" else "2.29 to 3.9 um") + ", the library's common heights are 2.29 to 5.44 um)")
    if found:
        assert code == 1 and "wells: fail, 1 findings in 1 cells" in printed, printed
        assert f"fo16_buf_16 nwell at ({x:g}, " in printed and f"beside a cell at the library's common heights, the {side} side breaks nwell.2a of 1.27 um" in printed
        assert differs in printed and "beside its own mirror" not in printed
    else:
        assert code == 0 and "wells: pass, 0 findings in 1 cells, 3 notes" in printed, printed
        assert (f"note: fo16_buf_16 nwell at ({x:g}, {low / 1000:g}): {differs}; beside a cell at the common heights and beside its own "
                "mirror it breaks no width, spacing or overlap rule") in printed


def test_pull_back_under_the_rule_beside_the_mirror(capsys, library):
    """A notch 0.63 um deep is a gap of 1.26 um beside the cell's own mirror, so both neighbours break nwell.2a."""
    pulled_back(library, "left", 630, 3200, 4500)
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_buf_16")
    assert code == 1 and "wells: fail, 2 findings in 1 cells" in printed, printed
    for what in ("a cell at the library's common heights", "its own mirror"):
        assert f"fo16_buf_16 nwell at (0, 3.2): beside {what}, the left side breaks nwell.2a of 1.27 um over 3.2 to 4.5 um" in printed


def test_implant_step_and_extra(capsys, library):
    with drawn(library, "fo16_buf_8") as (layout, cell):
        cut(layout, cell, PSDM, db.Box(2755, 2410, 2760, 2600))
        add(layout, cell, NSDM, db.Box(0, 2410, 100, 2600))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_buf_8")
    assert code == 1
    assert ("fo16_buf_8 psdm at (2.76, 2.41): beside its own mirror, the right side breaks psdm.1 of 0.38 um over 2.41 to 2.6 um: "
            "psdm is missing from the right side over 2.41 to 2.6 um (psdm meets the side over "
            "2.6 to 5.44 um, the library's common heights are 2.41 to 5.44 um)") in printed
    assert ("fo16_buf_8 nsdm at (0, 2.41): beside a cell at the library's common heights, the left side breaks nsdm.2 of 0.38 um "
            "over 2.41 to 2.6 um: nsdm meets the left side over 2.41 to 2.6 um, beyond the library's common heights "
            "(nsdm meets the side over 0 to 2.6 um, the library's common heights are 0 to 2.41 um)") in printed


def test_cell_without_nwell_or_psdm(capsys, library):
    with drawn(library, "fo16_tie_1") as (layout, cell):
        cell.shapes(layout.layer(*PSDM)).clear()
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_tie_1")
    assert code == 0, printed
    assert "note: fo16_tie_1 psdm at (0, 0): the cell holds no psdm, so the row's psdm ends at both its sides, which are not compared" in printed
    with drawn(library, "fo16_tie_1") as (layout, cell):
        cell.shapes(layout.layer(*NWELL)).clear()
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_tie_1")
    assert code == 1 and "fo16_tie_1 nwell at (0, 0): the cell holds no nwell, so it breaks the row's nwell at both its sides" in printed


def test_tap_cell_implants_together(capsys, library):
    """The tap's psdm island swaps the implant at its sides; a notch in the island leaves neither implant."""
    with drawn(library, "fo16_tap_1") as (layout, cell):
        cut(layout, cell, PSDM, db.Box(0, 500, 5, 700))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_tap_1")
    assert code == 1
    assert ("fo16_tap_1 psdm at (0, 0.5): beside its own mirror, the left side breaks psdm.1 of 0.38 um over 0.5 to 0.7 um: "
            "nsdm and psdm are missing from the left side over 0.5 to 0.7 um (nsdm and psdm meet "
            "the side over 0 to 0.5, 0.7 to 5.44 um, the library's common heights are 0 to 5.44 um)") in printed


def test_welltap_class_without_taps(capsys, library):
    """fo16_tap_1 without its tap diffusion is still a tap cell by its CLASS, so its implants pass together."""
    with drawn(library, "fo16_tap_1") as (layout, cell):
        cell.shapes(layout.layer(*TAP)).clear()
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_tap_1")
    assert code == 1 and "wells: fail, 1 findings in 1 cells" in printed
    assert "fo16_tap_1 tap at (0, 0): CLASS CORE WELLTAP, yet the cell holds no tap diffusion" in printed


def test_sides_stacked_over_rows():
    assert wells.stacked(((2290, 5440),), 2, 5440) == ((2290, 8590),)
    assert wells.stacked(((0, 2410),), 3, 5440) == ((0, 2410), (8470, 13290))


# Tap reach, either side of the kit's 15 um

@pytest.mark.parametrize("pitch, words", [
    ("30.18", "n diffusion of the judged row cells lies at most 14.995 um from the nearest p tap (fo16_inv_4)"),
    ("30.19", "fo16_inv_4 diff at (0.69, 1.12): n diffusion can lie 15 um from the nearest p tap"),
    ("30.2", "fo16_inv_4 diff at (0.69, 1.12): n diffusion can lie 15.005 um from the nearest p tap, with fo16_tap_1 every 30.2 um "
             "along the row and the cell placed anywhere between two of them (LU.2: N-diff distance to P-tap must be < 15.0um)"),
])
def test_reach_by_pitch(capsys, library, pitch, words):
    code, printed = foqa(capsys, "wells", "--lib", str(library), "--tap-pitch", pitch, "fo16_inv_4")
    assert code == (0 if pitch == "30.18" else 1), printed
    assert words in printed


@pytest.mark.parametrize("boxes, x", [((14900, 14700), 15), ((15360, 15560), 15.36)])
def test_farthest_of_two_diffusions(capsys, library, boxes, x):
    """Two n diffusions of a cell that nearly fills the gap between taps, 15.315 and 15.115 um from them at
    worst, the farther drawn first and then second."""
    widen(library)
    with drawn(library, "fo16_tie_1") as (layout, cell):
        for left in boxes:
            add(layout, cell, DIFF, db.Box(left, 470, left + 100, 1000))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "--tap-pitch", "31", "fo16_tie_1")
    assert code == 1, printed
    assert (f"fo16_tie_1 diff at ({x:g}, 0.735): n diffusion can lie 15.315 um from the nearest p tap, with fo16_tap_1 every 31 um "
            "along the row") in printed
    assert "15.115" not in printed


@pytest.mark.parametrize("pitch, fits", [("30.82", True), ("30.815", False)])
def test_cell_too_wide_for_the_taps(capsys, library, pitch, fits):
    widen(library)
    with drawn(library, "fo16_tie_1") as (layout, cell):
        add(layout, cell, DIFF, db.Box(14900, 470, 15000, 1000))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "--tap-pitch", pitch, "fo16_tie_1")
    assert code == 1
    wide = f"fo16_tie_1 diff at (15, 0.735): 30.36 um wide, the cell does not fit between two fo16_tap_1 cells {pitch} um apart"
    assert (wide in printed) != fits
    assert ("fo16_tie_1 diff at (15, 0.735): n diffusion can lie 15.135 um from the nearest p tap" in printed) == fits


@pytest.mark.parametrize("gap, found", [(14995, False), (15000, True)])
def test_reach_of_the_cell_own_taps(capsys, library, gap, found):
    """A p tap at the right end of the widened cell, and n diffusion whose far end lies a gap to its left."""
    widen(library)
    tap = WIDE - 325
    with drawn(library, "fo16_tie_1") as (layout, cell):
        cell.shapes(layout.layer(*DIFF)).clear()
        cut(layout, cell, NSDM, db.Box(WIDE - 460, 380, WIDE, 1380))
        add(layout, cell, PSDM, db.Box(WIDE - 460, 380, WIDE, 1380))
        add(layout, cell, TAP, db.Box(tap, 505, tap + 190, 1255))
        add(layout, cell, DIFF, db.Box(tap - gap, 470, tap - gap + 100, 1000))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_tie_1")
    assert code == (1 if found else 0), printed
    assert ("fo16_tie_1 diff at (15.085, 0.735): n diffusion lies 15 um or more from the cell's own p taps (LU.2: N-diff distance to P-tap must be < 15.0um)" in printed) == found


def test_tap_either_way_round(capsys, library):
    """A p tap moved to the left side of its cell stands 0.45 um from the right side, where a row turned round puts it."""
    with drawn(library, "fo16_tap_1") as (layout, cell):
        cut(layout, cell, TAP, db.Box(0, 0, 460, 2000))
        add(layout, cell, TAP, db.Box(5, 505, 195, 1255))
    code, printed = foqa(capsys, "wells", "--lib", str(library), "fo16_inv_4")
    assert code == 0 and "n diffusion of the judged row cells lies at most 13.775 um from the nearest p tap" in printed


def test_worst_tap_cell_in_either_order():
    narrow, wide = ("narrow", 460, (135, 325)), ("wide", 920, (135, 785))
    for taps in ([narrow, wide], [wide, narrow]):
        assert wells.worst_reach([(100, 200)], 1000, taps, 28000) == (13905, "narrow", 0, 200)


# Inputs that can't be judged from

@pytest.mark.parametrize("pitch", ["28um", "0", "-3", "nan"])
def test_garbled_tap_pitch(capsys, library, pitch):
    code, printed = foqa(capsys, "wells", "--lib", str(library), "--tap-pitch", pitch)
    assert code == 2 and f"--tap-pitch '{pitch}' is not a positive distance in um" in printed


@pytest.mark.parametrize("case, words", [("wells_lu_garbled.tech", "the latch-up rule LU.2 gives 0 readable reaches"),
                                         ("wells_lu_missing.tech", "the latch-up rule LU.3 gives 0 readable reaches")])
def test_latch_up_rule_garbled_or_missing(capsys, library, tmp_path, case, words):
    kit = tmp_path / "sky130A"
    (kit / "libs.ref" / "sky130_fd_sc_hd" / "techlef").mkdir(parents=True)
    (kit / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef").symlink_to(HD / "techlef" / "sky130_fd_sc_hd__nom.tlef")
    (kit / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    (kit / "libs.tech" / "klayout" / "tech" / "sky130A.lyp").symlink_to(KIT / "libs.tech" / "klayout" / "tech" / "sky130A.lyp")
    (kit / "libs.tech" / "magic").mkdir(parents=True)
    shutil.copy(CASES / case, kit / "libs.tech" / "magic" / "sky130A.tech")
    code, printed = foqa(capsys, "wells", "--pdk", str(kit), "--lib", str(library))
    assert code == 2 and words in printed
