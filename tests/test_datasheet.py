from pathlib import Path

import pytest

from fo16.bench import datasheet
from fo16.char.verilog import Group, LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

SLEWS, LOADS = "0.05, 0.2, 0.4", "0.004, 0.016, 0.04"
ROWS = ["0.10, 0.20, 0.40", "0.30, 0.70, 1.10", "0.50, 1.30, 1.70"]


def table(slews=SLEWS, loads=LOADS, rows=ROWS):
    return Group("cell_rise", ["delay_3x3"], {"index_1": [[slews]], "index_2": [[loads]], "values": [rows]})


# Lookup

def test_bilinear_by_hand():
    """0.1 ns is a third of the way from 0.05 to 0.2 ns, and 10 fF half way from 4 to 16 fF."""
    expected = 0.10 * 2 / 3 * 1 / 2 + 0.30 * 1 / 3 * 1 / 2 + 0.20 * 2 / 3 * 1 / 2 + 0.70 * 1 / 3 * 1 / 2
    assert expected == pytest.approx(0.26667, abs=1e-5)
    assert datasheet.at(table(), 0.1, 0.010) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load, expected", [
    (0.05, 0.004, 0.10), (0.4, 0.004, 0.50), (0.05, 0.04, 0.40), (0.4, 0.04, 1.70), (0.2, 0.016, 0.70),
])
def test_corners_of_the_table(slew, load, expected):
    assert datasheet.at(table(), slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load, expected", [
    (0.0501, 0.016, 0.20 + 0.0001 / 0.15 * 0.50),
    (0.3999, 0.016, 1.30 - 0.0001 / 0.2 * 0.60),
    (0.2, 0.00401, 0.30 + 0.00001 / 0.012 * 0.40),
    (0.2, 0.03999, 1.10 - 0.00001 / 0.024 * 0.40),
])
def test_just_inside(slew, load, expected):
    assert datasheet.at(table(), slew, load) == pytest.approx(expected)


@pytest.mark.parametrize("slew, load, words", [
    (0.0499, 0.016, "the slew 0.0499 lies outside 0.05 to 0.4"),
    (0.4001, 0.016, "the slew 0.4001 lies outside 0.05 to 0.4"),
    (0.2, 0.00399, "the load 0.00399 lies outside 0.004 to 0.04"),
    (0.2, 0.04001, "the load 0.04001 lies outside 0.004 to 0.04"),
])
def test_just_outside(slew, load, words):
    with pytest.raises(LibertyError, match=words):
        datasheet.at(table(), slew, load)


@pytest.mark.parametrize("group", [
    table(rows=ROWS[:2]),
    table(rows=[ROWS[0], "0.30, 0.70", ROWS[2]]),
    table(slews="0.2, 0.05, 0.4"),
    table(loads="0.004, 0.004, 0.04"),
    table(slews="0.05"),
    table(loads="0.004, 0.016, garbled"),
    Group("cell_rise", ["delay_3x3"], {"index_1": [[SLEWS]], "values": [ROWS]}),
    Group("cell_rise", ["delay_3x3"], {"index_1": [[SLEWS]], "index_2": [[LOADS]]}),
], ids=["two_rows", "short_row", "slews_unsorted", "loads_repeated", "one_slew", "garbled_load", "no_index_2", "no_values"])
def test_bad_table(group):
    with pytest.raises(LibertyError):
        datasheet.at(group, 0.1, 0.010)


# Liberty files

def test_timing_rise_and_fall():
    """Unequal tables by hand: rise 266.7 ps and fall 383.3 ps at 0.1 ns and 10 fF."""
    found = datasheet.timing(CASES / "lib" / "fo16__tt_025C_1v80.lib")
    assert found["rise"] == pytest.approx(266.667, abs=1e-3)
    assert found["fall"] == pytest.approx(383.333, abs=1e-3)
    assert found["capacitance"] == pytest.approx(4.2)


@pytest.mark.parametrize("case, words", [
    ("no_cell_fall", "has no cell_fall"),
    ("short_row", "not a table of 3 slews by 3 loads"),
    ("small_table", "the load 0.01 lies outside 0.004 to 0.008"),
    ("cut_short", "expected"),
])
def test_bad_liberty(case, words):
    with pytest.raises(LibertyError, match=words):
        datasheet.timing(CASES / case / "fo16__tt_025C_1v80.lib")


# Thresholds from signoff's values.csv

def test_thresholds():
    assert datasheet.thresholds(CASES / "values.csv") == {"tt": (1.0412, 0.7521, 0.2891), "ss": (0.9634, 0.6977, 0.2657)}


@pytest.mark.parametrize("case, words", [
    ("values_no_vt_minus_ss.csv", "holds 0 rows schmitt_vt_minus_ss at ss"),
    ("values_twice.csv", "holds 2 rows schmitt_vt_plus_tt at tt"),
    ("values_not_a_number.csv", "schmitt_hysteresis at tt is 'n/a'"),
])
def test_bad_thresholds(case, words):
    with pytest.raises(ValueError, match=words):
        datasheet.thresholds(CASES / case)


# Written text

def write(tmp_path, values="values.csv", lib="lib", ff="fo16-ff.md"):
    """The ss case Liberty stands in for the ff one, whose timing is only read."""
    out = tmp_path / "sheet.md"
    code = datasheet.main(["--values", str(CASES / values), "--lib", str(CASES / lib), "--out", str(out), "--ff", str(CASES / ff),
                           "--ff-lib", str(CASES / "lib" / "fo16__ss_100C_1v60.lib")])
    return code, out.read_text() if out.exists() else ""


def test_written_text(tmp_path):
    code, text = write(tmp_path)
    assert code == 0
    lines = text.splitlines()
    assert "| tt, 1.80 V, 25 C | 1.041 | at most 1.17 | 0.752 | at least 0.63 | 0.289 |" in lines
    assert "| ss, 1.60 V, 100 C | 0.963 | at most 1.04 | 0.698 | at least 0.56 | 0.266 |" in lines
    assert "| ff, 1.95 V, -40 C | 1.097 | at most 1.2675 | 0.799 | at least 0.6825 | 0.298 |" in lines
    assert ("Read from the Liberty files at 0.1 ns input slew and 10 fF: tt and ss as built, and ff as committed in `lib/`, since "
            "only `make corners` builds it.") in lines
    assert "| tt | 266.7 | 383.3 | 4.20 |" in lines
    assert "| ss | 400.0 | 575.0 | 3.90 |" in lines and "| ff | 400.0 | 575.0 | 3.90 |" in lines


@pytest.mark.parametrize("values, lib, words", [
    ("values_no_vt_minus_ss.csv", "lib", "schmitt_vt_minus_ss"),
    ("missing.csv", "lib", "No such file"),
    ("values.csv", "no_cell_fall", "has no cell_fall"),
    ("values.csv", "missing", "No such file"),
])
def test_nothing_written_on_error(tmp_path, capsys, values, lib, words):
    code, text = write(tmp_path, values, lib)
    assert code == 1 and text == ""
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("ff, words", [
    ("fo16-ff_no_vt_minus.md", "holds no schmitt_vt_minus_ff at ff"),
    ("fo16-ff_not_a_number.md", "schmitt_hysteresis at ff is 'n/a', not a number"),
    ("missing.md", "make corners writes it"),
])
def test_ff_run_missing_or_garbled(tmp_path, capsys, ff, words):
    code, text = write(tmp_path, ff=ff)
    assert code == 1 and text == ""
    assert words in capsys.readouterr().err
