import itertools
from pathlib import Path

import pytest

from fo16.char import characterise, corners, decks, liberty, logic
from fo16.char.verilog import module, parse
from fo16.schematics.cells import Cell

TT = corners.corner("tt_025C_1v80")
VDD = TT.vdd
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
STAGE = Cell("case", PORTS, ("A",), ("Y",), (), (("Y", "A"),))
TRI = Cell("tri_case", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE_B"), ("Z",), (), (("Z", "A"),), (("Z", "TE_B"),))
TRI_HIGH = Cell("tri_case", ("A", "EN", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "EN"), ("Z",), (), (("Z", "A"),), (("Z", "!EN"),))
SEARCH = {"cmax": 4e-14, "s_light": 2e-10, "s_heavy": decks.TARGET_SLEW}


def task(cell, pin=None, floating=""):
    arc = next((arc for arc in logic.arcs(cell.inputs, cell.functions, cell.three_state) if arc.pin == pin), None)
    return characterise.Task(cell, TT, Path("case.spice"), cell.ports, arc, floating)


def line(tag, values):
    return f"{tag} " + " ".join(f"{key}={value}" for key, value in values.items())


def printed(tags, change=None, search=SEARCH, drop=None):
    """The lines that a deck prints: its load search, then a 7 by 7 grid of each tag with the values given."""
    lines = [line("LOADSEARCH", search)] if search is not None else []
    for tag, values in tags.items():
        for i, j in itertools.product(range(7), range(7)):
            if (tag, i, j) == drop:
                continue
            point = {"slew": decks.SLEWS[i], "load": 0.5e-15 * 1.5 ** j, **values, **(change or {}).get((tag, i, j), {})}
            lines.append(line(f"RESULT {tag} {i} {j}", point))
    return "\n".join(lines + ["DONE"])


TABLE = {"t1": 1e-10, "t1end": 2.1e-9, "t2": 2.12e-9, "tstop": 4.1e-9,
         "d_a": 1e-10, "s_a": 2e-10, "qin_a": 9e-15, "qpwr_a": -3e-14, "ipwr_a": -1e-9, "vend_a": VDD,
         "d_b": 8e-11, "s_b": 1.5e-10, "qin_b": -9e-15, "qpwr_b": -1e-16, "ipwr_b": -1e-9, "vend_b": 0.0}
ENABLE = {"d_a": 1e-10, "s_a": 2e-10, "vend_a": VDD, "d_b": 9e-11, "s_b": 1.8e-10, "vend_b": 0.0, "q_on": -9e-15, "q_off": 7.2e-15}
DISABLE = {"tpin_a": 1e-9, "tcur_a": 1.05e-9, "ion_a": 1e-4, "tpin_b": 3e-9, "tcur_b": 3.04e-9, "ion_b": 1e-4}


def table(change=None, search=SEARCH, drop=None):
    return characterise.table_figures(printed({"table": TABLE}, change, search, drop), task(STAGE, "A"))


def three_state(change=None, search=SEARCH, drop=None, cell=TRI, pin="TE_B"):
    return characterise.three_state_figures(printed({"enable": ENABLE, "disable": DISABLE}, change, search, drop), task(cell, pin))


# Limits

@pytest.mark.parametrize("edge, level, ok", [
    ("a", 0.979 * VDD, False), ("a", 0.981 * VDD, True), ("a", 1.021 * VDD, False),
    ("b", 0.021 * VDD, False), ("b", 0.019 * VDD, True), ("b", -0.021 * VDD, False),
])
@pytest.mark.parametrize("read", ["table", "enable"])
def test_output_settles_within_2_percent_of_its_rail(read, edge, level, ok):
    change = {(read, 3, 4): {f"vend_{edge}": level}}
    run = (lambda: table(change)) if read == "table" else (lambda: three_state(change))
    if ok:
        run()
    else:
        with pytest.raises(characterise.CharError, match=r"slew 0\.1225 ns, load 2\.531 fF: (Y|Z) stands at .* short of its rail"):
            run()


@pytest.mark.parametrize("share, ok", [(1.031, False), (1.029, True), (0.969, False), (0.971, True)])
@pytest.mark.parametrize("read", [table, three_state])
def test_load_search_ends_within_3_percent_of_1v5_ns(read, share, ok):
    search = SEARCH | {"s_heavy": decks.TARGET_SLEW * share}
    if ok:
        assert read(search=search)
    else:
        with pytest.raises(characterise.CharError, match="the load search ended at"):
            read(search=search)


@pytest.mark.parametrize("slew, ok", [(0.0, False), (-1e-12, False), (1e-15, True)])
@pytest.mark.parametrize("read, tag", [(table, "table"), (three_state, "enable")])
def test_output_slew_above_zero(read, tag, slew, ok):
    change = {(tag, 0, 0): {"s_b": slew}}
    if ok:
        read(change)
    else:
        with pytest.raises(characterise.CharError, match="output slew"):
            read(change)


@pytest.mark.parametrize("edge", "ab")
@pytest.mark.parametrize("current, ok", [(0.0, False), (-1e-6, False), (1e-9, True)])
def test_output_current_before_the_disabling_edge(edge, current, ok):
    change = {("disable", 6, 6): {f"ion_{edge}": current}}
    if ok:
        three_state(change)
    else:
        with pytest.raises(characterise.CharError, match="disabling, slew 1\\.5 ns.*no output current before the edge"):
            three_state(change)


# Missing and garbled lines

@pytest.mark.parametrize("read", [table, three_state])
def test_load_search_missing_or_garbled(read):
    with pytest.raises(characterise.CharError, match="the load search printed nothing"):
        read(search=None)
    with pytest.raises(characterise.CharError, match="s_heavy=1.5e-O9 is no number"):
        characterise.load_search("LOADSEARCH cmax=4e-14 s_light=2e-10 s_heavy=1.5e-O9", "case")
    with pytest.raises(characterise.CharError, match="the measurement s_heavy did not trigger"):
        read(search={"cmax": 4e-14, "s_light": 2e-10})


@pytest.mark.parametrize("read, tag", [(table, "table"), (three_state, "enable"), (three_state, "disable")])
def test_table_point_missing_or_garbled(read, tag):
    with pytest.raises(characterise.CharError, match=f"48 of the 49 {tag} points were printed"):
        read(drop=(tag, 2, 5))
    with pytest.raises(characterise.CharError, match="load=x is no number"):
        read({(tag, 2, 5): {"load": "x"}})


def test_measure_missing_from_a_point():
    with pytest.raises(characterise.CharError, match="the measurement qpwr_a did not trigger"):
        table({("table", 1, 1): {"qpwr_a": decks.SENTINEL}})
    with pytest.raises(characterise.CharError, match="the measurement tcur_b did not trigger"):
        three_state({("disable", 1, 1): {"tcur_b": "nan"}})


def off_task():
    return task(TRI, floating="Z")


OFF = [(0, 1), (1, 1)]


@pytest.mark.parametrize("low, high", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_floating_leakage_is_the_worse_rail(low, high):
    text = "\n".join([line("FLOAT 0", {"power_low": low, "power_high": high}), line("FLOAT 1", {"power_low": 1e-9, "power_high": 1e-9}),
                      line("CAPACITANCE", {"q_rise": 1.8e-14, "q_fall": -1.9e-14})])
    found = characterise.floating_figures(text, off_task(), OFF)
    assert found["leakage"] == {"!A&TE_B": pytest.approx(5.0), "A&TE_B": pytest.approx(1.0)}
    assert found["capacitance"] == {"rise_capacitance": pytest.approx(0.010), "fall_capacitance": pytest.approx(0.019 / 1.8)}


@pytest.mark.parametrize("text, words", [
    ("FLOAT 0 power_low=1e-9 power_high=1e-9\nCAPACITANCE q_rise=1e-14 q_fall=1e-14", "1 of 2 states were printed"),
    ("FLOAT 0 power_low=1e-9 power_high=1e-9\nFLOAT 1 power_low=1e-9 power_high=l.2e-9\nCAPACITANCE q_rise=1e-14 q_fall=1e-14", "power_high=l.2e-9 is no number"),
    ("FLOAT 0 power_low=1e-9 power_high=1e-9\nFLOAT 1 power_low=1e-9\nCAPACITANCE q_rise=1e-14 q_fall=1e-14", "power_high did not trigger"),
    ("FLOAT 0 power_low=1e-9 power_high=1e-9\nFLOAT 1 power_low=1e-9 power_high=1e-9", "no capacitance was printed"),
    ("FLOAT 0 power_low=1e-9 power_high=1e-9\nFLOAT 1 power_low=1e-9 power_high=1e-9\nCAPACITANCE q_rise=1e-14 q_fall=--", "q_fall=-- is no number"),
])
def test_floating_lines_missing_or_garbled(text, words):
    with pytest.raises(characterise.CharError, match=words):
        characterise.floating_figures(text, off_task(), OFF)


@pytest.mark.parametrize("text, words", [
    ("STATE 0 power=1e-9 Y=0.0", "1 of 2 states were printed"),
    ("STATE 0 power=1e-9 Y=0.0\nSTATE 1 power=1e-9 Y=1.8V", "Y=1.8V is no number"),
    ("STATE 0 power=1e-9 Y=0.0\nSTATE 1 Y=1.8", "power did not trigger"),
])
def test_state_lines_missing_or_garbled(text, words):
    with pytest.raises(characterise.CharError, match=words):
        characterise.static_figures(text, task(STAGE))


PIN_ONLY = Cell("pin_case", ("DIODE", "VGND", "VNB", "VPB", "VPWR"), ("DIODE",), ())


def pin_task():
    return characterise.Task(PIN_ONLY, TT, Path("case.spice"), PIN_ONLY.ports, pin="DIODE")


def test_pin_capacitance_by_edge():
    found = characterise.pin_figures("CAPACITANCE q_rise=-7.2e-15 q_fall=9e-15\nDONE", pin_task())
    assert found == {"rise_capacitance": pytest.approx(0.004), "fall_capacitance": pytest.approx(0.005)}


@pytest.mark.parametrize("text, words", [
    ("DONE", "DIODE at tt_025C_1v80: no capacitance was printed"),
    ("CAPACITANCE q_rise=-7.2e-15\nDONE", "q_fall did not trigger"),
    ("CAPACITANCE q_rise=-7.2e-15 q_fall=9e-l5\nDONE", "q_fall=9e-l5 is no number"),
])
def test_pin_capacitance_missing_or_garbled(text, words):
    with pytest.raises(characterise.CharError, match=words):
        characterise.pin_figures(text, pin_task())


def test_a_pin_with_no_arc_gets_a_capacitance_run():
    cell = Cell("series_junction", PIN_ONLY.ports, ("DIODE",), ())
    tasks = characterise.tasks_of(cell, TT, Path(__file__).parent / "cases" / "char" / "series_junction.spice")
    assert [task.name for task in tasks] == ["static", "DIODE_capacitance"]


def test_pin_deck_reads_charge_close_to_the_ramp():
    text = decks.pin_deck("pin_case", TT, Path("case.spice"), PIN_ONLY.ports, PIN_ONLY.inputs, "DIODE")
    tr = decks.SLEWS[0] / 0.6
    assert "vforce n_diode 0 pwl(0 0 1 0)" in text
    assert f"meas tran q_rise integ i(vforce) from={decks.START:g} to={decks.START + tr + decks.SETTLE:g}" in text


def test_states_read_in_order():
    found = characterise.static_figures("STATE 1 power=7e-9 Y=1.8\nSTATE 0 power=3e-9 Y=0.0", task(STAGE))
    assert found["leakage"] == [{"when": "!A", "value": pytest.approx(3.0)}, {"when": "A", "value": pytest.approx(7.0)}]


# Mapping of edges

def test_energy_of_each_edge_from_vpwr():
    found = table()["tables"]
    load = 0.5e-15
    # 30 fC from VPWR while the output rises, less 1 nA over the window and the load's CV2
    rise = VDD * 3e-14 - VDD * 1e-9 * (2.1e-9 - 1e-10) - load * VDD ** 2
    fall = VDD * 1e-16 - VDD * 1e-9 * (4.1e-9 - 2.12e-9)
    assert found["rise_power"][0][0] == pytest.approx(rise * 1e12)
    assert found["fall_power"][0][0] == pytest.approx(fall * 1e12)


@pytest.mark.parametrize("cell, pin, rise, fall", [
    # TE_B falls to enable Z: q_on is its falling charge
    (TRI, "TE_B", 7.2e-15, 9e-15),
    # EN rises to enable Z: q_on is its rising charge
    (TRI_HIGH, "EN", 9e-15, 7.2e-15),
])
def test_enable_pin_capacitance_follows_its_sense(cell, pin, rise, fall):
    found = three_state(cell=cell, pin=pin)
    assert found["capacitance"]["rise_capacitance"] == pytest.approx(rise / VDD * 1e12)
    assert found["capacitance"]["fall_capacitance"] == pytest.approx(fall / VDD * 1e12)


def test_disable_edges_map_to_their_tables():
    found = three_state()["disable"]
    # Edge a leaves Z high (1 to Z), edge b low (0 to Z)
    assert found["cell_fall"][0][0] == pytest.approx(0.05)
    assert found["cell_rise"][0][0] == pytest.approx(0.04)


# Liberty and Verilog of a three-state output

def tri_figures(last_loads):
    grid = [[0.0] * 7 for _ in range(7)]

    def filled(value):
        return [[value] * 7 for _ in range(7)]

    arcs = [{"pin": "A", "output": "Z", "sense": "positive_unate", "side": {"TE_B": 0}, "slews": decks.SLEWS, "loads": [0.001] * 6 + [last_loads[0]],
             "tables": {name: filled(0.1) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} | {"rise_power": grid, "fall_power": grid}},
            {"pin": "TE_B", "output": "Z", "sense": "negative_unate", "kind": "three_state", "slews": decks.SLEWS, "loads": [0.001] * 6 + [last_loads[1]],
             "tables": {"cell_rise": filled(0.111), "cell_fall": filled(0.222), "rise_transition": filled(0.3), "fall_transition": filled(0.2)},
             "disable": {"cell_rise": filled(0.333), "cell_fall": filled(0.444)}}]
    return {"leakage": [{"when": "!A&!TE_B", "value": 1.0}], "arcs": arcs,
            "pins": {"A": {"rise_capacitance": 0.003, "fall_capacitance": 0.003}, "TE_B": {"rise_capacitance": 0.004, "fall_capacitance": 0.005}},
            "floating": {"Z": {"capacitance": {"rise_capacitance": 0.010, "fall_capacitance": 0.011}}}}


def tri_liberty(last_loads):
    text = liberty.text("cases", TT, [TRI], {"tri_case": 5.0}, {"tri_case": tri_figures(last_loads)})
    return parse(text).all("cell")[0]


@pytest.mark.parametrize("last_loads, least", [((0.5, 0.4), 0.4), ((0.4, 0.5), 0.4)])
def test_max_capacitance_is_the_least_of_the_arcs(last_loads, least):
    pin = next(group for group in tri_liberty(last_loads).all("pin") if group.args[0] == "Z")
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(least)


def test_three_state_liberty_and_verilog():
    cell = tri_liberty((0.5, 0.5))
    pins = {group.args[0]: group for group in cell.all("pin")}
    assert float(pins["TE_B"].attributes["rise_capacitance"]) == pytest.approx(0.004)
    assert float(pins["TE_B"].attributes["fall_capacitance"]) == pytest.approx(0.005)
    assert pins["Z"].attributes["three_state"] == "TE_B"
    timings = {group.attributes["timing_type"]: group for group in pins["Z"].all("timing") if group.attributes["related_pin"] == "TE_B"}
    assert timings["three_state_enable"].attributes["timing_sense"] == "negative_unate"
    assert timings["three_state_disable"].attributes["timing_sense"] == "positive_unate"
    tables = {group.kind: group for group in timings["three_state_disable"].groups}
    assert tables["cell_rise"].attributes["values"][0][0].startswith("0.333")
    assert tables["cell_fall"].attributes["values"][0][0].startswith("0.444")
    assert tables["rise_transition"].attributes["values"][0][0] == "0.0"

    # 0-1, 1-0, 0-z, z-1, 1-z, z-0
    assert "(TE_B => Z) = (0.111, 0.222, 0.333, 0.111, 0.444, 0.222);" in module(cell, "cases.lib")
