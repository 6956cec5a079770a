import math
import shutil
from pathlib import Path

import pytest

from fo16.char import __main__ as char_main
from fo16.char import characterise, corners, decks, liberty, logic
from fo16.schematics.cells import Cell

CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = corners.corner("tt_025C_1v80")
VDD = TT.vdd
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
TRI = Cell("tri_switch", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE_B"), ("Z",), (), (("Z", "A"),), (("Z", "TE_B"),))


def stage(name, function="A"):
    return Cell(name, PORTS, ("A",), ("Y",), (), (("Y", function),))


def task(name, tmp_path, arc=True):
    cell = stage(name)
    netlist = CASES / f"{name}.spice"
    ports = characterise.netlist_ports(netlist, cell)
    found = logic.arcs(cell.inputs, cell.functions)[0] if arc else None
    return characterise.Task(cell, TT, netlist, ports, found), tmp_path / name


@pytest.fixture(scope="module")
def stages(tmp_path_factory):
    """The switch stages at tt: a slower rise, a slower fall, an inverter and a three-state stage."""
    work = tmp_path_factory.mktemp("char")
    cells = [stage("rise_slower"), stage("fall_slower"), stage("inverting", "!A"), TRI]
    netlists = {cell.name: CASES / f"{cell.name}.spice" for cell in cells}
    return characterise.characterise(cells, [TT], netlists, work, 2)[TT.name]


def rc(ohms, load_pf):
    """R times C, in ns, for a stage of 10 fF of its own."""
    return ohms * (10e-15 + load_pf * 1e-12) * 1e9


@pytest.mark.parametrize("name, up, down", [("rise_slower", 20e3, 10e3), ("fall_slower", 10e3, 20e3)])
def test_switch_stage_against_rc(stages, name, up, down):
    arc = stages[name]["arcs"][0]
    tables = arc["tables"]
    assert arc["sense"] == "positive_unate"
    for j, load in enumerate(arc["loads"]):
        # The ramp is 17 ps long, which moves the 50% points of a 0.1 ns RC by well under 2%.
        assert tables["cell_rise"][0][j] == pytest.approx(math.log(2) * rc(up, load), rel=0.02)
        assert tables["cell_fall"][0][j] == pytest.approx(math.log(2) * rc(down, load), rel=0.02)
        assert tables["rise_transition"][0][j] == pytest.approx(math.log(4) * rc(up, load), rel=0.02)
        assert tables["fall_transition"][0][j] == pytest.approx(math.log(4) * rc(down, load), rel=0.02)


@pytest.mark.parametrize("name, slow, fast", [("rise_slower", "rise_transition", "fall_transition"),
                                              ("fall_slower", "fall_transition", "rise_transition")])
def test_load_axis_ends_where_the_slower_edge_reaches_1v5_ns(stages, name, slow, fast):
    arc = stages[name]["arcs"][0]
    assert arc["slews"][0] == pytest.approx(0.01) and arc["slews"][-1] == pytest.approx(1.5)
    assert arc["loads"][0] == pytest.approx(0.0005)
    assert arc["loads"][-1] == pytest.approx(1.5 / math.log(4) / 20e3 * 1e3 - 0.010, rel=0.01)
    assert arc["tables"][slow][0][-1] == pytest.approx(1.5, rel=0.01)
    assert arc["tables"][fast][0][-1] == pytest.approx(0.75, rel=0.02)


def test_inverting_stage_against_rc(stages):
    arc = stages["inverting"]["arcs"][0]
    tables = arc["tables"]
    assert arc["sense"] == "negative_unate"
    for j, load in enumerate(arc["loads"]):
        assert tables["cell_rise"][0][j] == pytest.approx(math.log(2) * rc(20e3, load), rel=0.02)
        assert tables["cell_fall"][0][j] == pytest.approx(math.log(2) * rc(10e3, load), rel=0.02)


def window(slower_ohms):
    """The window of the first table point: the ramp, 0.3 ns and seven times the slower edge's slew."""
    tr = decks.SLEWS[0] / 0.6
    return 3e-10 + tr + 7 * math.log(4) * slower_ohms * (10e-15 + decks.LIGHTEST)


@pytest.mark.parametrize("name, rise, fall", [
    # Rin (1 Mohm) draws from the input while A is high, over the rise window and half of each ramp
    ("rise_slower", 5e-15 + (window(20e3) + decks.SLEWS[0] / 1.2) / 1e6, 5e-15 - decks.SLEWS[0] / 1.2 / 1e6),
    ("fall_slower", 5e-15 - decks.SLEWS[0] / 1.2 / 1e6, 5e-15 + (window(20e3) + decks.SLEWS[0] / 1.2) / 1e6),
    ("inverting", 5e-15, 5e-15),
])
def test_pin_capacitance_by_edge(stages, name, rise, fall):
    caps = stages[name]["pins"]["A"]
    # The integral of the input current loses up to 1% at the corners of a 17 ps ramp.
    assert caps["rise_capacitance"] == pytest.approx(rise * 1e12, rel=0.015)
    assert caps["fall_capacitance"] == pytest.approx(fall * 1e12, rel=0.015)


def leak(ohms):
    return VDD ** 2 / ohms * 1e9


@pytest.mark.parametrize("name, figures", [
    ("rise_slower", {"!A": leak(10e6), "A": leak(10e6) + leak(1e6)}),
    ("fall_slower", {"!A": leak(10e6) + leak(1e6), "A": leak(10e6)}),
    ("tri_switch", {"!A&!TE_B": leak(100e6), "!A&TE_B": leak(100e6), "A&!TE_B": 0.0, "A&TE_B": leak(100e6)}),
])
def test_leakage_by_state(stages, name, figures):
    found = {entry["when"]: entry["value"] for entry in stages[name]["leakage"]}
    assert list(found) == list(figures)
    for when, value in figures.items():
        assert found[when] == pytest.approx(value, rel=0.001, abs=0.01)


JUNCTION = Cell("series_junction", ("DIODE", "VGND", "VNB", "VPB", "VPWR"), ("DIODE",), ())


@pytest.fixture(scope="module")
def junction(tmp_path_factory):
    work = tmp_path_factory.mktemp("junction")
    return characterise.characterise([JUNCTION], [TT], {JUNCTION.name: CASES / "series_junction.spice"}, work, 2)[TT.name]["series_junction"]


def test_leakage_behind_a_tiny_series_resistance(junction):
    """1 Gohm from DIODE to VGND: read at VPWR's and DIODE's sources, rounding would add about 860 nW."""
    found = {entry["when"]: entry["value"] for entry in junction["leakage"]}
    assert found["!DIODE"] == pytest.approx(0.0, abs=1e-6)
    assert found["DIODE"] == pytest.approx(leak(1e9), rel=0.001)


def test_capacitance_behind_a_tiny_series_resistance(junction):
    caps = junction["pins"]["DIODE"]
    assert caps["rise_capacitance"] == pytest.approx(0.005, rel=0.02)
    assert caps["fall_capacitance"] == pytest.approx(0.005, rel=0.02)


def test_kit_junctions_give_one_charge_both_ways(tmp_path):
    """The charge over a swing is the same up and down. Read over the nanosecond that DIODE holds at 1.8 V,
    the kit's junctions gave 6% less on the rising edge, the rounding of their series resistance's current."""
    cell = Cell("kit_junctions", JUNCTION.ports, ("DIODE",), ())
    caps = characterise.characterise([cell], [TT], {cell.name: CASES / "kit_junctions.spice"}, tmp_path, 2)[TT.name]["kit_junctions"]["pins"]["DIODE"]
    assert caps["rise_capacitance"] == pytest.approx(caps["fall_capacitance"], rel=0.015)


def energies(name, slew):
    """Hand figures, in fJ, of each edge's energy from VPWR less leakage and, on a rising output, the load's CV2.

    The stage's own 10 fF is charged from VPWR on the rising edge only. In fall_slower, Rin feeds the input
    from VPWR during each ramp, half of it in a rising ramp less than the standing current that the window
    takes off. In the inverter, Cpwr (2 fF from A to VPWR) charges from VPWR while A falls and gives its
    charge back while A rises.
    """
    own, tr = 10e-15 * VDD ** 2, slew * 1e-9 / 0.6
    ramp = VDD ** 2 * tr / 2 / 1e6
    return {"rise_slower": (own, 0.0), "fall_slower": (own + ramp, -ramp),
            "inverting": (own + 2e-15 * VDD ** 2, -2e-15 * VDD ** 2)}[name]


@pytest.mark.parametrize("name, up", [("rise_slower", 20e3), ("fall_slower", 10e3), ("inverting", 20e3)])
def test_energy_of_each_edge(stages, name, up):
    arc = stages[name]["arcs"][0]
    tables = arc["tables"]
    # A switch closes between two time points, so the integral of its current can be off by half a step of it.
    step = VDD * (VDD / up) * decks.MAX_STEP / 2
    for i in range(7):
        for j in (0, 3):
            rise, fall = energies(name, arc["slews"][i])
            assert tables["rise_power"][i][j] == pytest.approx(rise * 1e12, abs=step * 1e12)
            assert tables["fall_power"][i][j] == pytest.approx(fall * 1e12, abs=step * 1e12)


def test_three_state_stage(stages):
    """tri_switch against hand figures: Z = A while TE_B is low, through 1.2 kohm up and 0.8 kohm down."""
    entry = stages["tri_switch"]
    arcs = {arc["pin"]: arc for arc in entry["arcs"]}
    enable = arcs["TE_B"]
    assert enable["kind"] == "three_state" and enable["sense"] == "negative_unate"
    assert arcs["A"]["sense"] == "positive_unate" and arcs["A"]["side"] == {"TE_B": 0}

    # Cm (0.5 fF) moves by twice the swing while TE_B enables a rising Z; while TE_B disables, Z floats and
    # follows it through Cm over the last 1.75 V of its swing. Figures in fF and ps.
    held = 10 + decks.LIGHTEST * 1e15 + 0.5
    caps = entry["pins"]["TE_B"]
    assert caps["fall_capacitance"] * 1e3 == pytest.approx(4 + 2 * 0.5, rel=0.01)
    assert caps["rise_capacitance"] * 1e3 == pytest.approx(4 + 0.5 * (1 - 0.5 * 1.75 / VDD / held), rel=0.01)
    assert entry["pins"]["A"]["rise_capacitance"] * 1e3 == pytest.approx(3, rel=0.01)

    # Z held off and forced through its swing: Cz and Cm
    floating = entry["floating"]["Z"]["capacitance"]
    assert floating["rise_capacitance"] * 1e3 == pytest.approx(10.5, rel=0.01)
    assert floating["fall_capacitance"] * 1e3 == pytest.approx(10.5, rel=0.01)

    # The enable switches close 0.4722 of the ramp after TE_B's midpoint, once Cm has pushed Z down from where it
    # floated. A switch acts at a time point, so the delay may be off by up to one time step.
    tables = enable["tables"]
    tr = enable["slews"][0] * 1e3 / 0.6
    wait = (1.75 / VDD - 0.5) * tr
    for j, load in enumerate(enable["loads"]):
        total = 10.5 + load * 1e3
        start = 0.5 * 1.75 / total
        step = min(max(min(decks.TARGET_SLEW * 1e12 * load / enable["loads"][-1] / 10, tr / 8), 1), 10)
        assert tables["cell_rise"][0][j] * 1e3 == pytest.approx(wait + 1.2 * total * math.log((VDD + start) / (VDD / 2)), abs=step)
        assert tables["cell_fall"][0][j] * 1e3 == pytest.approx(wait + 0.8 * total * math.log((VDD - start) / (VDD / 2)), abs=step)
        assert tables["rise_transition"][0][j] * 1e3 == pytest.approx(math.log(4) * 1.2 * total, rel=0.02)
        assert tables["fall_transition"][0][j] * 1e3 == pytest.approx(math.log(4) * 0.8 * total, rel=0.02)

    # The output is held, so the driver's current stops when TE_B passes 0.05 V, before its midpoint. The
    # switch opens between two time points, at most an eighth of the ramp or 10 ps apart.
    for i, slew in enumerate(enable["slews"]):
        tr = slew * 1e3 / 0.6
        for name in ("cell_rise", "cell_fall"):
            assert enable["disable"][name][i][3] * 1e3 == pytest.approx(-(0.5 - 0.05 / VDD) * tr, rel=0.03, abs=min(tr / 8, decks.MAX_STEP * 1e12))


def test_lightest_load_just_too_slow(tmp_path):
    one, folder = task("too_slow", tmp_path)
    with pytest.raises(characterise.CharError, match=r"too_slow A to Y at tt_025C_1v80: the output slew is 1\.6\d* ns at the lightest load"):
        characterise.table(one, folder)


def test_lightest_load_just_fast_enough(tmp_path):
    one, folder = task("just_fast_enough", tmp_path)
    arc = characterise.table(one, folder)
    assert arc["loads"][0] == pytest.approx(0.0005)
    assert arc["loads"][-1] == pytest.approx(1.5 / math.log(4) / 100e3 * 1e3 - 0.010, rel=0.02)


def test_output_level_just_past_its_bound(tmp_path):
    one, folder = task("low_too_high", tmp_path, arc=False)
    with pytest.raises(characterise.CharError, match=r"low_too_high at tt_025C_1v80, !A: Y is at 0\.2 V, where Y = A gives 0"):
        characterise.static(one, folder)


def test_output_level_just_inside_its_bound(tmp_path):
    one, folder = task("low_high_enough", tmp_path, arc=False)
    found = characterise.static(one, folder)
    assert len(found["leakage"]) == 2


def test_measure_that_never_triggers(tmp_path):
    one, folder = task("stuck", tmp_path)
    with pytest.raises(characterise.CharError, match="did not trigger"):
        characterise.table(one, folder)


@pytest.mark.parametrize("name, words", [
    ("missing", "cannot read the extracted netlist"),
    ("garbled", "holds no whole .subckt garbled"),
    ("wrong_ports", "has the ports A B VGND VNB VPB VPWR Y"),
])
def test_bad_netlist(name, words):
    with pytest.raises(characterise.CharError, match=words):
        characterise.netlist_ports(CASES / f"{name}.spice", stage(name))


def test_ngspice_error_leaves_no_liberty(tmp_path, capsys, monkeypatch):
    """A run through the command line: a failed ngspice run ends with exit 1, and no Liberty file, old or new."""
    extracted, out = tmp_path / "extracted", tmp_path / "lib"
    extracted.mkdir()
    out.mkdir()
    shutil.copy(CASES / "unknown_model.spice", extracted)
    (out / "fo16__tt_025C_1v80.lib").write_text("library (old) { }\n")
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO unknown_model\n  SIZE 1.380 BY 5.440 ;\nEND unknown_model\n")
    monkeypatch.setattr(char_main, "BY_NAME", {"unknown_model": stage("unknown_model")})
    code = char_main.main(["unknown_model", "--corner", "tt_025C_1v80", "--extracted", str(extracted), "--lef", str(lef),
                           "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not any(out.iterdir())


def test_liberty_of_a_cell_with_no_logic():
    tap = Cell("tap", ("VGND", "VPWR"))
    text = liberty.text("lib", TT, [tap], {"tap": 2.5024}, {})
    assert 'cell ("tap")' in text and "area : 2.502400;" in text
    assert 'pg_pin ("VGND")' in text and "related_bias_pin" not in text and "pin (" not in text.replace("pg_pin (", "")


def test_liberty_needs_every_area():
    with pytest.raises(ValueError, match="no MACRO tap"):
        liberty.text("lib", TT, [Cell("tap", ("VGND", "VPWR"))], {}, {})


def test_corner_names():
    assert corners.corner("ss_100C_1v60") == corners.Corner("ss_100C_1v60", "ss", 100.0, 1.6)
    assert corners.corner("ff_n40C_1v95").temp == -40.0
    with pytest.raises(ValueError):
        corners.corner("nokit_025C_1v80")


def test_slew_axis():
    assert decks.SLEWS[0] == pytest.approx(0.01e-9) and decks.SLEWS[-1] == pytest.approx(1.5e-9)


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        corners.corner("tt_025C_1v80").models


# The kit's start-up file

def test_runs_log_the_kit_hs_mode(tmp_path):
    one, folder = task("low_high_enough", tmp_path, arc=False)
    characterise.static(one, folder)
    assert "Compatibility modes selected: hs a" in (folder / "static.log").read_text()


def kit_copy(tmp_path, startup):
    """A PDK_ROOT whose combined models are the kit's own and whose ngspice start-up file is given, or missing."""
    tech = tmp_path / "pdk" / "sky130A" / "libs.tech"
    (tech / "ngspice").mkdir(parents=True)
    (tech / "combined").symlink_to(TT.models.parent)
    if startup is not None:
        (tech / "ngspice" / "spinit").write_text(startup)
    return tmp_path / "pdk"


@pytest.mark.parametrize("startup, words", [
    (None, "cannot read the kit's ngspice start-up file"),
    ("* nokit start-up\nset ng_nomodcheck\n", "without the hsa compatibility mode"),
])
def test_missing_or_other_startup_file(tmp_path, monkeypatch, startup, words):
    one, folder = task("low_high_enough", tmp_path, arc=False)
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, startup)))
    with pytest.raises(characterise.CharError, match=words):
        characterise.static(one, folder)
