import filecmp
import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from fo16.layout import __main__ as layout
from fo16.layout import generate, stick

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sticks"
CELLS = sorted(path.stem for path in (ROOT / "fo16" / "sticks").glob("*.stick"))


def draw(tmp_path, *names, sticks=ROOT / "fo16" / "sticks"):
    out = tmp_path / "gds"
    code = layout.main(["--sticks", str(sticks), "--out", str(out), *names])
    return code, out


def test_two_builds_are_byte_equal(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    for folder in (first, second):
        assert subprocess.run([sys.executable, "-m", "fo16.layout", "--out", str(folder)], cwd=ROOT).returncode == 0
    names = sorted(path.name for path in first.iterdir())
    assert names == sorted([*(f"{cell}.gds" for cell in CELLS), "fo16.gds"])
    for name in names:
        assert filecmp.cmp(first / name, second / name, shallow=False), name


def licons_per_column(cell, row):
    """{x of a diffusion contact column: licon count}."""
    diff = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tuple(row.values["layers"]["diff"])]
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != tuple(row.values["layers"]["licon"]):
            continue
        (left, bottom), (right, top) = polygon.bounding_box()
        centre = ((left + right) / 2, (bottom + top) / 2)
        if any(one.contain(centre) for one in diff):
            key = (round(centre[0], 3), centre[1] > row.values["wells"]["nwell_bottom"])
            found[key] = found.get(key, 0) + 1
    return found


@pytest.mark.parametrize("name", ["fo16_buf_8", "fo16_buf_16", "fo16_ebufn_8", "fo16_inv_4", "fo16_schmitt_2", "fo16_tie_1"])
def test_every_diffusion_contact_has_two_cuts(tmp_path, name):
    code, out = draw(tmp_path, name)
    assert code == 0
    row = generate.load_row()
    counts = licons_per_column(gdstk.read_gds(str(out / f"{name}.gds")).cells[0], row)
    assert counts and min(counts.values()) >= 2, counts


def test_widths_are_whole_sites(tmp_path):
    code, out = draw(tmp_path)
    assert code == 0
    library = gdstk.read_gds(str(out / "fo16.gds"))
    widths = {}
    for cell in library.cells:
        boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (235, 4)]
        (left, bottom), (right, top) = boundary[0].bounding_box()
        widths[cell.name] = round(right - left, 3)
        assert round((right - left) / 0.46, 6).is_integer() and round(top - bottom, 3) == 5.44
    assert widths == {"fo16_buf_8": 2.76, "fo16_buf_16": 5.06, "fo16_ebufn_8": 4.6, "fo16_esddiode_2": 1.84, "fo16_fill_1": 0.46, "fo16_fill_4": 1.84,
                      "fo16_inv_4": 1.38, "fo16_schmitt_2": 5.52, "fo16_tap_1": 0.46, "fo16_tie_1": 1.38}


def test_widest_fingers_draw(tmp_path):
    code, out = draw(tmp_path, "widest_fingers", sticks=CASES)
    assert code == 0 and (out / "widest_fingers.gds").exists()


