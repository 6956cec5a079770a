import csv
import math
import re
import subprocess
from pathlib import Path

import pytest

from fo16.bench import esd
from fo16.char import corners
from fo16.char.verilog import parse

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "fo16" / "spec" / "values.csv"
NETLIST = ROOT / "build" / "extracted" / "fo16_esddiode_2.spice"
LIBERTY = ROOT / "build" / "fo16" / "lib" / "fo16__tt_025C_1v80.lib"
TT = corners.corner("tt_025C_1v80")

# Both methods settle on one DC point, so they agree to well under a millivolt.
AGREE = 0.002


def signoff_figures(corner):
    assert VALUES.exists(), "signoff's spec table is written by make signoff, which runs before pytest"
    with open(VALUES) as handle:
        rows = {row["row"]: float(row["value"]) for row in csv.DictReader(handle) if row["where"] == corner}
    return rows["esd_clamp_up"], rows["esd_clamp_down"]


def test_dc_sweep_agrees_with_the_bench(tmp_path):
    """signoff's run of benches/esd.sp forces 1 mA; the sweep sets DIODE's voltage and finds 1 mA."""
    up, down = esd.sweep(TT, NETLIST.resolve(), tmp_path)
    bench_up, bench_down = signoff_figures("tt")
    assert abs(up - bench_up) <= AGREE, (up, bench_up)
    assert abs(down - bench_down) <= AGREE, (down, bench_down)


def test_missing_netlist(tmp_path, capsys):
    assert esd.main(["--netlist", str(tmp_path / "none.spice")]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_sweep_short_of_the_current(tmp_path):
    with pytest.raises(esd.BenchError, match="the DIODE current never rose through 0.001 A"):
        esd.crossing([1.8, 1.9, 2.0], [1e-6, 1e-5, 1e-4], esd.CURRENT, True, "the DIODE current", "A")


def test_garbled_sweep(tmp_path):
    (tmp_path / "up.txt").write_text("1.8 1e-6\n1.9 one\n")
    with pytest.raises(esd.BenchError, match="cannot read the up sweep"):
        esd.read(tmp_path / "up.txt", "up")


# DIODE's capacitance against the junction model

# The kit's diode models at tt: the area and sidewall terms of the p+ to nwell and the n+ to pwell junction,
# each cj (F/um2) or cjsw (F/um), grading m and built-in potential (V)
PDIODE = {"area": (0.0007408e-12, 0.34629, 0.6587), "side": (9.88e-11 * 1e-6 * 0.0007408 / 7.3802e-4, 0.29781, 0.7418)}
NDIODE = {"area": (0.00135e-12, 0.44, 0.729), "side": (3.6001e-11 * 1e-6, 0.0009, 0.2)}
AREA, PERIMETER = 1.57 * 1.275, 2 * (1.57 + 1.275)


def depletion_charge(cj, grading, potential, reverse):
    """Charge of a junction term from zero to a reverse bias, the integral of cj / (1 + V / pb)^m."""
    return cj * potential / (1 - grading) * ((1 + reverse / potential) ** (1 - grading) - 1)


def junction_capacitance(vdd):
    """Charge over swing of DIODE from VGND to VPWR: the n+ junction's reverse bias grows from 0 to vdd while
    the p+ junction's falls from vdd to 0."""
    charge = 0.0
    for model in (PDIODE, NDIODE):
        for term, size in (("area", AREA), ("side", PERIMETER)):
            cj, grading, potential = model[term]
            charge += depletion_charge(cj * size, grading, potential, vdd)
    return charge / vdd


def wiring(netlist):
    """The extracted capacitors on DIODE, in F."""
    return sum(float(value) for name, first, second, value in re.findall(r"^(C\S+) (\S+) (\S+) (\S+)$", netlist.read_text(), re.M)
               if "DIODE" in (first, second))


def test_diode_capacitance_against_the_junction_model():
    assert LIBERTY.exists(), "the Liberty is built by make lib"
    cell = next(group for group in parse(LIBERTY.read_text()).all("cell") if group.args[0] == "fo16_esddiode_2")
    pin = next(group for group in cell.all("pin") if group.args[0] == "DIODE")
    hand = (junction_capacitance(TT.vdd) + wiring(NETLIST)) * 1e12
    # The model's temperature terms move its capacitance by under 1% between 25 and 30 C.
    for name in ("rise_capacitance", "fall_capacitance"):
        assert float(pin.attributes[name]) == pytest.approx(hand, rel=0.03), (name, hand)


# The bench's own figures on ideal cells, with the temperature, supply and cell that signoff puts in front of
# a deck. The ideal cells need none of the kit's models.

BENCH = ROOT / "benches" / "esd.sp"
CASES = ROOT / "tests" / "cases" / "esd"
THERMAL = 0.025693  # kT/q at 25 C, in V


def bench(tmp_path, case):
    title, _, body = BENCH.read_text().partition("\n")
    deck = tmp_path / "esd.sp"
    deck.write_text("\n".join([title, ".temp 25", ".param vdd=1.8", f'.include "{CASES / case}"', body]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_bench_against_the_diode_equation(tmp_path):
    """Ideal junctions of 1e-15 A at their nominal 25 C: kT/q ln(1 mA / Is) = 0.7099 V each way, and no leakage to speak of."""
    found = bench(tmp_path, "clamps.spice")
    assert sorted(found) == ["down_1ma_v", "leak_na", "up_1ma_v"]
    drop = THERMAL * math.log(1e-3 / 1e-15)
    assert found["up_1ma_v"] == pytest.approx(drop, abs=0.002)
    assert found["down_1ma_v"] == pytest.approx(drop, abs=0.002)
    assert found["leak_na"] < 0.01


@pytest.mark.parametrize("case", ["leaks_more_low.spice", "leaks_more_high.spice"])
def test_bench_gives_the_larger_leakage(tmp_path, case):
    assert bench(tmp_path, case)["leak_na"] == pytest.approx(1.8, rel=0.01)


def test_bench_with_a_missing_junction(tmp_path):
    """1 mA forced into DIODE breaks the other junction down at 11.7 V, 9.9 V above VPWR."""
    assert bench(tmp_path, "no_up.spice")["up_1ma_v"] == pytest.approx(11.7 - 1.8, abs=0.05)


def test_bench_with_diode_shorted_to_vgnd(tmp_path):
    """1 ohm to VGND takes the 1 mA, so DIODE sits a millivolt off VGND either way."""
    found = bench(tmp_path, "shorted.spice")
    assert found["down_1ma_v"] == pytest.approx(0.001, abs=1e-4)
    assert found["up_1ma_v"] == pytest.approx(0.001 - 1.8, abs=1e-4)
    assert found["leak_na"] > 1e9
