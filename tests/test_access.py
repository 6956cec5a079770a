import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from fo16.layout import __main__ as layout
from fo16.layout import access, generate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "access"
CELLS = sorted(path.stem for path in (ROOT / "fo16" / "sticks").glob("*.stick"))
ROW = generate.load_row()
HEIGHT = ROW.values["height"]


def draw(folder, *names, sticks=CASES):
    assert layout.main(["--sticks", str(sticks), "--out", str(folder), *names]) == 0
    return folder


def shape(layer, box):
    number, datatype = ROW.values["layers"][layer]
    return gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype)


def label(layer, text, place):
    number, texttype = ROW.values["layers"][layer]
    return gdstk.Label(text, place, layer=number, texttype=texttype)


def case_cell(name="case", width=1.38, li1=(), met1=(), mcons=(), labels=(), boundary=True):
    """A cell with rails, built shape by shape; boxes are (left, bottom, right, top) and labels (text, place) on li1."""
    cell = gdstk.Cell(name)
    if boundary:
        cell.add(shape("boundary", (0, 0, width, HEIGHT)))
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        cell.add(shape("met1", (0, y - 0.48, width, y + 0.48)), label("met1_label", net, (width / 2, y)))
    for box in li1:
        cell.add(shape("li1", box))
    for box in met1:
        cell.add(shape("met1", box))
    for box in mcons:
        cell.add(shape("mcon", box))
    for text, place in labels:
        cell.add(label("li1_label", text, place))
    return cell


def write(path, *cells):
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


# Pin access on drawn sticks

def test_inverter_matches_hand_count(tmp_path):
    found = access.pin_access(draw(tmp_path, "two_pads") / "two_pads.gds", ROW)
    assert found.points["A"] == [(0.23, 2.21), (1.15, 2.21)]

    # The strap holds an mcon from y = 0.70 to 4.90; the flat pad keeps 0.14 from the rails from 0.735 to 4.705.
    assert found.points["Y"] == [(0.69, round(0.17 + 0.34 * k, 2)) for k in range(2, 14)]
    assert found.fewest == "A" and found.short == []


def test_one_landing_point_is_short_and_two_pass(tmp_path, capsys):
    out = draw(tmp_path, "one_pad", "two_pads")
    found = access.pin_access(out / "one_pad.gds", ROW)
    assert found.points["A"] == [(0.23, 2.21)]
    assert found.short == ["A"]
    assert access.main([str(out / "one_pad.gds")]) == 1
    assert "A: 1  short  (0.23, 2.21)" in capsys.readouterr().out
    assert access.main([str(out / "two_pads.gds")]) == 0


@pytest.mark.parametrize("name, counts, fewest", [("one_then_three", {"A": 1, "B": 3}, "A"),
                                                  ("three_then_one", {"A": 3, "B": 1}, "B")])
def test_fewest_is_named_both_ways(tmp_path, name, counts, fewest):
    found = access.pin_access(draw(tmp_path, name) / f"{name}.gds", ROW)
    assert {pin: len(points) for pin, points in found.points.items()} == counts
    assert found.fewest == fewest
    assert found.short == [fewest]


# Landing rules on one crossing

X, Y = 0.69, 2.21
FULL = (0.48, HEIGHT - 0.48)
MCON_BOX = (X - 0.085, Y - 0.085, X + 0.085, Y + 0.085)

LANDING = {
    "li1 just holds the mcon": ([MCON_BOX], [], 1),
    "li1 5 nm short": ([(X - 0.085, Y - 0.085, X + 0.08, Y + 0.085)], [], 0),
    "met1 above and below at flat pad spacing": ([MCON_BOX], [(0, Y + 0.255, 1.38, FULL[1]), (0, FULL[0], 1.38, Y - 0.255)], 1),
    "met1 above and below 5 nm closer": ([MCON_BOX], [(0, Y + 0.25, 1.38, FULL[1]), (0, FULL[0], 1.38, Y - 0.25)], 0),
    "met1 left at turned pad spacing": ([MCON_BOX], [(0, FULL[0], X - 0.255, FULL[1])], 1),
    "met1 right at turned pad spacing": ([MCON_BOX], [(X + 0.255, FULL[0], 1.38, FULL[1])], 1),
    "met1 left 5 nm closer": ([MCON_BOX], [(0, FULL[0], X - 0.25, FULL[1])], 0),
    "met1 both sides, no way out": ([MCON_BOX], [(0, FULL[0], X - 0.255, FULL[1]), (X + 0.255, FULL[0], 1.38, FULL[1])], 0),
    "met1 off a corner at spacing": ([MCON_BOX], [(X + 0.245, Y + 0.215, X + 0.445, Y + 0.415)], 1),
    "met1 off a corner too close": ([MCON_BOX], [(X + 0.2, Y + 0.2, X + 0.4, Y + 0.4)], 0),
}


