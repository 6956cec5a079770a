"""A second look at the three-state figures that signoff does not simulate again.

Each figure is measured once more, apart from the characteriser and by another method, and set beside the
Liberty file: the output's capacitance with the driver off (a constant current, not charge over swing), one
enable delay (an initial condition, not a pull switch), one disable delay (the driver's current read back and
crossed in Python, not by ngspice's meas) and the high-impedance leakage (a DC sweep of the forced output).
"""

import argparse
import dataclasses
import re
import sys
import tempfile
from pathlib import Path

from fo16 import ngspice
from fo16.char import corners
from fo16.char.verilog import LibertyError, parse

TIME_SHARE, TIME_FLOOR = 0.05, 2e-12
OTHER_SHARE = 0.10
CHARGE_CURRENT = 20e-6
INDEX = 3  # the slew and load of the middle of each table


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Row:
    figure: str
    measured: float
    stated: float
    unit: str
    time: bool

    @property
    def allowed(self):
        return max(TIME_SHARE * abs(self.stated), TIME_FLOOR) if self.time else OTHER_SHARE * abs(self.stated)

    @property
    def ok(self):
        return abs(self.measured - self.stated) <= self.allowed

    def text(self):
        scale = {"ps": 1e12, "fF": 1e15, "nW": 1e9}[self.unit]
        return (f"{'ok      ' if self.ok else 'MISMATCH'} {self.figure}: measured {self.measured * scale:.4g} {self.unit}, "
                f"Liberty {self.stated * scale:.4g} {self.unit}, allowed {self.allowed * scale:.3g} {self.unit}")


# Liberty

def numbers(text):
    return [float(word) for word in text.replace(",", " ").split()]


def table(group, name, what):
    found = [child for child in group.groups if child.kind == name]
    if not found:
        raise BenchError(f"{what} has no {name}")
    found = found[0]
    try:
        rows = [numbers(row) for row in found.attributes["values"][0]]
        return numbers(found.attributes["index_1"][0][0]), numbers(found.attributes["index_2"][0][0]), rows
    except (KeyError, IndexError, ValueError):
        raise BenchError(f"{what} {name} is not a 7 by 7 table") from None


def stated(library, cell, output, enable):
    """The Liberty figures of one three-state output, in seconds, farads and watts."""
    units = {"time": 1e-9, "cap": 1e-12, "leak": 1e-9}
    cells = [group for group in library.all("cell") if group.args[:1] == [cell]]
    if not cells:
        raise BenchError(f"the Liberty file has no cell {cell}")
    pins = [group for group in cells[0].all("pin") if group.args[:1] == [output]]
    if not pins or "three_state" not in pins[0].attributes:
        raise BenchError(f"{cell} has no three-state pin {output}")
    pin = pins[0]
    timings = {group.attributes.get("timing_type"): group for group in pin.all("timing") if group.attributes.get("related_pin") == enable}
    if {"three_state_enable", "three_state_disable"} - timings.keys():
        raise BenchError(f"{cell} {output} lacks an enable or a disable arc from {enable}")
    slews, loads, rise = table(timings["three_state_enable"], "cell_rise", f"{cell} enable")
    _, _, off_high = table(timings["three_state_disable"], "cell_fall", f"{cell} disable")
    leaks = {group.attributes.get("when", "").replace(" ", ""): float(group.attributes["value"]) * units["leak"]
             for group in cells[0].all("leakage_power") if "value" in group.attributes}
    floating = f"A&{enable}"
    if floating not in leaks:
        raise BenchError(f"{cell} has no leakage when {floating}")
    try:
        capacitance = float(pin.attributes["capacitance"]) * units["cap"]
    except (KeyError, ValueError):
        raise BenchError(f"{cell} {output} has no capacitance") from None
    return {"slew": slews[INDEX] * units["time"], "load": loads[INDEX] * units["cap"], "enable": rise[INDEX][INDEX] * units["time"],
            "disable": off_high[INDEX][INDEX] * units["time"], "disable_slew": slews[INDEX] * units["time"],
            "leakage": leaks[floating], "capacitance": capacitance}


# ngspice

def run(deck, folder, name):
    try:
        return ngspice.run(deck, folder, name)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


def header(corner, netlist, ports, cell, forced):
    """The cell with its supplies; A high, and the enable at the level given."""
    nodes = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    return [
        f"* {cell}: three-state figures, second bench",
        f'.lib "{corner.models}" {corner.process}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        f"vpwr vpwr 0 {corner.vdd:g}",
        f"xdut {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell}",
        f"va a 0 {corner.vdd:g}",
        *forced,
    ]


