import shutil
from pathlib import Path

import pytest

from fo16.bench import compare, spec_report
from fo16.char import corners, liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec_report"
FF = corners.corner("ff_n40C_1v95")
FF_LIB = ROOT / "lib" / "fo16__ff_n40C_1v95.lib"
TT_LIB = ROOT / "lib" / "fo16__tt_025C_1v80.lib"


# The ff Liberty's corner

def test_ff_liberty_names_its_corner():
    text = FF_LIB.read_text()
    assert liberty.corner_fields(text) == {"library": "fo16__ff_n40C_1v95", "default": "ff_n40C_1v95", "conditions": "ff_n40C_1v95",
                                           "voltage": 1.95, "temperature": -40.0, "nom_voltage": 1.95, "nom_temperature": -40.0}
    liberty.check_corner(text, "fo16__ff_n40C_1v95", FF)


@pytest.mark.parametrize("old, new, words", [
    ("nom_voltage : 1.95;", "nom_voltage : 1.8;", "nom_voltage 1.8 where ff_n40C_1v95 gives 1.95"),
    ("nom_temperature : -40.0;", "nom_temperature : 25.0;", "nom_temperature 25.0 where ff_n40C_1v95 gives -40.0"),
    ('operating_conditions ("ff_n40C_1v95")', 'operating_conditions ("tt_025C_1v80")', "conditions 'tt_025C_1v80'"),
    ("nom_voltage : 1.95;", "nom_voltage : l.95;", "nom_voltage is 'l.95', not a number"),
    ("    nom_temperature : -40.0;\n", "", "0 nom_temperature fields, not one"),
])
def test_wrong_garbled_or_missing_corner_field(old, new, words):
    text = FF_LIB.read_text()
    assert old in text
    with pytest.raises(ValueError, match=words.replace("(", r"\(")):
        liberty.check_corner(text.replace(old, new, 1), "fo16__ff_n40C_1v95", FF)


@pytest.mark.parametrize("cell, pin, output, load", [("fo16_inv_4", "A", "Y", 0.020), ("fo16_buf_16", "A", "X", 0.080)])
def test_ff_faster_than_tt_on_every_edge(cell, pin, output, load):
    """At 0.1 ns and 5 fF a unit of drive, the ff arc is faster on both edges, and read the other way, slower on both."""
    fast, typical = compare.cells_of(FF_LIB), compare.cells_of(TT_LIB)
    assert compare.slower_edges(fast, typical, cell, pin, output, load) == []
    assert compare.slower_edges(typical, fast, cell, pin, output, load) == ["rise", "fall"]


# The report of a signoff run

def test_spec_report_of_a_run(tmp_path):
    verdict, checks, rows = spec_report.read_run(CASES / "run")
    text = spec_report.text("fo16-ff", verdict, checks, rows)
    assert "Verdict: SIGNOFF PASS. Checks: spec pass, arcs pass." in text
    out = tmp_path / "fo16-ff.md"
    out.write_text(text)
    assert spec_report.spec_rows(out) == {("schmitt_vt_plus_ff", "ff"): 1.097, ("schmitt_hysteresis", "ff"): 0.298}


@pytest.mark.parametrize("case, words", [("garbled", "a row lacks one of"), ("missing", "no readable report.json")])
def test_spec_report_of_a_missing_or_garbled_run(tmp_path, case, words):
    if (CASES / case).exists():
        shutil.copytree(CASES / case, tmp_path / case)
    with pytest.raises(spec_report.ReportError, match=words):
        spec_report.read_run(tmp_path / case)