BAD = {
    "unknown_net": (5, "unknown net 'Q'"),
    "gate_on_contact": (4, "column 2 is a contact column, and holds the gate [Y]"),
    "missing_row": (5, "no N device row"),
    "width_not_sites": (2, "width 1.48 um is not a whole number of 0.46 um sites"),
    "unreadable": (0, "cannot read the stick file"),
    "finger_too_narrow": (5, "finger width 0.625 um"),
    "finger_too_wide": (4, "finger width 2.435 um"),
    "too_many_columns": (4, "7 columns do not fit in 1.38 um"),
    "pad_off_gap": (7, "a poly contact on track 7 comes within 0.11 um of psdm"),
    "pad_near_diffusion": (7, "the poly contact at 0,5 is closer than 0.19 um to diffusion"),
    "break_one_row": (5, "a break '|' in column 3 must stand in both rows"),
    "break_on_contact": (4, "column 2 is a contact column, and a break '|' takes a gate column"),
    "widths_for_runs": (4, "2 finger widths for 1 diffusion run"),
    "route_too_narrow": (8, "li1 width 0.15 um is under 0.17 um"),
    "label_off_pin": (9, "the label of Y at 0,6 is on no li1 of Y"),
    "li1_short": (0, "li1 of A runs into li1 of Y"),
    "pad_beside_other_gate": (6, "the pad of B sits beside A poly in column 1"),
    "gate_ends_run": (4, "the gate in column 5 has no diffusion on its right"),
    "route_past_side": (9, "column 7 is outside the cell"),
    "junction_too_wide": (4, "the junction 1.58 by 1.275 um does not fit in 1.57 by 2.43 um"),
    "junction_too_tall": (5, "the junction 1.57 by 1.435 um does not fit in 1.57 by 1.43 um"),
    "junction_off_grid": (4, "the junction 1.565 by 1.275 um is off the grid"),
    "junction_too_small": (4, "no licon fits in the junction 1.57 by 0.28 um"),
    "junction_not_pin": (4, "the junction's net DIODE is no pin"),
    "junction_no_height": (4, "a junction is 'P diode NET WIDTH HEIGHT'"),
    "route_to_junction": (6, "the N row has no devices"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_stick_stops_and_writes_nothing(tmp_path, capsys, name):
    line, words = BAD[name]
    sticks = tmp_path / "sticks"
    sticks.mkdir()
    shutil.copy(ROOT / "fo16" / "sticks" / "fo16_inv_4.stick", sticks)
    shutil.copy(CASES / f"{name}.stick", sticks)
    code, out = draw(tmp_path, "fo16_inv_4", name, sticks=sticks)
    message = capsys.readouterr().err
    assert code == 1
    where = f"{sticks / name}.stick:{line}:" if line else f"{sticks / name}.stick:"
    assert where in message, message
    assert words in message, message
    assert not out.exists()


def test_missing_stick_file(tmp_path, capsys):
    code, out = draw(tmp_path, "no_such_cell", sticks=CASES)
    assert code == 1 and "no_such_cell.stick: cannot read the stick file" in capsys.readouterr().err
    assert not out.exists()


# Junctions and fills

def test_junctions_under_their_marker(tmp_path):
    code, out = draw(tmp_path, "fo16_esddiode_2")
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / "fo16_esddiode_2.gds")).cells[0]
    junctions = boxes(cell, row, "diff")
    assert junctions == boxes(cell, row, "areaid_diode") == [(0.135, 0.47, 1.705, 1.745), (0.135, 3.695, 1.705, 4.97)]
    plate = boxes(cell, row, "li1_pin")
    assert plate == [(0.245, 0.6, 1.595, 4.835)]
    for low, high in (junctions[0][1::2], junctions[1][1::2]):
        licons = [box for box in boxes(cell, row, "licon") if low <= box[1] and box[3] <= high]
        assert len(licons) == 12
        assert all(box[0] - 0.135 >= 0.06 and 1.705 - box[2] >= 0.06 and box[1] - low >= 0.06 and high - box[3] >= 0.06 for box in licons)
        assert all(box[0] - plate[0][0] >= 0.08 and plate[0][2] - box[2] >= 0.08 for box in licons)


def test_largest_junctions_draw(tmp_path):
    code, out = draw(tmp_path, "largest_junctions", sticks=CASES)
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / "largest_junctions.gds")).cells[0]
    assert boxes(cell, row, "diff") == [(0.135, 0.47, 1.705, 1.9), (0.135, 2.54, 1.705, 4.97)]


def test_one_junction_has_its_own_plate(tmp_path):
    code, out = draw(tmp_path, "one_junction", sticks=CASES)
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / "one_junction.gds")).cells[0]
    assert boxes(cell, row, "diff") == [(0.135, 0.47, 1.705, 1.745)]
    assert boxes(cell, row, "li1_pin") == [(0.245, 0.6, 1.595, 1.61)]


FILL_LAYERS = {"nwell", "nwell_label", "pwell_pin", "pwell_label", "nsdm", "psdm", "li1", "mcon", "met1", "met1_pin", "met1_label",
               "areaid_standardc", "boundary"}


@pytest.mark.parametrize("name, width", [("fo16_fill_1", 0.46), ("fo16_fill_4", 1.84)])
def test_fill_holds_rails_wells_and_implants_alone(tmp_path, name, width):
    code, out = draw(tmp_path, name)
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / f"{name}.gds")).cells[0]
    layers = {name for name, pair in row.values["layers"].items()
              if any((shape.layer, getattr(shape, "datatype", getattr(shape, "texttype", None))) == tuple(pair) for shape in [*cell.polygons, *cell.labels])}
    assert layers == FILL_LAYERS
    assert boxes(cell, row, "nwell") == [(-0.19, 2.29, round(width + 0.19, 3), 5.63)]
    assert boxes(cell, row, "nsdm") == [(0, 0, width, 2.41)] and boxes(cell, row, "psdm") == [(0, 2.41, width, 5.44)]
    assert boxes(cell, row, "li1") == [(0, -0.265, width, 0.265), (0, 5.175, width, 5.705)]
    assert sorted(label.text for label in cell.labels) == ["VGND", "VNB", "VPB", "VPWR"]


