import dataclasses
import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from foqa import cli
from foqa import kit as kits
from foqa.checks import contacts
from foqa.kit import InputError
from foqa_support import copy_library, foqa

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "foqa"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
HOST = "fo16_tie_1"  # the cell that the drawn cases go beside
FIRST_CASE = 20.0  # um; the cases sit 3 um apart from here on, well clear of the cell
CASE_PITCH = 3.0


@pytest.fixture
def library(tmp_path):
    return copy_library(tmp_path / "fo16")


def read_cases(path):
    """[(name, head words, [(layer, box in nm)])] from a case file."""
    cases = []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "case":
            cases.append((words[1], words[2:], []))
        else:
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:])
            cases[-1][2].append((words[0], db.Box(left, bottom, right, top)))
    return cases


def draw_cases(folder, cases):
    """Draws each case beside the host cell in the copy's GDS; returns {name: its origin in um}."""
    kit = kits.load(KIT)
    gds = folder / "gds" / "fo16.gds"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(HOST)
    origins = {}
    for index, (name, _, shapes) in enumerate(cases):
        x = FIRST_CASE + CASE_PITCH * index
        origins[name] = x
        for layer, box in shapes:
            cell.shapes(layout.layer(*kit.gds[layer]["drawing"])).insert(box.moved(round(x * 1000), 0))
    layout.write(str(gds))
    return origins


def run_cases(folder, case_file, report, *words):
    cases = read_cases(CASES / case_file)
    origins = draw_cases(folder, cases)
    code = cli.main(["contacts", "--lib", str(folder), *words, "-o", str(report), HOST])
    findings = json.loads(report.read_text())["checks"][0]["findings"]
    return code, cases, origins, findings


def in_case(finding, origin):
    return origin - 0.5 <= finding["x"] < origin + CASE_PITCH - 0.5 and finding["cell"] == HOST


# Single cuts, one grid step either side of each limit

CUT_CASES = read_cases(CASES / "contacts_cuts.txt")


@pytest.fixture(scope="module")
def cut_run(tmp_path_factory):
    folder = copy_library(tmp_path_factory.mktemp("cuts") / "fo16")
    return run_cases(folder, "contacts_cuts.txt", folder.parent / "report.json")


@pytest.mark.parametrize("name", [name for name, _, _ in CUT_CASES])
def test_single_cut_case(cut_run, name):
    code, cases, origins, findings = cut_run
    assert code == 1
    head, shapes = next((head, shapes) for case, head, shapes in cases if case == name)
    origin = origins[name]
    cut = next(box for layer, box in shapes if layer in ("licon1", "mcon", "via"))
    x, y = round(origin + cut.center().x / 1000, 4), round(cut.center().y / 1000, 4)
    found = [finding for finding in findings if in_case(finding, origin)]
    assert [(finding["x"], finding["y"]) for finding in found] == [(x, y)], found
    if head[0] == "finding":
        second = f"a second fits at ({round(origin + float(head[1]), 4):g}, {float(head[2]):g})"
        assert found[0]["kind"] == "finding" and found[0]["message"].endswith(second), found[0]
    else:
        assert found[0]["kind"] == "note" and found[0]["message"].endswith("no room for a second"), found[0]


# Spacings, just below and at each relaxed value

SPACING_CASES = read_cases(CASES / "contacts_spacings.txt")


@pytest.fixture(scope="module")
def spacing_run(tmp_path_factory):
    folder = copy_library(tmp_path_factory.mktemp("spacings") / "fo16")
    return run_cases(folder, "contacts_spacings.txt", folder.parent / "report.json", "--relaxed", str(CASES / "contacts_relaxed.toml"))


@pytest.mark.parametrize("name", [name for name, _, _ in SPACING_CASES])
def test_spacing_case(spacing_run, name):
    code, cases, origins, findings = spacing_run
    assert code == 0
    head = next(head for case, head, _ in cases if case == name)
    where = next(index for index, word in enumerate(head) if word in ("below", "at", "clear"))
    rule = " ".join(head[:where])
    found = [finding for finding in findings if in_case(finding, origins[name])]
    if head[where] != "below":
        assert found == []
    else:
        assert len(found) == 1 and found[0]["kind"] == "note" and found[0]["message"].endswith(f"({rule})"), found
        if len(head) > where + 1:
            assert f" {head[where + 1]} um, under the relaxed" in found[0]["message"], found[0]


def test_entries_not_measured_are_named(spacing_run):
    notes = [finding["message"] for finding in spacing_run[3] if finding["cell"] == "fo16"]
    assert notes == [f"entries of {CASES / 'contacts_relaxed.toml'} that this check does not measure: enclosure.li1_licon (li.5)"]


# The clean library

def test_clean_library_lists_its_pads_as_notes(capsys, library, tmp_path):
    code, printed = foqa(capsys, "contacts", "--lib", str(library), "-o", str(tmp_path / "report.json"))
    assert code == 0, printed
    findings = json.loads((tmp_path / "report.json").read_text())["checks"][0]["findings"]
    assert all(finding["kind"] == "note" for finding in findings)
    inv_4 = [(finding["x"], finding["y"], finding["message"]) for finding in findings if finding["cell"] == "fo16_inv_4"]
    assert sorted(inv_4) == [(0.26, 2.21, "single licon from poly to li1, no room for a second"),
                             (1.12, 2.21, "single licon from poly to li1, no room for a second")]
    assert "no relaxed values: there is no" in printed and "so only single cuts are judged" in printed


def test_clean_library_against_its_relaxed_values(capsys, library, tmp_path):
    code, printed = foqa(capsys, "contacts", "--lib", str(library), "--relaxed", str(ROOT / "fo16" / "rules.toml"),
                         "-o", str(tmp_path / "report.json"))
    assert code == 0, printed
    findings = json.loads((tmp_path / "report.json").read_text())["checks"][0]["findings"]
    assert all(finding["kind"] == "note" for finding in findings)
    assert any(finding["message"].endswith("(li.3)") for finding in findings)
    assert not any("no relaxed values" in finding["message"] for finding in findings)


def test_relaxed_values_in_the_library_folder(capsys, library):
    shutil.copy(CASES / "contacts_relaxed.toml", library / "rules.toml")
    code, printed = foqa(capsys, "contacts", "--lib", str(library), "fo16_inv_4")
    assert code == 0, printed
    assert "no relaxed values" not in printed and "under the relaxed 0.2 um of spacing.li1 (li.3)" in printed


# Inputs that can't be judged from

@pytest.mark.parametrize("case, words", [
    ("contacts_garbled.toml", "cannot read the relaxed values"),
    ("contacts_no_value.toml", "[spacing.poly] needs a rule, the kit's value and fo16's value in um"),
    ("contacts_under_kit.toml", "[spacing.poly] gives fo16 0.2 um against the kit's 0.21 um"),
    ("contacts_missing.toml", "cannot read the relaxed values"),
])
def test_relaxed_values_garbled_or_missing(capsys, library, case, words):
    code, printed = foqa(capsys, "contacts", "--lib", str(library), "--relaxed", str(CASES / case), "fo16_inv_4")
    assert code == 2 and words in printed, printed


def test_kit_without_the_via_size(tmp_path):
    kit = kits.load(KIT)
    text = kit.magic_tech.read_text().replace("squares-grid 55 150 170", "squares 55 150 170")
    (tmp_path / "nokit.tech").write_text(text)
    with pytest.raises(InputError, match="no squares-grid line under 'layer VIA1'"):
        contacts.cuts(dataclasses.replace(kit, magic_tech=tmp_path / "nokit.tech"), True)