def measure(netlist, cell, ports, corner, figures, folder, enable_level):
    vdd, out = corner.vdd, "z"
    tr = figures["slew"] / 0.6
    off = f"vte te_b 0 {vdd * enable_level:g}"

    # Capacitance: a constant current into the output, timed from 20% to 80% of the supply.
    deck = header(corner, netlist, ports, cell, [off, f"iz 0 {out} pwl(0 0 1e-10 0 1.01e-10 {CHARGE_CURRENT:g} 1 {CHARGE_CURRENT:g})"])
    deck += [f".ic v({out})=0", ".option method=gear", f".tran 1p {40e-15 * vdd / CHARGE_CURRENT:g}",
             f".meas tran t_low when v({out})={0.2 * vdd:g} rise=1", f".meas tran t_high when v({out})={0.8 * vdd:g} rise=1", ".end"]
    printed = run("\n".join(deck), folder, "capacitance")
    low, high = (re.search(rf"^{name}\s*=\s*(\S+)", printed, re.M) for name in ("t_low", "t_high"))
    # With the driver on, the output never reaches 80%: its capacitance then seems beyond any bound.
    capacitance = CHARGE_CURRENT * (float(high[1]) - float(low[1])) / (0.6 * vdd) if low and high else float("inf")

    # Enable: the output starts low by an initial condition, and the enable falls at the table's middle slew.
    deck = header(corner, netlist, ports, cell, [f"vte te_b 0 pwl(0 {vdd:g} 2e-10 {vdd:g} {2e-10 + tr:g} 0)", f"cl {out} 0 {figures['load']:g}"])
    deck += [f".ic v({out})=0", f".tran 1p {2e-10 + tr + 4e-9:g} 0 {min(1e-11, tr / 8):g}",
             f".meas tran enable trig v(te_b) val={vdd / 2:g} fall=1 targ v({out}) val={vdd / 2:g} rise=1", ".end"]
    found = re.search(r"^enable\s*=\s*(\S+)", run("\n".join(deck), folder, "enable"), re.M)
    if not found:
        raise BenchError("the enable delay was not measured")
    enable = float(found[1])

    # Disable: the output is held at mid-supply, and the driver's current is read back.
    tr = figures["disable_slew"] / 0.6
    deck = header(corner, netlist, ports, cell, [f"vte te_b 0 pwl(0 0 5e-10 0 {5e-10 + tr:g} {vdd:g})", f"vhold {out} 0 {vdd / 2:g}"])
    deck += [f".tran 1p {5e-10 + tr + 2e-9:g} 0 {min(1e-11, tr / 8):g}", ".control", "run",
             "wrdata disable.txt v(te_b) i(vhold)", ".endc", ".end"]
    run("\n".join(deck), folder, "disable")
    disable = crossing(folder / "disable.txt", vdd, 5e-10)

    # Leakage: the forced output swept to each rail, with the enable high.
    deck = header(corner, netlist, ports, cell, [f"vte te_b 0 {vdd:g}", f"vforce {out} 0 0"])
    deck += [".option gmin=1e-15", f".dc vforce 0 {vdd:g} {vdd:g}", ".control", "run", "print -i(vpwr)", ".endc", ".end"]
    currents = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", run("\n".join(deck), folder, "leakage"), re.M)]
    if len(currents) != 2:
        raise BenchError("the leakage sweep did not give two points")
    leakage = vdd * max(currents)

    return [Row("Z capacitance, driver off", capacitance, figures["capacitance"], "fF", False),
            Row("enable delay, Z rising", enable, figures["enable"], "ps", True),
            Row("disable delay, Z was high", disable, figures["disable"], "ps", True),
            Row("high-impedance leakage, A high", leakage, figures["leakage"], "nW", False)]


def crossing(path, vdd, start):
    """From the pin's 50% point to the driver's current falling below a tenth of its value before the edge."""
    try:
        rows = [numbers(line) for line in path.read_text().splitlines() if line.strip()]
        times, pins, currents = [row[0] for row in rows], [row[1] for row in rows], [abs(row[3]) for row in rows]
    except (OSError, ValueError, IndexError):
        raise BenchError(f"cannot read {path}") from None
    before = max(index for index, time in enumerate(times) if time <= start)
    cut = 0.1 * currents[before]

    def when(values, level, rising):
        for index in range(before, len(values) - 1):
            a, b = values[index], values[index + 1]
            if (a < level <= b) if rising else (a > level >= b):
                return times[index] + (level - a) / (b - a) * (times[index + 1] - times[index])
        raise BenchError(f"{path.name}: no crossing of {level:g}")

    return when(currents, cut, False) - when(pins, vdd / 2, True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.tristate", description=__doc__.split("\n")[0])
    parser.add_argument("--lib", type=Path, default=Path("build/fo16/lib/fo16__tt_025C_1v80.lib"))
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/fo16_ebufn_8.spice"))
    parser.add_argument("--cell", default="fo16_ebufn_8")
    parser.add_argument("--driver-on", action="store_true", help="measure the output capacitance with the enable low, as a wrong sense would")
    args = parser.parse_args(argv)
    try:
        corner = corners.corner(re.search(r"__(\w+)\.lib$", args.lib.name)[1])
        figures = stated(parse(args.lib.read_text()), args.cell, "Z", "TE_B")
        ports = re.search(rf"(?im)^\.subckt\s+{args.cell}\s+(.*)$", args.netlist.read_text())[1].split()
        with tempfile.TemporaryDirectory(prefix="tristate-") as folder:
            rows = measure(args.netlist.resolve(), args.cell, ports, corner, figures, Path(folder), 0 if args.driver_on else 1)
    except (BenchError, LibertyError, OSError, ValueError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.text())
    return 0 if all(row.ok for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
