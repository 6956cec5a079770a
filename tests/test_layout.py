import filecmp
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


@pytest.mark.parametrize("name", ["fo16_buf_8", "fo16_ebufn_8", "fo16_inv_4", "fo16_schmitt_2", "fo16_tie_1"])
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
    assert widths == {"fo16_buf_8": 2.76, "fo16_ebufn_8": 4.6, "fo16_inv_4": 1.38, "fo16_schmitt_2": 5.52, "fo16_tap_1": 0.46, "fo16_tie_1": 1.38}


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
