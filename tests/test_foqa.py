import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from foqa import cli
from foqa_support import copy_library, edit_macro, foqa

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "foqa"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


# The clean library and the report

@pytest.mark.parametrize("check", ["lefgds", "grid"])
def test_clean_library_passes(capsys, library, tmp_path, check):
    code, printed = foqa(capsys, check, "--lib", str(library), "-o", str(tmp_path / "report.json"))
    assert code == 0, printed
    assert f"{check}: pass, 0 findings in 10 cells" in printed
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["exit"] == 0 and report["not_run"] == []
    assert [entry["status"] for entry in report["checks"]] == ["pass"]
    assert {entry["kind"] for entry in report["inputs"]} == {"technology LEF", "lef", "gds", "liberty", "cdl"}
    assert all(len(entry.get("sha256", "x" * 64)) == 64 for entry in report["inputs"])


def test_finding_in_the_report(capsys, library, tmp_path):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", "SIZE 1.385 BY 5.440")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "-o", str(tmp_path / "report.json"))
    assert code == 1
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["exit"] == 1 and report["checks"][0]["status"] == "fail"
    assert report["checks"][0]["findings"] == [{"check": "grid", "cell": "fo16_tie_1", "layer": "SIZE", "x": 1.385, "y": 5.44,
                                                "message": "width 1.385 um is not a whole number of fo16site sites (0.46 um)", "kind": "finding"}]
    assert "fo16_tie_1 SIZE at (1.385, 5.44): width 1.385 um is not a whole number of fo16site sites (0.46 um)" in printed


# Inputs that can't be judged from

def test_lef_cut_short(capsys, library):
    shutil.copy(CASES / "cut_short.lef", library / "lef" / "fo16.lef")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library))
    assert code == 2
    assert "fo16.lef does not end with END LIBRARY, so it may be cut short" in printed


def test_lef_garbled(capsys, library):
    shutil.copy(CASES / "garbled.lef", library / "lef" / "fo16.lef")
    code, printed = foqa(capsys, "grid", "--lib", str(library))
    assert code == 2 and "KLayout cannot read" in printed


@pytest.mark.parametrize("case, words", [
    ("missing_cell.cdl", "1 cells of the LEF are not in the CDL: fo16_tie_1"),
    ("pin_differs.cdl", "fo16_inv_4: the LEF has the pins A VGND VNB VPB VPWR Y, the CDL A VGND VNB VPB VPWR Z"),
])
def test_views_differ(capsys, library, case, words):
    shutil.copy(CASES / case, library / "cdl" / "fo16.cdl")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library))
    assert code == 2 and words in printed
    assert "lefgds: not run, the error above stopped the run before any check" in printed


def test_cut_list_says_what_it_left_out(capsys, library, tmp_path):
    """Nine cells missing from the CDL: eight are named, the ninth is counted, and the report holds all nine."""
    shutil.copy(CASES / "one_cell.cdl", library / "cdl" / "fo16.cdl")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "-o", str(tmp_path / "report.json"))
    assert code == 2
    assert ("9 cells of the LEF are not in the CDL: fo16_buf_16 fo16_buf_8 fo16_ebufn_8 fo16_esddiode_2 fo16_fill_1 fo16_fill_4 "
            "fo16_schmitt_2 fo16_tap_1 and 1 more") in printed
    details = json.loads((tmp_path / "report.json").read_text())["error_details"]
    assert details == ["9 cells of the LEF are not in the CDL: fo16_buf_16 fo16_buf_8 fo16_ebufn_8 fo16_esddiode_2 fo16_fill_1 fo16_fill_4 "
                       "fo16_schmitt_2 fo16_tap_1 fo16_tie_1"]


def test_cut_differences_are_all_in_the_report(capsys, library, tmp_path):
    """Eleven differences: ten are given, the eleventh is counted, and the report holds all eleven."""
    shutil.copy(CASES / "every_pin_differs.cdl", library / "cdl" / "fo16.cdl")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "-o", str(tmp_path / "report.json"))
    assert code == 2 and "; and 1 more differences, every one in the report's error_details" in printed
    details = json.loads((tmp_path / "report.json").read_text())["error_details"]
    assert len(details) == 11 and details[0] == "1 cells of the CDL are not in the LEF: fo16_spare_1"
    assert "fo16_tie_1: the LEF has the pins HI LO VGND VNB VPB VPWR, the CDL HI LO Q VGND VPB VPWR" in details