def test_stick_reader_names_the_line():
    with pytest.raises(stick.StickError, match=r"unknown_net.stick:5: unknown net 'Q' in column 2"):
        stick.read(CASES / "unknown_net.stick")


def boxes(cell, row, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == tuple(row.values["layers"][layer]):
            (left, bottom), (right, top) = polygon.bounding_box()
            found.append((round(left, 3), round(bottom, 3), round(right, 3), round(top, 3)))
    return sorted(found)


def test_tight_break_and_run_widths(tmp_path):
    code, out = draw(tmp_path, "tight_break", sticks=CASES)
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / "tight_break.gds")).cells[0]
    diffusion = boxes(cell, row, "diff")
    lower = sorted(box for box in diffusion if box[3] < 2.41)
    upper = sorted(box for box in diffusion if box[1] > 2.41)
    assert [round(box[0] - before[2], 3) for before, box in zip(lower, lower[1:])] == [0.27]
    assert [round(box[0] - before[2], 3) for before, box in zip(upper, upper[1:])] == [0.27]
    assert [round(box[3] - box[1], 3) for box in lower] == [1.3, 0.65]
    assert [round(box[3] - box[1], 3) for box in upper] == [2.0, 1.0]


@pytest.mark.parametrize("room, fits", [(530, 2), (525, 1), (890, 3), (885, 2), (170, 1), (165, 0)])
def test_mcon_array_fills_what_fits(room, fits):
    """A 0.23 um met1 wire along an li1 strip whose length is the room left for mcons."""
    li1 = (0, 0, 170, room)
    met1 = (-30, -60, 200, room + 60)
    assert len(generate.mcon_array(li1, met1, along_x=False)) == fits


# Kit rules, as the kit's Magic tech file gives them

TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"


@functools.cache
def tech_statements():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's Magic tech file can't be read"
    return (Path(os.environ["PDK_ROOT"]) / TECH).read_text().replace("\\\n", " ").splitlines()


@functools.cache
def kit_rule(name, *layers):
    """One DRC value in um. Every statement of the rule whose first layers hold `layers` must give it."""
    found = set()
    for statement in tech_statements():
        named = re.search(r'\(([\w.]+)\)"\s*$', statement)
        if not named or named[1] != name:
            continue
        words = statement.split('"')[0].split()
        number = next((index for index, word in enumerate(words) if word.isdigit()), None)
        assert number is not None, f"no value in the kit's statement: {statement.strip()}"
        if all(layer in given.split(",") for layer, given in zip(layers, words[1:number])):
            found.add(int(words[number]))
    assert len(found) == 1, f"{' '.join((name, *layers))}: {sorted(found) or 'not found'} in {TECH}"
    return found.pop() / 1000


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    code, out = draw(tmp_path_factory.mktemp("library"))
    assert code == 0
    return {cell.name: cell for cell in gdstk.read_gds(str(out / "fo16.gds")).cells}


def on_layer(cell, row, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tuple(row.values["layers"][layer])]


