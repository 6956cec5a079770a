import json
import os
from collections import Counter
from pathlib import Path

import pytest

from foqa import cli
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


# The kit's hd: one run of every check, abut on a fixed sample, which the tests below read

@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    """Every check over the kit's hd, abut on a fixed sample of 400 junctions, with the tap cell chosen by rule."""
    folder = tmp_path_factory.mktemp("hd")
    code = cli.main(["check", "--lib", str(HD), "--seed", "1", "--count", "400", "-j", "2", "--folder", str(folder / "abut"),
                     "-o", str(folder / "hd.json")])
    assert code in (0, 1)
    report = json.loads((folder / "hd.json").read_text())
    return {check["name"]: check for check in report["checks"]} | {"notes": report["notes"], "order": [check["name"] for check in report["checks"]]}


def kinds(check):
    return Counter(finding["kind"] for finding in check["findings"])


def test_hd_runs_to_the_end(hd):
    assert hd["order"] == ORDER
    assert all(hd[name]["status"] in ("pass", "fail") and len(hd[name]["cells"]) == 437 for name in ORDER)
    assert any("9 cells with no signal pin have no Liberty" in note for note in hd["notes"])
    notes = [entry["message"] for entry in hd["abut"]["findings"] if entry["kind"] == "note"]
    assert any(note.startswith("tap cell sky130_fd_sc_hd__tap_1: of the 11 cells of CLASS CORE WELLTAP, 9 are one row high with an n tap "
                               "in the nwell and a p tap outside it, and sky130_fd_sc_hd__tap_1 is the narrowest (0.46 um), first by name "
                               "of 4 as narrow") for note in notes), notes


def test_hd_pins_held_to_its_marks(hd):
    """hd marks each pin with a pin shape at its label: one note, and no pin off the drawn metal of its net."""
    findings = hd["lefgds"]["findings"]
    assert [entry["message"][:94] for entry in findings if entry["kind"] == "note"] == [
        "the library's pin-shape convention, read from 435 of its 437 cells with pins on routing layers"]
    assert not any("reaches off the drawn" in entry["message"] or "not covered by GDS pin shapes" in entry["message"] for entry in findings)
    assert sorted((entry["cell"], entry["message"].split(" has")[0]) for entry in findings if "against the library's convention" in entry["message"]) == [
        ("sky130_fd_sc_hd__dfbbp_1", "PIN RESET_B"), ("sky130_fd_sc_hd__xor3_4", "PIN VGND"), ("sky130_fd_sc_hd__xor3_4", "PIN VPWR")]


def test_hd_grid_keeps_heights_and_notes_text(hd):
    findings = hd["grid"]["findings"]
    assert sorted(entry["cell"] for entry in findings if entry["kind"] == "finding") == [
        "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
        "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4"]
    assert all(entry["message"].endswith("on no mask") for entry in findings if entry["kind"] == "note") and kinds(hd["grid"])["note"] == 13


def test_hd_sides_are_notes(hd):
    """No side of hd breaks a width, spacing or overlap rule beside the common heights or its own mirror."""
    assert kinds(hd["wells"])["finding"] == 0
    assert sum("breaks no width, spacing or overlap rule" in entry["message"] for entry in hd["wells"]["findings"]) == 155


def test_hd_contacts(hd):
    ebufn_8 = [finding for finding in hd["contacts"]["findings"] if finding["cell"] == "sky130_fd_sc_hd__ebufn_8"
               and finding["message"].startswith("single licon from diff to li1")]
    assert any(finding["kind"] == "finding" for finding in ebufn_8) and any(finding["kind"] == "note" for finding in ebufn_8)
