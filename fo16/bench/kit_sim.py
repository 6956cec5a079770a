"""One point of an hd cell's tables simulated again on its extracted netlist, set beside the kit's Liberty.

The kit's sky130_fd_sc_hd__inv_4, extracted from the kit's GDS by `signoff extract`, is driven by a straight ramp
of 0.1 ns (20 to 80%) into 20 fF at tt. The delays, transitions, energy of both edges, the input's charge over its
swing and the leakage of each state are measured here and compared with the kit's tt Liberty at the same point.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from fo16 import ngspice
from fo16.bench.datasheet import at
from fo16.char import corners
from fo16.char.verilog import LibertyError, parse

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__inv_4"
PORTS = "A VGND VNB VPB VPWR Y"
SLEW, LOAD = 0.1, 0.020  # ns and pF
START, WINDOW = 0.2, 2.0  # ns
# signoff's arcs tolerance for a delay or slew, and its factor for capacitance, leakage and energy
PERCENT, PICOSECONDS, FACTOR = 5.0, 2.0, 1.35


class SimError(Exception):
    pass


def deck(corner, netlist):
    vdd, ramp = corner.vdd, SLEW / 0.6
    rise, fall = START, START + ramp + WINDOW
    end = fall + ramp + WINDOW
    lines = [f"* {CELL} at one point of its tables, {corner.name}", f'.lib "{corner.models}" {corner.process}', f'.include "{netlist}"',
             f".temp {corner.temp:g}", f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0",
             f"vin a 0 pwl(0 0 {rise}n 0 {rise + ramp}n {vdd:g} {fall}n {vdd:g} {fall + ramp}n 0)",
             f"x1 a vgnd vgnd vpwr vpwr y {CELL}", f"cload y 0 {LOAD * 1e3:g}f", ".control", "set num_threads=1",
             f"tran 1p {end}n 0 2p",
             # A rises and Y falls first, then A falls and Y rises
             f"meas tran d_fall trig v(a) val={vdd / 2:g} rise=1 targ v(y) val={vdd / 2:g} fall=1",
             f"meas tran d_rise trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
             f"meas tran t_fall trig v(y) val={0.8 * vdd:g} fall=1 targ v(y) val={0.2 * vdd:g} fall=1",
             f"meas tran t_rise trig v(y) val={0.2 * vdd:g} rise=1 targ v(y) val={0.8 * vdd:g} rise=1",
             f"meas tran q_fall integ i(vpwr) from={rise}n to={fall}n",
             f"meas tran q_rise integ i(vpwr) from={fall}n to={end}n",
             f"meas tran q_in integ i(vin) from={rise}n to={fall}n",
             f"meas tran i_low find i(vpwr) at={end - 0.01}n",
             f"meas tran i_high find i(vpwr) at={fall}n",
             "echo POINT d_rise=$&d_rise d_fall=$&d_fall t_rise=$&t_rise t_fall=$&t_fall q_rise=$&q_rise q_fall=$&q_fall "
             "q_in=$&q_in i_low=$&i_low i_high=$&i_high",
             "option gmin=1e-15"]
    # leakage: the supply times the current that returns through the sources at 0 V, in each state
    for state, level in (("!A", 0.0), ("A", vdd)):
        lines += [f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]", "op", f"let power = {vdd:g} * (i(vgnd)" + (" + i(vin))" if not level else ")"),
                  f"echo LEAK {state} power=$&power"]
    lines += ["echo DONE", ".endc", ".end", ""]
    return "\n".join(lines), (rise, fall, end)


def measure(corner, netlist, folder):
    """{figure: value} in ns, pF, pJ and nW, from one run of the deck."""
    text, (rise, fall, end) = deck(corner, netlist)
    try:
        printed = ngspice.run(text, folder, "kit_sim", r"^DONE$")
    except ngspice.NgspiceError as error:
        raise SimError(str(error)) from None
    return read(printed, corner.vdd, (rise, fall, end))


def read(printed, vdd, times):
    rise, fall, end = times
    point = re.search(r"^POINT (.*)$", printed, re.M)
    if not point:
        raise SimError("the run printed no POINT line")
    values = {}
    for key, value in re.findall(r"(\w+)=(\S+)", point[1]):
        try:
            values[key] = float(value)
        except ValueError:
            raise SimError(f"{key}={value} is no number") from None
    needed = ("d_rise", "d_fall", "t_rise", "t_fall", "q_rise", "q_fall", "q_in", "i_low", "i_high")
    lacking = [key for key in needed if key not in values]
    if lacking:
        raise SimError(f"the run measured no {' '.join(lacking)}")
    leak = {state: float(value) for state, value in re.findall(r"^LEAK (!?A) power=(\S+)$", printed, re.M)}
    if sorted(leak) != ["!A", "A"]:
        raise SimError("the run printed the leakage of {} states, not both".format(len(leak)))
    # Energy from VPWR beyond the standing current, less the load's CV2 where the output rises
    energy_fall = -vdd * values["q_fall"] + vdd * values["i_high"] * (fall - rise) * 1e-9
    energy_rise = -vdd * values["q_rise"] + vdd * values["i_low"] * (end - fall) * 1e-9 - LOAD * 1e-12 * vdd ** 2
    return {"cell_rise": values["d_rise"] * 1e9, "cell_fall": values["d_fall"] * 1e9,
            "rise_transition": values["t_rise"] * 1e9, "fall_transition": values["t_fall"] * 1e9,
            "energy": (energy_rise + energy_fall) * 1e12, "capacitance": abs(values["q_in"]) / vdd * 1e12,
            "leakage !A": leak["!A"] * 1e9, "leakage A": leak["A"] * 1e9}


def liberty_point(path):
    """The same figures read from the kit's Liberty at SLEW and LOAD."""
    try:
        cell = next(group for group in parse(Path(path).read_text()).all("cell") if group.args[:1] == [CELL])
    except StopIteration:
        raise SimError(f"{path} has no {CELL}") from None
    except (OSError, UnicodeDecodeError, LibertyError) as error:
        raise SimError(f"{path}: {error}") from None
    pins = {group.args[0]: group for group in cell.all("pin")}
    try:
        tables = {group.kind: group for timing in pins["Y"].all("timing") for group in timing.groups}
        powers = {group.kind: group for power in pins["Y"].all("internal_power") for group in power.groups}
        found = {name: at(tables[name], SLEW, LOAD) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        found["energy"] = at(powers["rise_power"], SLEW, LOAD) + at(powers["fall_power"], SLEW, LOAD)
        found["capacitance"] = float(pins["A"].attributes["capacitance"])
        for power in cell.all("leakage_power"):
            found[f"leakage {power.attributes['when']}"] = float(power.attributes["value"])
    except (KeyError, ValueError, LibertyError) as error:
        raise SimError(f"{path}: {CELL} lacks a figure ({error})") from None
    if sorted(key for key in found if key.startswith("leakage")) != ["leakage !A", "leakage A"]:
        raise SimError(f"{path}: {CELL} has no leakage of both states")
    return found


def agrees(figure, ours, kit):
    """Within the arcs tolerance for times, and a factor of FACTOR for the rest."""
    if figure in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        return abs(ours - kit) <= max(PERCENT / 100 * abs(kit), PICOSECONDS / 1000)
    if kit <= 0 or ours <= 0:
        return False
    return 1 / FACTOR <= ours / kit <= FACTOR


def compare(ours, kit):
    """[(figure, ours, kit, within)] in the order of the Liberty's figures."""
    return [(figure, ours[figure], kit[figure], agrees(figure, ours[figure], kit[figure])) for figure in kit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.kit_sim", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--kit", type=Path, help="the kit's hd Liberty at tt (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        corner = corners.corner("tt_025C_1v80")
        kit = args.kit or corner.models.parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
        if not args.netlist.is_file():
            raise SimError(f"no netlist at {args.netlist}; signoff extract signoff/fo16.toml {CELL} writes it")
        with tempfile.TemporaryDirectory(prefix="kit-sim-") as folder:
            ours = measure(corner, args.netlist.resolve(), Path(folder))
        found = compare(ours, liberty_point(kit))
    except (SimError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for figure, mine, theirs, within in found:
        print(f"{figure} ours={mine:.6g} kit={theirs:.6g} {'agrees' if within else 'differs'}")
    return 0 if all(within for *_, within in found) else 1


if __name__ == "__main__":
    sys.exit(main())
