import json
from pathlib import Path

import pytest

from fo16.bench import kit_sim, versus

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "versus"
KIT = "sky130_fd_sc_hd__"


# The nearest hd cell

@pytest.mark.parametrize("cell, candidates, chosen", [
    ("fo16_buf_16", ["buf_12", "buf_16"], "buf_16"),
    ("fo16_buf_16", ["buf_16", "buf_12"], "buf_16"),
    ("fo16_buf_14", ["buf_12", "buf_16"], "buf_12"),  # as near either way: the smaller drive
    ("fo16_buf_14", ["buf_16", "buf_12"], "buf_12"),
    ("fo16_tie_1", ["conb_1", "inv_1"], "conb_1"),
    ("fo16_esddiode_2", ["diode_2", "buf_2"], "diode_2"),
    ("fo16_schmitt_2", ["buf_2", "inv_2"], None),
])
def test_nearest_cell_in_both_orders(cell, candidates, chosen):
    found = versus.nearest(cell, [KIT + name for name in candidates])
    assert found == (KIT + chosen if chosen else None)


# Figures read from Liberty

def test_figures_at_a_table_point_and_between():
    cells = versus.liberty_cells(CASES / "drivers.lib")
    at_point = versus.figures(cells, {}, "fo16_buf_2", 0.010)
    assert at_point == pytest.approx({"area": 2.0, "leakage": 1.5, "capacitance": 2.0, "cell_rise": 100.0, "cell_fall": 80.0,
                                      "rise_transition": 60.0, "fall_transition": 40.0, "rise_power": 20.0, "fall_power": 2.0,
                                      "energy": 22.0})
    between = versus.figures(cells, {}, "fo16_buf_2", 0.015)
    assert between["cell_rise"] == pytest.approx(150.0) and between["fall_power"] == pytest.approx(3.0)


def test_cell_missing_from_a_liberty():
    cells = versus.liberty_cells(CASES / "drivers.lib")
    with pytest.raises(versus.VersusError, match="no cell fo16_buf_4 in the Liberty"):
        versus.figures(cells, {"fo16_buf_4": (1.0, 1.0)}, "fo16_buf_4", 0.020)
    with pytest.raises(versus.VersusError, match="no cell sky130_fd_sc_hd__buf_4 in the Liberty"):
        versus.figures(cells, {}, KIT + "buf_4", 0.020)
    assert versus.figures(cells, {KIT + "fill_4": (1.84, 2.72)}, KIT + "fill_4", 0.020) == {"area": pytest.approx(1.84 * 2.72)}


@pytest.mark.parametrize("missing", ["pins-fo16", "sim"])
def test_report_of_missing_inputs_exits_2(tmp_path, capsys, missing):
    pins = tmp_path / "pins.json"
    pins.write_text(json.dumps({"checks": [{"name": "pins", "findings": [
        {"kind": "note", "cell": "fo16_inv_4", "message": "worst pin A with 2 crossings (A 2, Y 12)"}]}]}))
    sim = tmp_path / "sim.txt"
    sim.write_text("".join(f"{name} ours=1 kit=1 agrees\n" for name in range(8)))
    paths = {"pins-fo16": pins, "pins-hd": pins, "sim": sim}
    paths[missing] = tmp_path / "none"
    words = [word for key, path in paths.items() for word in (f"--{key}", str(path))]
    assert versus.main([*words, "--out", str(tmp_path / "out.md")]) == 2
    assert "error:" in capsys.readouterr().err and not (tmp_path / "out.md").exists()


def test_pin_crossings_of_a_report(tmp_path):
    path = tmp_path / "pins.json"
    path.write_text(json.dumps({"checks": [{"name": "pins", "findings": [
        {"kind": "note", "cell": "fo16_ebufn_8", "message": "worst pin A with 2 crossings (A 2, TE_B 2, Z 8)"},
        {"kind": "finding", "cell": "fo16_x", "message": "pin A has 1 track crossing"}]}]}))
    assert versus.pin_crossings(path) == {"fo16_ebufn_8": {"A": 2, "TE_B": 2, "Z": 8}}


# The second simulation's bounds, one step either side

@pytest.mark.parametrize("figure, ours, kit, within", [
    ("cell_rise", 0.105, 0.100, True), ("cell_rise", 0.10501, 0.100, False), ("cell_fall", 0.0189, 0.020, True),
    ("cell_fall", 0.0179, 0.020, False), ("capacitance", 1.35, 1.0, True), ("capacitance", 1.36, 1.0, False),
    ("leakage A", 1.0, 1.36, False), ("energy", 0.0, 1.0, False),
])
def test_second_simulation_bounds(figure, ours, kit, within):
    assert kit_sim.agrees(figure, ours, kit) == within


def test_committed_report_names_every_cell():
    text = (ROOT / "reports" / "fo16_vs_hd.md").read_text()
    for cell in sorted(path.stem for path in (ROOT / "fo16" / "sticks").glob("*.stick")):
        assert cell in text, cell


@pytest.mark.parametrize("ratio, named", [(1.05, True), (1.049, False)])
def test_behind_at_five_percent_and_by_the_energy_sum(ratio, named):
    """A figure 5% above hd's is named and one just under is not; one edge's energy is never named, only the sum."""
    ratios = {("fo16_buf_2", "cell_rise"): ratio, ("fo16_buf_2", "fall_power"): 40.0, ("fo16_buf_2", "energy"): ratio}
    said = versus.behind(ratios, "tt_025C_1v80")
    assert ("At tt_025C_1v80, fo16's rise is 5% or more above hd's in fo16_buf_2" in " ".join(said)) == named
    assert ("fo16's energy, both edges is 5% or more above hd's" in " ".join(said)) == named
    assert not any("fall energy" in line for line in said)