def test_gds_missing_or_cut_short(capsys, library):
    gds = library / "gds" / "fo16.gds"
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    code, printed = foqa(capsys, "grid", "--lib", str(library))
    assert code == 2 and "fo16.gds does not end with an ENDLIB record, so it is cut short" in printed
    gds.unlink()
    code, printed = foqa(capsys, "grid", "--lib", str(library))
    assert code == 2 and "has no gds file" in printed


def test_kit_that_does_not_exist(capsys, library, tmp_path):
    code, printed = foqa(capsys, "grid", "--pdk", str(tmp_path / "nokit"), "--lib", str(library))
    assert code == 2 and f"no kit at {tmp_path / 'nokit'}: the folder does not exist" in printed


def test_cell_the_library_does_not_hold(capsys, library):
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_tbuf_8")
    assert code == 2
    assert ("the library fo16 holds no cell fo16_tbuf_8; its cells are fo16_buf_16 fo16_buf_8 fo16_ebufn_8 fo16_esddiode_2 fo16_fill_1 "
            "fo16_fill_4 fo16_inv_4 fo16_schmitt_2 fo16_tap_1 fo16_tie_1") in printed


def test_a_crash_is_an_error(capsys, library, monkeypatch):
    def broken(*args):
        raise ZeroDivisionError("division by zero")
    monkeypatch.setattr(cli.CHECKS["grid"], "check", broken)
    code, printed = foqa(capsys, "grid", "--lib", str(library))
    assert code == 2 and "grid: error, the check crashed: ZeroDivisionError" in printed


# lefgds, one grid step either side of its limits

def test_pin_one_grid_step_past_its_label(capsys, library):
    edit_macro(library, "fo16_inv_4", "RECT 0.090 2.125 0.430 2.295", "RECT 0.090 2.125 0.435 2.295")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_inv_4")
    assert code == 1
    assert "fo16_inv_4 li1 at (0.2625, 2.21): PIN A on li1 is not covered by GDS pin shapes of li1 labelled A" in printed


def test_size_against_boundary(capsys, library):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", "SIZE 1.840 BY 5.440")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_tie_1")
    assert code == 1 and "SIZE 1.84 by 5.44 at (0.0, 0.0) differs from the GDS boundary 1.38 by 5.44 at (0.0, 0.0)" in printed


def test_metal_under_no_pin_or_obs(capsys, library):
    edit_macro(library, "fo16_inv_4", "        RECT 0.175 2.955 0.345 5.175 ;\n", "")
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_inv_4")
    assert code == 1 and "fo16_inv_4 li1 at (0.26, 4.065): li1 of the GDS lies under no PIN or OBS of the LEF" in printed


def test_well_pin_with_its_label_outside(capsys, library):
    """VPB's label moved from the top rail down to the n diffusion, off the nwell."""
    gds = library / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("fo16_buf_8")
    index = layout.find_layer(64, 5)
    for shape in list(cell.shapes(index).each()):
        cell.shapes(index).erase(shape)
    cell.shapes(index).insert(db.Text("VPB", 1380, 1000))
    layout.write(str(gds))
    code, printed = foqa(capsys, "lefgds", "--lib", str(library), "fo16_buf_8")
    assert code == 1 and "PIN VPB on nwell holds no GDS label VPB of nwell" in printed


# grid, one grid step either side of its limits

@pytest.mark.parametrize("size, found", [("1.385", True), ("1.840", False)])
def test_width_against_sites(capsys, library, size, found):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", f"SIZE {size} BY 5.440")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "fo16_tie_1")
    assert code == (1 if found else 0), printed
    assert ("is not a whole number of fo16site sites" in printed) == found


def test_height_against_the_site(capsys, library):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", "SIZE 1.380 BY 5.435")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "fo16_tie_1")
    assert code == 1 and "height 5.435 um is not the fo16site site's 5.44 um" in printed


@pytest.mark.parametrize("right, found", [("0.432", True), ("0.435", False)])
def test_lef_point_against_the_grid(capsys, library, right, found):
    edit_macro(library, "fo16_inv_4", "RECT 0.090 2.125 0.430 2.295", f"RECT 0.090 2.125 {right} 2.295")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "fo16_inv_4")
    assert code == (1 if found else 0), printed
    assert ("LEF point (0.432, 2.295) is off the 0.005 um grid" in printed) == found