def extent(polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return left, bottom, right, top


def covered(area, polygons):
    left, bottom, right, top = area
    return not gdstk.boolean(gdstk.rectangle((left, bottom), (right, top)), polygons, "not", precision=1e-4)


def encloses(polygons, cut, around, one_way):
    """`around` on every side of the cut, and `one_way` on both sides in x or in y, as Magic's
    surround and directional surround rules ask."""
    left, bottom, right, top = cut
    return (covered((left - around, bottom - around, right + around, top + around), polygons)
            and (covered((left - one_way, bottom, right + one_way, top), polygons)
                 or covered((left, bottom - one_way, right, top + one_way), polygons)))


def test_kit_rule_takes_one_value():
    assert kit_rule("poly.8", "*poly", "allfetsstd") == 0.13
    with pytest.raises(AssertionError, match=r"poly\.8: \[110, 130\]"):
        kit_rule("poly.8")
    with pytest.raises(AssertionError, match=r"nokit\.1: not found"):
        kit_rule("nokit.1")


@pytest.mark.parametrize("kit, error", [
    (None, "PDK_ROOT is not set"),
    ("nokit", "No such file"),
    ('surround pc/a *poly absence_illegal "poly overlap of poly contact < %d (licon.8)"', "no value"),
])
def test_kit_rule_fails_without_the_kit(tmp_path, monkeypatch, kit, error):
    if kit is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
        if kit != "nokit":
            (tmp_path / "nokit" / TECH).parent.mkdir(parents=True)
            (tmp_path / "nokit" / TECH).write_text(kit + "\n")
    tech_statements.cache_clear()
    kit_rule.cache_clear()
    try:
        with pytest.raises((AssertionError, OSError), match=error):
            kit_rule("licon.8")
    finally:
        tech_statements.cache_clear()
        kit_rule.cache_clear()


@pytest.mark.parametrize("area, cut, holds", [
    ((0, 0, 0.25, 0.29), (0.04, 0.06, 0.21, 0.23), True),
    ((0, 0, 0.29, 0.25), (0.06, 0.04, 0.23, 0.21), True),
    ((0, 0, 0.245, 0.29), (0.04, 0.06, 0.21, 0.23), False),
    ((0, 0, 0.25, 0.285), (0.04, 0.06, 0.21, 0.23), False),
    ((0, 0, 0.27, 0.27), (0.05, 0.05, 0.22, 0.22), False),
])
def test_encloses(area, cut, holds):
    """0.04 um around and 0.06 um one way, as licon.5a and licon.5c ask of diffusion."""
    assert encloses([gdstk.rectangle(area[:2], area[2:])], cut, 0.04, 0.06) == holds


@pytest.mark.parametrize("name", CELLS)
def test_cuts_are_the_kits_size(library, name):
    """The kit's licons and mcons come in one size, the width of licon.1 and mcon.1. A fill has no licon."""
    row = generate.load_row()
    contacted = any(on_layer(library[name], row, layer) for layer in ("diff", "tap", "poly"))
    for layer, size in (("licon", kit_rule("licon.1")), ("mcon", kit_rule("mcon.1"))):
        cuts = on_layer(library[name], row, layer)
        wrong = [(left, bottom) for cut in cuts for left, bottom, right, top in [extent(cut)]
                 if len(cut.points) != 4 or (round(right - left, 3), round(top - bottom, 3)) != (size, size)]
        assert bool(cuts) == (contacted or layer == "mcon") and not wrong, f"{layer} not {size} um square: {wrong}"


@pytest.mark.parametrize("name", CELLS)
def test_licons_are_enclosed(library, name):
    row = generate.load_row()
    cell = library[name]
    under = {
        "diff": (on_layer(cell, row, "diff"), kit_rule("licon.5a"), kit_rule("licon.5c")),
        "tap": (on_layer(cell, row, "tap"), 0, kit_rule("licon.7")),
        "poly": (on_layer(cell, row, "poly"), kit_rule("licon.8"), kit_rule("licon.8a")),
    }
    li1, strap = on_layer(cell, row, "li1"), kit_rule("li.5")
    faults = []
    for polygon in on_layer(cell, row, "licon"):
        cut = extent(polygon)
        centre = ((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2)
        layer = next((layer for layer, (polygons, _, _) in under.items() if any(one.contain(centre) for one in polygons)), None)
        if layer is None:
            faults.append(("on nothing", centre))
            continue
        polygons, around, one_way = under[layer]
        if not encloses(polygons, cut, around, one_way):
            faults.append((layer, centre))
        if not encloses(li1, cut, 0, strap):
            faults.append(("li1", centre))
    assert not faults, faults


@pytest.mark.parametrize("name", CELLS)
def test_mcons_are_enclosed(library, name):
    row = generate.load_row()
    cell = library[name]
    li1, met1 = on_layer(cell, row, "li1"), on_layer(cell, row, "met1")
    faults = [extent(cut) for cut in on_layer(cell, row, "mcon")
              if not covered(extent(cut), li1) or not encloses(met1, extent(cut), kit_rule("met1.4"), kit_rule("met1.5"))]
    assert not faults, faults


@pytest.mark.parametrize("name", CELLS)
def test_gates_stand_past_their_diffusion(library, name):
    """Poly past the diffusion by poly.8, and diffusion either side of the gate by poly.7."""
    row = generate.load_row()
    cell = library[name]
    poly, diff = on_layer(cell, row, "poly"), on_layer(cell, row, "diff")
    sources = gdstk.boolean(diff, poly, "not", precision=1e-4)
    gates = gdstk.boolean(poly, diff, "and", precision=1e-4)
    drawn = stick.read(ROOT / "fo16" / "sticks" / f"{name}.stick")
    assert len(gates) == sum(1 for device in drawn.rows.values() for entry in device.columns if entry and entry[0] == "gate")
    cap, beyond = kit_rule("poly.8", "*poly", "allfetsstd"), kit_rule("poly.7")
    faults = []
    for gate in gates:
        left, bottom, right, top = extent(gate)
        caps = [(left, bottom - cap, right, bottom), (left, top, right, top + cap)]
        sides = [(left - beyond, bottom, left, top), (right, bottom, right + beyond, top)]
        if len(gate.points) != 4 or not all(covered(area, poly) for area in caps) or not all(covered(area, sources) for area in sides):
            faults.append(extent(gate))
    assert not faults, faults


@pytest.mark.parametrize("width, cuts", [(630, 2), (965, 2), (970, 3), (1300, 3), (1305, 3), (1310, 4)])
def test_licons_along_a_finger(width, cuts):
    centres = generate.contact_rows(width)
    end, half = generate.nm(kit_rule("licon.5c")), generate.nm(kit_rule("licon.1")) // 2
    assert len(centres) == cuts
    assert centres[0] - half >= end and width - centres[-1] - half >= end


def test_licons_per_finger_width(tmp_path):
    code, out = draw(tmp_path, "tight_break", sticks=CASES)
    assert code == 0
    counts = licons_per_column(gdstk.read_gds(str(out / "tight_break.gds")).cells[0], generate.load_row())
    # fingers of 2.00 and 1.00 um above, 1.30 and 0.65 um below, either side of the break
    assert counts == {(0.26, True): 6, (0.69, True): 6, (1.21, True): 3, (1.64, True): 3,
                      (0.26, False): 3, (0.69, False): 3, (1.21, False): 2, (1.64, False): 2}


def test_pin_label_goes_on_the_largest_li1_box(tmp_path):
    code, out = draw(tmp_path, "label_largest", sticks=CASES)
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / "label_largest.gds")).cells[0]
    found = sorted((label.text, tuple(round(value, 3) for value in label.origin)) for label in cell.labels
                   if (label.layer, label.texttype) == tuple(row.values["layers"]["li1_label"]))
    # A's largest box is its route, drawn ahead of its pad; Y's is the p strap, between its n strap and its route
    assert found == [("A", (0.26, 2.38)), ("Y", (0.69, 3.97))]


