"""Run the ngspice decks of each cell at one corner and turn their output into Liberty figures."""

import concurrent.futures
import dataclasses
import itertools
import math
import re
from pathlib import Path

from fo16 import ngspice

from . import decks, logic
from .corners import startup


class CharError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Task:
    cell: object  # fo16.schematics.cells.Cell
    corner: object
    netlist: Path
    ports: tuple
    arc: object = None  # None for the static states
    floating: str = ""  # a three-state output, held off
    pin: str = ""  # an input that no arc starts from

    @property
    def name(self):
        if self.floating:
            return f"{self.floating}_off"
        if self.pin:
            return f"{self.pin}_capacitance"
        return f"{self.arc.pin}_{self.arc.output}" if self.arc else "static"


def netlist_ports(path, cell):
    """The ports of .subckt CELL in an extracted netlist, which must hold exactly the schematic's ports."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{cell.name}: cannot read the extracted netlist {path} ({error.__class__.__name__}); run make extract") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell.name)}\s+([^\n]*)$", text)
    if not found or not re.search(rf"(?im)^\.ends\b", text[found.end():]):
        raise CharError(f"{cell.name}: {path} holds no whole .subckt {cell.name}")
    ports = tuple(word for word in found[1].split() if "=" not in word)
    if sorted(ports) != sorted(cell.ports):
        raise CharError(f"{cell.name}: {path} has the ports {' '.join(ports)}, and the schematic {' '.join(cell.ports)}")
    return ports


def run_ngspice(text, folder, stem):
    """Every run starts from the kit's start-up file, because without its hsa mode the kit's models give
    other currents."""
    path = startup()
    try:
        init = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read the kit's ngspice start-up file {path} ({error.__class__.__name__})") from None
    try:
        printed = ngspice.run(text, folder, stem, r"^(DONE|TOOSLOW|NOEDGE)\b", init)
    except ngspice.NgspiceError as error:
        raise CharError(str(error)) from None
    if not re.search(r"^Note: Compatibility modes selected: hs a\b", printed, re.M):
        raise CharError(f"ngspice ran {folder / stem}.sp without the hsa compatibility mode of the kit's start-up file {path}")
    return printed


def fields(line, what):
    found = {}
    for key, value in re.findall(r"(\w+)=(\S+)", line):
        try:
            found[key] = float(value)
        except ValueError:
            raise CharError(f"{what}: {key}={value} is no number") from None
    return found


def figure(values, key, what):
    value = values.get(key)
    if value is None or not math.isfinite(value) or value <= decks.SENTINEL / 10:
        raise CharError(f"{what}: the measurement {key} did not trigger")
    return value


# Tables

def edges(task):
    """(edge, output rises) for the edges a (input rises) and b (input falls)."""
    rises = task.arc.sense == "positive_unate"
    return (("a", rises), ("b", not rises))


def table(task, folder):
    cell, corner, arc = task.cell, task.corner, task.arc
    text = decks.table_deck(cell.name, arc, corner, task.netlist, task.ports, cell.outputs)
    return table_figures(run_ngspice(text, folder, task.name), task)


def at_rail(values, edge, rises, vdd, output, where):
    settled = figure(values, f"vend_{edge}", where)
    if abs(settled - (vdd if rises else 0.0)) > 0.02 * vdd:
        raise CharError(f"{where}: {output} stands at {settled:.4g} V at the end of its window, short of its rail")


def output_slew(values, edge, where):
    slew = figure(values, f"s_{edge}", where)
    if slew <= 0:
        raise CharError(f"{where}: output slew {slew:g} s")
    return slew


def edge_energy(values, edge, rises, vdd, where):
    """Energy from VPWR in one edge's window, less leakage over the window and, on a rising output, the
    load's C V2. VGND gives no energy, so charge that returns through it is not counted."""
    start, stop = ("t1", "t1end") if edge == "a" else ("t2", "tstop")
    span = figure(values, stop, where) - figure(values, start, where)
    supplied = -vdd * figure(values, f"qpwr_{edge}", where)
    standing = -vdd * figure(values, f"ipwr_{edge}", where)
    return supplied - standing * span - (values["load"] * vdd ** 2 if rises else 0.0)