def test_gds_point_against_the_grid(capsys, library):
    gds = library / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("fo16_inv_4")
    cell.shapes(layout.layer(67, 20)).insert(db.Box(1001, 1000, 1200, 1200))
    cell.shapes(layout.layer(67, 20)).insert(db.Box(1000, 2000, 1200, 2200))
    layout.write(str(gds))
    code, printed = foqa(capsys, "grid", "--lib", str(library), "fo16_inv_4")
    assert code == 1 and "GDS point at (1.001, 1.0) is off the 0.005 um grid" in printed
    assert "(1.0, 2.0)" not in printed


@pytest.mark.parametrize("pair, text, kind", [
    ((67, 5), True, "text"), ((68, 16), False, "pin or label shape"), ((122, 16), False, "pin or label shape")])
def test_off_grid_name_or_marker_is_a_note(capsys, library, pair, text, kind):
    """A label, or a shape on a pin-marker layer, goes to no mask, so one off the grid is a note. The test above has the
    same shape on li1 as a finding."""
    gds = library / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("fo16_inv_4")
    shapes = cell.shapes(layout.layer(*pair))
    shapes.insert(db.Text("A", db.Trans(1001, 1000))) if text else shapes.insert(db.Box(1001, 1000, 1200, 1200))
    layout.write(str(gds))
    code, printed = foqa(capsys, "grid", "--lib", str(library), "fo16_inv_4")
    assert code == 0 and f"note: fo16_inv_4 {pair[0]}/{pair[1]} at (1.001, 1): GDS {kind} at (1.001, 1.0) is off the 0.005 um grid, on no mask" in printed


# A baseline accepts earlier findings, each with its reason

def baseline(tmp_path, library, capsys, reason):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", "SIZE 1.385 BY 5.440")
    foqa(capsys, "grid", "--lib", str(library), "-o", str(tmp_path / "earlier.json"))
    earlier = json.loads((tmp_path / "earlier.json").read_text())
    for finding in earlier["checks"][0]["findings"]:
        if reason is not None:
            finding["reason"] = reason
    (tmp_path / "baseline.json").write_text(json.dumps(earlier))
    return tmp_path / "baseline.json"


def test_baseline_accepts_its_findings(capsys, library, tmp_path):
    path = baseline(tmp_path, library, capsys, "the tie is drawn one grid step wide on purpose")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "--baseline", str(path), "-o", str(tmp_path / "now.json"))
    assert code == 0, printed
    assert "grid: pass, 0 findings in 10 cells, 1 accepted by the baseline" in printed
    now = json.loads((tmp_path / "now.json").read_text())
    assert now["checks"][0]["findings"][0]["accepted"] == "the tie is drawn one grid step wide on purpose"


def test_baseline_lets_new_findings_through(capsys, library, tmp_path):
    path = baseline(tmp_path, library, capsys, "accepted")
    edit_macro(library, "fo16_inv_4", "SIZE 1.380 BY 5.440", "SIZE 1.380 BY 5.435")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "--baseline", str(path))
    assert code == 1 and "height 5.435 um is not the fo16site site's 5.44 um" in printed


def test_baseline_entry_that_no_longer_matches(capsys, library, tmp_path):
    path = baseline(tmp_path, library, capsys, "accepted")
    edit_macro(library, "fo16_tie_1", "SIZE 1.385 BY 5.440", "SIZE 1.380 BY 5.440")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "--baseline", str(path))
    assert code == 0
    assert "baseline: no longer found: fo16_tie_1 SIZE at (1.385, 5.44): width 1.385 um is not a whole number" in printed


def test_baseline_without_reasons_or_garbled(capsys, library, tmp_path):
    path = baseline(tmp_path, library, capsys, None)
    code, printed = foqa(capsys, "grid", "--lib", str(library), "--baseline", str(path))
    assert code == 2 and "accepts 1 findings with no reason beside them" in printed
    path.write_text("{not json")
    code, printed = foqa(capsys, "grid", "--lib", str(library), "--baseline", str(path))
    assert code == 2 and "cannot read the baseline" in printed