def test_route_ends(tmp_path):
    code, out = draw(tmp_path, "route_ends", sticks=CASES)
    assert code == 0
    row = generate.load_row()
    cell = gdstk.read_gds(str(out / "route_ends.gds")).cells[0]
    wires = [box for box in boxes(cell, row, "met1") if 1 < box[1] < 4]
    cuts = [box for box in boxes(cell, row, "mcon") if 1 < box[1] < 4]

    # one mcon on each of the wire's points, 2,6 and 4,6, and met1.5 of met1 past each
    assert [(round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)) for box in cuts] == [(0.69, 2.21), (1.21, 2.21)]
    beyond = kit_rule("met1.5")
    assert wires == [(round(cuts[0][0] - beyond, 3), 2.095, round(cuts[1][2] + beyond, 3), 2.325)]

    # li1 of A, pad and route up to track 7, stops half its width past the track
    assert (0.09, 2.125, 0.43, 2.635) in boxes(cell, row, "li1")


def test_route_to_last_column(tmp_path):
    """Column 6 is the last that takes li1 in a 1.84 um cell; column 7 is refused (route_past_side)."""
    code, out = draw(tmp_path, "route_to_last_column", sticks=CASES)
    assert code == 0
    cell = gdstk.read_gds(str(out / "route_to_last_column.gds")).cells[0]
    assert (0.605, 0.615, 1.635, 4.985) in boxes(cell, generate.load_row(), "li1")


@pytest.mark.xfail(strict=True, reason="the generator lets poly run to the cell's side; a neighbour's pad poly 0.125 um in from "
                                      "its own side would then stand 0.125 um away, under poly.2 (0.21 um)")
def test_poly_stays_half_a_spacing_from_the_side(tmp_path):
    code, out = draw(tmp_path, "poly_to_side", sticks=CASES)
    assert code == 1
