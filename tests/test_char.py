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


def stage(name):
    return Cell(name, PORTS, ("A",), ("Y",), (), (("Y", "A"),))


def task(name, tmp_path, arc=True):
    cell = stage(name)
    netlist = CASES / f"{name}.spice"
    ports = characterise.netlist_ports(netlist, cell)
    found = logic.arcs(cell.inputs, cell.functions)[0] if arc else None
    return characterise.Task(cell, TT, netlist, ports, found), tmp_path / name


@pytest.fixture(scope="module")
def slower(tmp_path_factory):
    """Both switch stages at tt: one with the slower rise, one with the slower fall."""
    work = tmp_path_factory.mktemp("char")
    cells = [stage("rise_slower"), stage("fall_slower")]
    netlists = {cell.name: CASES / f"{cell.name}.spice" for cell in cells}
    return characterise.characterise(cells, [TT], netlists, work, 2)[TT.name]


def rc(ohms, load_pf):
    """R times C, in ns, for a stage of 10 fF of its own."""
    return ohms * (10e-15 + load_pf * 1e-12) * 1e9


@pytest.mark.parametrize("name, up, down", [("rise_slower", 20e3, 10e3), ("fall_slower", 10e3, 20e3)])
def test_switch_stage_against_rc(slower, name, up, down):
    arc = slower[name]["arcs"][0]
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
def test_load_axis_ends_where_the_slower_edge_reaches_1v5_ns(slower, name, slow, fast):
    arc = slower[name]["arcs"][0]
    assert arc["slews"][0] == pytest.approx(0.01) and arc["slews"][-1] == pytest.approx(1.5)
    assert arc["loads"][0] == pytest.approx(0.0005)
    assert arc["loads"][-1] == pytest.approx(1.5 / math.log(4) / 20e3 * 1e3 - 0.010, rel=0.01)
    assert arc["tables"][slow][0][-1] == pytest.approx(1.5, rel=0.01)
    assert arc["tables"][fast][0][-1] == pytest.approx(0.75, rel=0.02)


def test_pin_capacitance_is_the_capacitor(slower):
    caps = slower["rise_slower"]["pins"]["A"]
    # The integral of the input current loses up to 1% at the corners of a 17 ps ramp.
    assert caps["rise_capacitance"] == pytest.approx(0.005, rel=0.02)
    assert caps["fall_capacitance"] == pytest.approx(0.005, rel=0.02)


def test_energy_of_a_cycle_is_cv2(slower):
    """The supply charges the stage's own 10 fF once a cycle; the load's CV2 and the 1 Mohm leak are taken out."""
    tables = slower["rise_slower"]["arcs"][0]["tables"]
    for i in (0, 3, 6):
        for j in (0, 3, 6):
            assert tables["rise_power"][i][j] + tables["fall_power"][i][j] == pytest.approx(0.010 * VDD ** 2, rel=0.02)


def test_leakage_is_v2_over_r(slower):
    for entry in slower["rise_slower"]["leakage"]:
        assert entry["value"] == pytest.approx(VDD ** 2 / 1e6 * 1e9, rel=0.001)
    assert [entry["when"] for entry in slower["rise_slower"]["leakage"]] == ["!A", "A"]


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