@pytest.mark.parametrize("case", sorted(LANDING))
def test_landing_rules(tmp_path, case):
    li1, met1, count = LANDING[case]
    path = write(tmp_path / "case.gds", case_cell(li1=li1, met1=met1, labels=[("A", (X, Y))]))
    assert access.pin_access(path, ROW).points["A"] == [(X, Y)] * count


def test_both_pieces_of_a_pin_count(tmp_path):
    pieces = [(0.145, Y - 0.085, 0.315, Y + 0.085), (1.065, Y - 0.085, 1.235, Y + 0.085)]
    path = write(tmp_path / "case.gds", case_cell(li1=pieces, labels=[("A", (0.23, Y)), ("A", (1.15, Y))]))
    assert access.pin_access(path, ROW).points == {"A": [(0.23, Y), (1.15, Y)]}


# Inputs that can't be measured

def test_missing_and_garbled_gds(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    truncated = tmp_path / "truncated.gds"
    whole = write(tmp_path / "whole.gds", case_cell(li1=[MCON_BOX], labels=[("A", (X, Y))]))
    truncated.write_bytes(whole.read_bytes()[:200])
    for path in (tmp_path / "missing.gds", garbled, truncated):
        with pytest.raises(access.AccessError, match=path.name):
            access.pin_access(path, ROW)
        assert access.main([str(path)]) == 2
    assert access.main([str(whole), str(garbled)]) == 2
    assert "garbled.gds" in capsys.readouterr().err


def test_no_boundary(tmp_path):
    path = write(tmp_path / "case.gds", case_cell(li1=[MCON_BOX], labels=[("A", (X, Y))], boundary=False))
    with pytest.raises(access.AccessError, match="0 prBoundary"):
        access.pin_access(path, ROW)
    assert access.main([str(path)]) == 2


def test_label_without_li1(tmp_path):
    path = write(tmp_path / "case.gds", case_cell(li1=[MCON_BOX], labels=[("A", (X, Y)), ("B", (1.15, Y))]))
    with pytest.raises(access.AccessError, match=r"label B at \(1.15, 2.21\) has no li1"):
        access.pin_access(path, ROW)
    assert access.main([str(path)]) == 2


def test_two_pins_on_one_li1(tmp_path):
    path = write(tmp_path / "case.gds", case_cell(li1=[MCON_BOX], labels=[("A", (X, Y)), ("B", (X, Y + 0.05))]))
    with pytest.raises(access.AccessError, match="carries the labels A and B"):
        access.pin_access(path, ROW)


def test_row_without_access_values(tmp_path):
    row = tmp_path / "row.toml"
    row.write_text((ROOT / "fo16" / "row.toml").read_text().replace("[access]", "[access_elsewhere]"))
    path = write(tmp_path / "case.gds", case_cell(li1=[MCON_BOX], labels=[("A", (X, Y))]))
    with pytest.raises(access.AccessError, match="access"):
        access.pin_access(path, generate.load_row(row))
    assert access.main(["--row", str(row), str(path)]) == 2


def test_library_file_needs_a_cell_name(tmp_path, capsys):
    first = case_cell("first", li1=[MCON_BOX], labels=[("A", (X, Y))])
    second = case_cell("second", li1=[(X - 0.085, Y - 0.085, X + 0.545, Y + 0.085)], labels=[("A", (X, Y))])
    path = write(tmp_path / "library.gds", first, second)
    with pytest.raises(access.AccessError, match="2 cells"):
        access.pin_access(path, ROW)
    with pytest.raises(access.AccessError, match="no cell third"):
        access.pin_access(path, ROW, cell="third")
    assert access.pin_access(path, ROW, cell="second").points["A"] == [(X, Y), (1.15, Y)]
    assert access.main([str(path)]) == 1
    printed = capsys.readouterr().out
    assert "first\n  A: 1  short" in printed and "second\n  A: 2" in printed


def test_command_line_runs_as_a_module(tmp_path):
    out = draw(tmp_path, "one_then_three")
    run = subprocess.run([sys.executable, "-m", "fo16.layout.access", str(out / "one_then_three.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    assert "fewest: A with 1 of 2" in run.stdout


# mcons per connection

def test_kit_rule():
    assert access.l1m1_rule() == access.ViaRule(cut=170, pitch=(360, 360), below=(0, 0), above=(60, 30))


def test_rule_that_cannot_be_read(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(access.AccessError, match="PDK_ROOT is not set"):
        access.l1m1_rule()
    other = tmp_path / "other.tlef"
    other.write_text("VIARULE M1M2_PR GENERATE\n  LAYER met1 ;\nEND M1M2_PR\n")
    with pytest.raises(access.AccessError, match="no VIARULE L1M1_PR"):
        access.l1m1_rule(other)
    cut_short = tmp_path / "cut_short.tlef"
    cut_short.write_text("VIARULE L1M1_PR GENERATE\n  LAYER li1 ;\n  ENCLOSURE 0 0 ;\n  LAYER met1 ;\nEND L1M1_PR\n")
    with pytest.raises(access.AccessError, match="needs li1 and met1 enclosures"):
        access.l1m1_rule(cut_short)
    with pytest.raises(access.AccessError, match="cannot read"):
        access.l1m1_rule(tmp_path / "missing.tlef")


RULE = access.ViaRule(cut=170, pitch=(360, 360), below=(0, 0), above=(60, 30))
STRAP = (0.605, 1.0, 0.775, 1.53)
ALONG = (0.605, 1.0, 1.135, 1.17)


def cut(x, y):
    return (x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# Two cuts along a strap need 0.53 of li1 and 0.65 of met1 with its 0.06 ends; one needs less either way.
FILL = {
    "two fit up, one drawn": (STRAP, (0.575, 0.94, 0.805, 1.59), [cut(0.69, 1.085)], 1, 2),
    "two fit up, two drawn": (STRAP, (0.575, 0.94, 0.805, 1.59), [cut(0.69, 1.085), cut(0.69, 1.445)], 2, 2),
    "met1 5 nm short of two": (STRAP, (0.575, 0.945, 0.805, 1.59), [cut(0.69, 1.085)], 1, 1),
    "two fit across, one drawn": (ALONG, (0.545, 0.97, 1.195, 1.2), [cut(0.69, 1.085)], 1, 2),
    "met1 5 nm short across": (ALONG, (0.55, 0.97, 1.195, 1.2), [cut(0.69, 1.085)], 1, 1),
}


@pytest.mark.parametrize("case", sorted(FILL))
def test_mcons_that_fit(tmp_path, case):
    li1, met1, cuts, drawn, fits = FILL[case]
    path = write(tmp_path / "case.gds", case_cell(li1=[li1], met1=[met1], mcons=cuts))
    assert access.mcon_fill(path, ROW, rule=RULE) == [access.Connection("case", li1, drawn, fits)]


def test_rails_are_left_out(tmp_path):
    rail_cuts = [cut(0.23 + 0.46 * step, y) for step in range(3) for y in (-0.18, 0.18)]
    path = write(tmp_path / "case.gds", case_cell(li1=[(0, -0.265, 1.38, 0.265)], mcons=rail_cuts))
    assert access.mcon_fill(path, ROW, rule=RULE) == []


def test_overlap_not_a_rectangle(tmp_path):
    """An L of li1 under a square of met1: two cuts fit up the strap or along the arm, one is drawn."""
    ell = [(0.605, 1.0, 0.775, 1.53), (0.605, 1.36, 1.135, 1.53)]
    path = write(tmp_path / "case.gds", case_cell(li1=ell, met1=[(0.5, 0.9, 1.2, 1.6)], mcons=[cut(0.69, 1.085)]))
    assert access.mcon_fill(path, ROW, rule=RULE) == [access.Connection("case", (0.605, 1.0, 1.135, 1.53), 1, 2)]
    assert access.main(["--mcons", str(path)]) == 1


def test_command_line_reports_a_short_connection(tmp_path, capsys):
    li1, met1, cuts, _, _ = FILL["two fit up, one drawn"]
    pin = (X - 0.085, Y - 0.085, 1.235, Y + 0.085)
    path = write(tmp_path / "case.gds", case_cell(li1=[li1, pin], met1=[met1], mcons=cuts, labels=[("A", (X, Y))]))
    assert access.main([str(path)]) == 0
    assert access.main(["--mcons", str(path)]) == 1
    assert "mcons (0.605, 1) to (0.775, 1.53): 1 drawn, 2 fit  short" in capsys.readouterr().out


# The library as drawn

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("gds"), *CELLS, sticks=ROOT / "fo16" / "sticks")


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_lands_twice(library, name):
    found = access.pin_access(library / f"{name}.gds", ROW)
    assert found.short == [], {pin: found.points[pin] for pin in found.short}


@pytest.mark.parametrize("name", CELLS)
def test_every_connection_holds_what_fits(library, name):
    short = [connection for connection in access.mcon_fill(library / f"{name}.gds", ROW) if connection.short]
    assert short == []