def table_figures(output, task):
    """The 7 by 7 tables of one arc from the lines that its deck printed."""
    cell, corner, arc = task.cell, task.corner, task.arc
    what = f"{cell.name} {arc.pin} to {arc.output} at {corner.name}"
    load_search(output, what)
    points = grid(output, "table", what)

    vdd = corner.vdd
    slews = [points[i, 0]["slew"] for i in range(7)]
    loads = [points[0, j]["load"] for j in range(7)]
    tables = {name: [[0.0] * 7 for _ in range(7)] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    for (i, j), values in points.items():
        where = f"{what}, slew {values['slew'] * 1e9:.4g} ns, load {values['load'] * 1e15:.4g} fF"
        for edge, rises in edges(task):
            delay = figure(values, f"d_{edge}", where)
            slew = output_slew(values, edge, where)
            at_rail(values, edge, rises, vdd, arc.output, where)
            way = "rise" if rises else "fall"
            tables[f"cell_{way}"][i][j] = delay * 1e9
            tables[f"{way}_transition"][i][j] = slew * 1e9
            tables[f"{way}_power"][i][j] = edge_energy(values, edge, rises, vdd, where) * 1e12

    first = points[0, 0]
    capacitance = {f"{'rise' if edge == 'a' else 'fall'}_capacitance": abs(figure(first, f"qin_{edge}", what)) / vdd * 1e12 for edge in "ab"}
    return {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "side": dict(arc.side),
            "slews": [slew * 1e9 for slew in slews], "loads": [load * 1e12 for load in loads],
            "tables": tables, "capacitance": capacitance}


def three_state_table(task, folder):
    cell, corner, arc = task.cell, task.corner, task.arc
    text = decks.three_state_deck(cell.name, arc, corner, task.netlist, task.ports, cell.inputs, cell.outputs)
    return three_state_figures(run_ngspice(text, folder, task.name), task)


def three_state_figures(output, task):
    """Enable and disable tables of one three-state arc from the lines that its deck printed."""
    cell, corner, arc = task.cell, task.corner, task.arc
    what = f"{cell.name} {arc.pin} enabling {arc.output} at {corner.name}"
    search = load_search(output, what)
    vdd = corner.vdd
    enable, disable = grid(output, "enable", what), grid(output, "disable", what)
    slews = [enable[i, 0]["slew"] for i in range(7)]
    loads = [enable[0, j]["load"] for j in range(7)]
    tables = {name: [[0.0] * 7 for _ in range(7)] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    disabled = {name: [[0.0] * 7 for _ in range(7)] for name in ("cell_rise", "cell_fall")}
    for (i, j), values in enable.items():
        where = f"{what}, slew {values['slew'] * 1e9:.4g} ns, load {values['load'] * 1e15:.4g} fF"
        for edge, rises in (("a", True), ("b", False)):
            at_rail(values, edge, rises, vdd, arc.output, where)
            way = "rise" if rises else "fall"
            tables[f"cell_{way}"][i][j] = figure(values, f"d_{edge}", where) * 1e9
            tables[f"{way}_transition"][i][j] = output_slew(values, edge, where) * 1e9
    for (i, j), values in disable.items():
        where = f"{what}, disabling, slew {values['slew'] * 1e9:.4g} ns, load {values['load'] * 1e15:.4g} fF"
        # Edge a leaves a high output (1 to Z, Liberty's cell_fall), edge b a low one (0 to Z, cell_rise).
        for edge, name in (("a", "cell_fall"), ("b", "cell_rise")):
            if figure(values, f"ion_{edge}", where) <= 0:
                raise CharError(f"{where}: no output current before the edge")
            disabled[name][i][j] = (figure(values, f"tcur_{edge}", where) - figure(values, f"tpin_{edge}", where)) * 1e9
    first = enable[0, 0]
    falls = arc.sense == "negative_unate"  # the pin falls to enable the output
    charges = {"on": abs(figure(first, "q_on", what)) / vdd * 1e12, "off": abs(figure(first, "q_off", what)) / vdd * 1e12}
    capacitance = {"rise_capacitance": charges["off" if falls else "on"], "fall_capacitance": charges["on" if falls else "off"]}
    return {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "kind": "three_state",
            "slews": [slew * 1e9 for slew in slews], "loads": [load * 1e12 for load in loads],
            "tables": tables, "disable": disabled, "search": search, "capacitance": capacitance}


def floating(task, folder):
    """Leakage of the states that float the output, forced to each rail, and its capacitance."""
    cell, corner, output = task.cell, task.corner, task.floating
    expression = dict(cell.three_state)[output]
    off = [state for state in states(cell) if logic.evaluate(expression, dict(zip(cell.inputs, state)))]
    text = decks.floating_deck(cell.name, corner, task.netlist, task.ports, cell.inputs, output, off)
    return floating_figures(run_ngspice(text, folder, task.name), task, off)


def floating_figures(printed, task, off):
    """Leakage of each state in off, the worse of the two rails, and the output's capacitance."""
    cell, corner, output = task.cell, task.corner, task.floating
    what = f"{cell.name} {output} held off at {corner.name}"
    found = {int(index): fields(rest, what) for index, rest in re.findall(r"^FLOAT (\d+) (.*)$", printed, re.M)}
    if sorted(found) != list(range(len(off))):
        raise CharError(f"{what}: {len(found)} of {len(off)} states were printed")
    leakage = {when(cell, state): max(figure(found[index], "power_low", what), figure(found[index], "power_high", what)) * 1e9
               for index, state in enumerate(off)}
    return {"floating": output, "leakage": leakage, "capacitance": swing_capacitance(printed, corner.vdd, what)}


def swing_capacitance(printed, vdd, what):
    """Rise and fall capacitance in pF from the CAPACITANCE line, charge over swing."""
    charge = re.search(r"^CAPACITANCE (.*)$", printed, re.M)
    if not charge:
        raise CharError(f"{what}: no capacitance was printed")
    values = fields(charge[1], what)
    return {f"{edge}_capacitance": abs(figure(values, f"q_{edge}", what)) / vdd * 1e12 for edge in ("rise", "fall")}


def pin_capacitance(task, folder):
    cell, corner = task.cell, task.corner
    text = decks.pin_deck(cell.name, corner, task.netlist, task.ports, cell.inputs, task.pin)
    return pin_figures(run_ngspice(text, folder, task.name), task)


def pin_figures(printed, task):
    return swing_capacitance(printed, task.corner.vdd, f"{task.cell.name} {task.pin} at {task.corner.name}")


def load_search(output, what):
    if found := re.search(r"^NOEDGE (\S+)", output, re.M):
        raise CharError(f"{what}: a slew measurement of the load search did not trigger at {float(found[1]) * 1e15:.4g} fF")
    if found := re.search(r"^TOOSLOW (\S+)", output, re.M):
        raise CharError(f"{what}: the output slew is {float(found[1]) * 1e9:.4g} ns at the lightest load, {decks.LIGHTEST * 1e15:g} fF, "
                        f"past {decks.TARGET_SLEW * 1e9:g} ns")
    search = re.search(r"^LOADSEARCH (.*)$", output, re.M)
    if not search:
        raise CharError(f"{what}: the load search printed nothing")
    search = fields(search[1], what)
    heavy = figure(search, "s_heavy", what)
    if abs(heavy - decks.TARGET_SLEW) > 0.03 * decks.TARGET_SLEW:
        raise CharError(f"{what}: the load search ended at {heavy * 1e9:.4g} ns of output slew, not {decks.TARGET_SLEW * 1e9:g} ns")
    return search


def grid(output, tag, what):
    points = {}
    for line in re.findall(rf"^RESULT {tag} (\d) (\d) (.*)$", output, re.M):
        points[int(line[0]), int(line[1])] = fields(line[2], what)
    if sorted(points) != list(itertools.product(range(7), range(7))):
        raise CharError(f"{what}: {len(points)} of the 49 {tag} points were printed")
    return points


# Static states

def states(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def when(cell, state):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(cell.inputs, state))


def static(task, folder):
    cell, corner = task.cell, task.corner
    every = states(cell)
    text = decks.static_deck(cell.name, corner, task.netlist, task.ports, cell.inputs, cell.outputs, every)
    return static_figures(run_ngspice(text, folder, task.name), task)


def static_figures(output, task):
    """Leakage of every input state, with each output checked against its function."""
    cell, corner = task.cell, task.corner
    every = states(cell)
    found = {int(index): fields(rest, f"{cell.name} at {corner.name}") for index, rest in re.findall(r"^STATE (\d+) (.*)$", output, re.M)}
    if sorted(found) != list(range(len(every))):
        raise CharError(f"{cell.name} at {corner.name}: {len(found)} of {len(every)} states were printed")
    functions, floats, leakage = dict(cell.functions), dict(cell.three_state), []
    for index, state in enumerate(every):
        values, levels = found[index], dict(zip(cell.inputs, state))
        what = f"{cell.name} at {corner.name}, {when(cell, state) or 'its only state'}"
        for pin in cell.outputs:
            if pin in floats and logic.evaluate(floats[pin], levels):
                continue
            wanted = logic.evaluate(functions[pin], levels)
            volts = figure(values, pin, what)
            if abs(volts - wanted * corner.vdd) > 0.1 * corner.vdd:
                raise CharError(f"{what}: {pin} is at {volts:.4g} V, where {pin} = {functions[pin]} gives {wanted}")
        leakage.append({"when": when(cell, state), "value": figure(values, "power", what) * 1e9})
    return {"leakage": leakage}


# One corner

def tasks_of(cell, corner, netlist):
    ports = netlist_ports(netlist, cell)
    missing = [pin for pin in cell.outputs if pin not in dict(cell.functions)]
    if missing:
        raise CharError(f"{cell.name}: no function for {' '.join(missing)}")
    path = Path(netlist).resolve()
    found = [Task(cell, corner, path, ports)]
    found += [Task(cell, corner, path, ports, arc) for arc in logic.arcs(cell.inputs, cell.functions, cell.three_state)]
    found += [Task(cell, corner, path, ports, floating=output) for output, _ in cell.three_state]
    started = {arc.pin for arc in logic.arcs(cell.inputs, cell.functions, cell.three_state)}
    found += [Task(cell, corner, path, ports, pin=pin) for pin in cell.inputs if pin not in started]
    return found


def characterise(cells, corners, netlists, work, jobs):
    """{corner name: {cell: its figures}}. Cells with no signal pin are left out; any fault raises CharError."""
    tasks = [task for corner in corners for cell in cells if cell.inputs or cell.outputs
             for task in tasks_of(cell, corner, netlists[cell.name])]
    results = {corner.name: {cell.name: {"arcs": [], "pins": {}} for cell in cells if cell.inputs or cell.outputs} for corner in corners}

    def one(task):
        folder = Path(work) / task.corner.name / task.cell.name
        if task.floating:
            return task, floating(task, folder)
        if task.pin:
            return task, pin_capacitance(task, folder)
        if task.arc:
            return task, (three_state_table if task.arc.kind == "three_state" else table)(task, folder)
        return task, static(task, folder)

    # Heavy runs first, so that the pool does not end on one long table.
    tasks.sort(key=lambda task: (task.arc is None or task.arc.kind != "three_state", task.arc is None))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, tasks))
    for task, found in sorted(done, key=lambda pair: (pair[0].cell.name, pair[0].name)):
        entry = results[task.corner.name][task.cell.name]
        if task.floating:
            entry.setdefault("floating", {})[task.floating] = found
        elif task.pin:
            entry["pins"][task.pin] = found
        elif task.arc:
            entry["arcs"].append(found)
            if "capacitance" in found:
                entry["pins"].setdefault(found["pin"], found["capacitance"])
        else:
            entry.update(found)
    for corner in corners:
        for name, entry in results[corner.name].items():
            for output, held in entry.get("floating", {}).items():
                for state in entry["leakage"]:
                    if state["when"] in held["leakage"]:
                        state["value"] = held["leakage"][state["when"]]
    for corner, cell in itertools.product(corners, cells):
        lacking = [pin for pin in cell.inputs if pin not in results[corner.name].get(cell.name, {}).get("pins", {})]
        if lacking:
            raise CharError(f"{cell.name}: no arc from {' '.join(lacking)}, so no capacitance was measured")
    return results
