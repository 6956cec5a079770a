import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fo16.bench import compare, spec_report
from fo16.bench.datasheet import at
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


# The ff Liberty against a transient of its own, with the kit's ngspice start-up file

SCHMITT = ROOT / "build" / "extracted" / "fo16_schmitt_2.spice"
RAMP_START, EDGE_WINDOW = 0.2, 6.0  # ns


def heavy_corner(tmp_path, slew):
    """fo16_schmitt_2 A to X at ff, a straight ramp whose 20% to 80% time is the slew into the table's last load,
    in ps: delays 50% to 50% and output slews 20% to 80%, rising and falling."""
    assert SCHMITT.exists(), "the extracted netlist is written by make extract, which runs before pytest"
    shutil.copy(corners.startup(), tmp_path / ".spiceinit")
    cell = compare.cells_of(FF_LIB)["fo16_schmitt_2"]
    output = next(pin for pin in cell.all("pin") if pin.args[0] == "X")
    timing = output.all("timing")[0]
    load = max(float(word) for word in timing.all("cell_rise")[0].attributes["index_2"][0][0].split(","))

    ports = re.search(r"(?m)^\.subckt fo16_schmitt_2 (.*)$", SCHMITT.read_text())[1].split()
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "A": "a", "X": "x"}
    vdd, ramp = FF.vdd, slew / 0.6
    rise, fall = RAMP_START, RAMP_START + ramp + EDGE_WINDOW
    end = fall + ramp + EDGE_WINDOW
    deck = [f"* fo16_schmitt_2 at ff, {slew} ns into {load} pF", f'.lib "{FF.models}" ff', f'.include "{SCHMITT}"', f".temp {FF.temp:g}",
            f"vpwr vpwr 0 {vdd:g}", f"vin a 0 pwl(0 0 {rise}n 0 {rise + ramp}n {vdd:g} {fall}n {vdd:g} {fall + ramp}n 0)",
            f"x1 {' '.join(nodes[port] for port in ports)} fo16_schmitt_2", f"cload x 0 {load}p", ".control", "set num_threads=1",
            f"tran 1p {end}n 0 2p",
            f"meas tran cell_rise trig v(a) val={vdd / 2:g} rise=1 targ v(x) val={vdd / 2:g} rise=1",
            f"meas tran cell_fall trig v(a) val={vdd / 2:g} fall=1 targ v(x) val={vdd / 2:g} fall=1",
            f"meas tran rise_transition trig v(x) val={0.2 * vdd:g} rise=1 targ v(x) val={0.8 * vdd:g} rise=1",
            f"meas tran fall_transition trig v(x) val={0.8 * vdd:g} fall=1 targ v(x) val={0.2 * vdd:g} fall=1",
            ".endc", ".end", ""]
    (tmp_path / "heavy.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "heavy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and "Compatibility modes selected: hs a" in done.stdout, done.stdout + done.stderr
    found = {name: float(value) * 1e12 for name, value in re.findall(r"^(\w+)\s+=\s+(\S+) targ", done.stdout, re.M)}
    assert len(found) == 4, done.stdout
    return {name: (at(timing.all(name)[0], slew, load) * 1e3, value) for name, value in found.items()}, load


def test_ff_schmitt_heaviest_load_against_ngspice(tmp_path):
    """The specification's 5% or 2 ps at 0.01 ns into the last load, where the kit's hsa mode matters most."""
    figures, load = heavy_corner(tmp_path, 0.01)
    misses = {name: pair for name, pair in figures.items() if abs(pair[0] - pair[1]) > max(0.05 * pair[1], 2.0)}
    assert not misses, f"at {load * 1e3:g} fF, (Liberty, ngspice) in ps: {misses}"
