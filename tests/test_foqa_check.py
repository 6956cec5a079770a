import json
import os
from pathlib import Path

import pytest

from foqa_support import copy_library, edit_macro, foqa

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "foqa"
HD = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
ORDER = ["lefgds", "grid", "wells", "pins", "contacts", "abut"]


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


def test_every_check_in_one_report(capsys, library, tmp_path):
    code, printed = foqa(capsys, "check", "--lib", str(library), "-j", "2", "--folder", str(tmp_path / "abut"), "-o", str(tmp_path / "report.json"))
    assert code == 0, printed
    report = json.loads((tmp_path / "report.json").read_text())
    assert [check["name"] for check in report["checks"]] == ORDER
    assert all(check["status"] == "pass" and len(check["cells"]) == 10 for check in report["checks"])
    # abut takes its sample unless --pairs all; 1,600 covers all 210 of fo16's junctions
    assert any("210" in finding["message"] for finding in report["checks"][-1]["findings"] if finding["kind"] == "note")


def test_worst_exit_code_and_the_check_that_could_not_run(capsys, library, tmp_path):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", "SIZE 1.385 BY 5.440")
    (tmp_path / "garbled.toml").write_text("[spacing.li3\nvalue = 0.20\n")
    code, printed = foqa(capsys, "check", "--lib", str(library), "--relaxed", str(tmp_path / "garbled.toml"), "fo16_tie_1",
                         "-j", "2", "--folder", str(tmp_path / "abut"), "-o", str(tmp_path / "report.json"))
    assert code == 2, printed
    report = json.loads((tmp_path / "report.json").read_text())
    statuses = {check["name"]: check["status"] for check in report["checks"]}
    assert statuses["grid"] == "fail" and statuses["contacts"] == "error"
    assert [check["cells"] for check in report["checks"]] == [["fo16_tie_1"]] * len(ORDER)
    assert "contacts: error," in printed and "grid: fail, 1 findings in 1 cells" in printed


def test_findings_alone_give_exit_1(capsys, library, tmp_path):
    edit_macro(library, "fo16_tie_1", "SIZE 1.380 BY 5.440", "SIZE 1.385 BY 5.440")
    code, printed = foqa(capsys, "check", "--lib", str(library), "fo16_tie_1", "-j", "2", "--folder", str(tmp_path / "abut"))
    assert code == 1, printed


def test_kit_library_runs_to_the_end(capsys, tmp_path):
    """Every check over the kit's hd, abut on a fixed sample of 400 junctions, with the tap cell chosen by rule."""
    code, printed = foqa(capsys, "check", "--lib", str(HD), "--seed", "1", "--count", "400",
                         "-j", "2", "--folder", str(tmp_path / "abut"), "-o", str(tmp_path / "hd.json"))
    assert code in (0, 1), printed
    report = json.loads((tmp_path / "hd.json").read_text())
    notes = [entry["message"] for entry in report["checks"][-1]["findings"] if entry["kind"] == "note"]
    assert any(note.startswith("tap cell sky130_fd_sc_hd__tap_1: of the 11 cells of CLASS CORE WELLTAP, 9 are one row high with an n tap "
                               "in the nwell and a p tap outside it, and sky130_fd_sc_hd__tap_1 is the narrowest (0.46 um), first by name "
                               "of 4 as narrow") for note in notes), notes
    assert [check["name"] for check in report["checks"]] == ORDER
    assert all(check["status"] in ("pass", "fail") for check in report["checks"]), printed
