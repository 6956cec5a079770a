"""python -m fo16.bench.versus: reports/fo16_vs_hd.md, each fo16 cell beside its nearest cell of the kit's hd library."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from fo16.bench.datasheet import at
from fo16.char.verilog import LibertyError, parse

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130_fd_sc_hd__"
SLEW = 0.1  # ns
UNIT = 0.005  # pF of load for each unit of drive
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# fo16's families and the kit's that do the same
FAMILIES = {"inv": "inv", "buf": "buf", "ebufn": "ebufn", "tie": "conb", "tap": "tapvpwrvgnd", "esddiode": "diode", "fill": "fill"}
ARCS = {"inv": ("A", "Y"), "buf": ("A", "X"), "ebufn": ("A", "Z")}
COMMAND = "make vs-hd"


class VersusError(Exception):
    pass


def family_and_drive(name, prefix):
    found = re.fullmatch(rf"{re.escape(prefix)}([a-z]+)_(\d+)", name)
    return (found[1], int(found[2])) if found else (None, None)


def nearest(cell, kit_cells):
    """The kit cell of the cell's family whose drive is nearest its own; of two as near, the smaller drive."""
    family, drive = family_and_drive(cell, "fo16_")
    wanted = FAMILIES.get(family)
    found = []
    for name in kit_cells:
        kit_family, kit_drive = family_and_drive(name, KIT)
        if wanted and kit_family == wanted:
            found.append((abs(kit_drive - drive), kit_drive, name))
    return min(found)[2] if found else None


# Reading the views

def liberty_cells(path):
    try:
        return {group.args[0]: group for group in parse(Path(path).read_text()).all("cell")}
    except (OSError, UnicodeDecodeError, LibertyError) as error:
        raise VersusError(f"{path}: {error}") from None


def lef_sizes(path):
    """{macro: (width, height)} in um."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VersusError(f"cannot read {path} ({error.__class__.__name__})") from None
    found = {name: (float(width), float(height))
             for name, width, height in re.findall(r"^MACRO (\S+)\n(?:(?!^END).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)}
    if not found:
        raise VersusError(f"{path} holds no MACRO with a SIZE")
    return found


def pin_crossings(path):
    """{cell: {pin: crossings}} from the notes of a foqa pins report."""
    try:
        report = json.loads(Path(path).read_text())
        notes = [entry for check in report["checks"] if check["name"] == "pins" for entry in check["findings"] if entry["kind"] == "note"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VersusError(f"{path}: no readable foqa pins report ({error.__class__.__name__})") from None
    found = {}
    for note in notes:
        listed = re.fullmatch(r"worst pin \S+ with \d+ crossings? \((.*)\)", note["message"])
        if listed:
            found[note["cell"]] = {pin: int(count) for pin, count in (item.rsplit(" ", 1) for item in listed[1].split(", "))}
    if not found:
        raise VersusError(f"{path} gives no crossings of any cell")
    return found


# The kit's cells that its Liberty leaves out, which have their LEF area alone
UNTIMED = ("tapvpwrvgnd", "fill")


def figures(cells, sizes, name, load):
    """The cell's area, leakage, input capacitance and, for a driver, its arc's delays, transitions and energy at
    SLEW and load, in um2, nW, fF, ps and fJ."""
    if name not in cells:
        if family_and_drive(name, KIT)[0] not in UNTIMED:
            raise VersusError(f"no cell {name} in the Liberty")
        if name not in sizes:
            raise VersusError(f"no cell {name} in the LEF")
        width, height = sizes[name]
        return {"area": width * height}
    cell = cells[name]
    found = {"area": float(cell.attributes["area"])}
    if "cell_leakage_power" in cell.attributes:
        found["leakage"] = float(cell.attributes["cell_leakage_power"])
    pins = {group.args[0]: group for group in cell.all("pin")}
    inputs = [pin for pin, group in pins.items() if group.attributes.get("direction") == "input"]
    if inputs:
        found["capacitance"] = float(pins[inputs[0]].attributes["capacitance"]) * 1e3
    family, _ = family_and_drive(name, "fo16_" if name.startswith("fo16_") else KIT)
    if family in ARCS:
        pin, output = ARCS[family]
        timing = [group for group in pins[output].all("timing")
                  if group.attributes.get("related_pin") == pin and group.attributes.get("timing_type", "combinational") == "combinational"]
        power = [group for group in pins[output].all("internal_power") if group.attributes.get("related_pin") == pin]
        if len(timing) != 1 or len(power) != 1:
            raise VersusError(f"{name}: {len(timing)} timing and {len(power)} internal_power groups from {pin} to {output}, not one each")
        tables = {group.kind: group for group in [*timing[0].groups, *power[0].groups]}
        try:
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                found[kind] = at(tables[kind], SLEW, load) * 1e3
        except (KeyError, LibertyError) as error:
            raise VersusError(f"{name}: a table from {pin} to {output} can't be read at {SLEW} ns and {load * 1e3:g} fF ({error})") from None
        found["energy"] = found["rise_power"] + found["fall_power"]
    return found


# The report

COLUMNS = [("area", "area (um2)", "{:.3f}"), ("cell_rise", "rise (ps)", "{:.1f}"), ("cell_fall", "fall (ps)", "{:.1f}"),
           ("rise_transition", "rise slew (ps)", "{:.1f}"), ("fall_transition", "fall slew (ps)", "{:.1f}"),
           ("rise_power", "rise energy (fJ)", "{:.1f}"), ("fall_power", "fall energy (fJ)", "{:.1f}"),
           ("energy", "energy, both edges (fJ)", "{:.1f}"), ("capacitance", "input (fF)", "{:.2f}"), ("leakage", "leakage (nW)", "{:.4g}")]
PER_EDGE = ("rise_power", "fall_power")  # split by each library's own convention, so only their sum is compared


def pairs(ours, kit_cells):
    return [(name, nearest(name, kit_cells)) for name in ours]


def table(corner, ours, kit, our_sizes, kit_sizes, matched):
    lines = [f"### {corner}", "", "| fo16 cell | hd cell | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    ratios = {}
    for name, other in matched:
        if other is None:
            continue
        family, drive = family_and_drive(name, "fo16_")
        load = UNIT * drive
        mine, theirs = figures(ours, our_sizes, name, load), figures(kit, kit_sizes, other, load)
        cells = []
        for key, _, form in COLUMNS:
            if key in mine and key in theirs:
                ratio = mine[key] / theirs[key] if theirs[key] else None
                ratios[name, key] = ratio
                cells.append(f"{form.format(mine[key])} / {form.format(theirs[key])}" + (f" ({ratio:.2f})" if ratio is not None else ""))
            else:
                cells.append(form.format(mine[key]) + " / -" if key in mine else "-")
        lines.append(f"| {name} | {other.removeprefix(KIT)} | " + " | ".join(cells) + " |")
    return lines, ratios


def behind(ratios, corner):
    """Sentences that name, for each figure but the energy of one edge, the cells in which fo16 is larger than hd by 5%
    or more."""
    found = []
    for key, title, _ in COLUMNS:
        if key in PER_EDGE:
            continue
        names = [f"{name} ({ratio:.2f})" for (name, figure), ratio in sorted(ratios.items()) if figure == key and ratio and ratio >= 1.05]
        if names:
            found.append(f"At {corner}, fo16's {title.split(' (')[0]} is 5% or more above hd's in " + ", ".join(names) + ".")
    return found


def text(our_lib, kit_lib, our_sizes, kit_sizes, crossings, matched, sim):
    lines = ["<!-- Written by fo16/bench/versus.py (make vs-hd) from the committed fo16 views, the kit's hd views and the runs "
             "named below; do not edit. -->", "# fo16 beside sky130_fd_sc_hd", "",
             f"Each fo16 cell is set beside the hd cell of the same function with the nearest drive, from the committed Liberty "
             f"of fo16 and the kit's hd Liberty at {' and '.join(CORNERS)}, at {SLEW:g} ns input slew and {UNIT * 1e3:g} fF of "
             "load for each unit of drive (20 fF for a x4 cell). Each entry is fo16 / hd (ratio). A figure that hd's Liberty does "
             "not give is a dash: the kit gives no Liberty for its tap and fill cells, whose area comes from its LEF. Energy is "
             "fo16's per edge from VPWR, and hd's as its tables give it, whose split between the edges follows another convention, "
             "so the sum of the two is the figure to compare, and the only energy judged below. Leakage is the mean over the input "
             "states.", ""]
    unmatched = [name for name, other in matched if other is None]
    if unmatched:
        lines += [f"{', '.join(unmatched)} has no hd cell of the same function, so it has no row.", ""]
    every_ratio = {}
    for corner in CORNERS:
        rows, ratios = table(corner, our_lib[corner], kit_lib[corner], our_sizes, kit_sizes, matched)
        lines += rows + [""]
        every_ratio[corner] = ratios
    lines += ["## Where fo16 is behind", ""]
    for corner in CORNERS:
        lines += behind(every_ratio[corner], corner)
    lines += ["",
              "The tie, tap, diode and fill cells are twice hd's area or more because the fo16 row is 16 tracks (5.44 um) where "
              "hd's is 9 (2.72 um), and these cells are as wide as hd's or wider. fo16's pfets are regular-Vt where hd's are "
              "high-Vt, which makes fo16's rising edges faster and its leakage higher. fo16_buf_8's first stage is one finger "
              "against the kit's three, and fo16_esddiode_2's junctions are 2 um2 each against diode_2's 0.43 um2, so DIODE "
              "loads its net about five times as much. fo16_inv_4 takes three sites of the taller row, 7.507 um2, where hd's "
              "inv_4 is five of its own, 6.256 um2. fo16_ebufn_8's A drives the NAND and NOR that steer its output stage "
              "directly, 4.4 um of gate width, which makes its input larger than hd's.", "",
              "## Pin access", "",
              "Track crossings on which a router can land each signal pin, counted by `foqa pins` on both libraries.", "",
              "| fo16 cell | pins | hd cell | pins |", "|---|---|---|---|"]
    for name, other in matched:
        if other is None:
            continue
        mine = crossings["fo16"].get(name, {})
        theirs = crossings["hd"].get(other, {})
        lines.append(f"| {name} | {', '.join(f'{pin} {count}' for pin, count in mine.items()) or 'none'} | {other.removeprefix(KIT)} | "
                     f"{', '.join(f'{pin} {count}' for pin, count in theirs.items()) or 'none'} |")
    lines += ["", "## hd's Liberty beside a simulation of its own", "",
              f"`python -m fo16.bench.kit_sim` simulates sky130_fd_sc_hd__inv_4 again on the netlist that `signoff extract` writes "
              f"from the kit's GDS, with the kit's models at tt, at {SLEW:g} ns and 20 fF, and sets each figure beside the kit's tt "
              "Liberty. Delays and slews must agree within 5% or 2 ps, as signoff's arcs check holds fo16's, and energy, "
              "capacitance and leakage within a factor of 1.35.", "",
              "| figure | ngspice | hd Liberty | ratio | agrees |", "|---|---|---|---|---|"]
    for figure, ours, theirs, within in sim:
        lines.append(f"| {figure} | {ours:.5g} | {theirs:.5g} | {ours / theirs:.3f} | {'yes' if within else 'no'} |")
    differ = [figure for figure, _, _, within in sim if not within]
    lines += ["", ("The simulation differs from hd's Liberty beyond those bounds in " + ", ".join(differ) + ". It is reported as found, "
                   "and nothing was adjusted to meet it.") if differ else "Every figure agrees within those bounds.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.versus", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("--pins-fo16", type=Path, required=True, help="foqa pins report of fo16")
    parser.add_argument("--pins-hd", type=Path, required=True, help="foqa pins report of hd")
    parser.add_argument("--sim", type=Path, required=True, help="what python -m fo16.bench.kit_sim printed")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "fo16_vs_hd.md")
    args = parser.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise VersusError("PDK_ROOT is not set, so the kit's hd library can't be found")
        hd = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
        our_lib = {corner: liberty_cells(ROOT / "lib" / f"fo16__{corner}.lib") for corner in CORNERS}
        kit_lib = {corner: liberty_cells(hd / "lib" / f"sky130_fd_sc_hd__{corner}.lib") for corner in CORNERS}
        our_sizes, kit_sizes = lef_sizes(ROOT / "lef" / "fo16.lef"), lef_sizes(hd / "lef" / "sky130_fd_sc_hd.lef")
        crossings = {"fo16": pin_crossings(args.pins_fo16), "hd": pin_crossings(args.pins_hd)}
        sim = read_sim(args.sim)
        matched = pairs(sorted(our_sizes), sorted(kit_sizes))
        report = text(our_lib, kit_lib, our_sizes, kit_sizes, crossings, matched, sim)
    except VersusError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.write_text(report)
    print(f"wrote {args.out}")
    return 0


def read_sim(path):
    """[(figure, ours, kit, agrees)] from the lines that kit_sim printed."""
    try:
        printed = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VersusError(f"cannot read {path} ({error.__class__.__name__})") from None
    found = [(figure, float(ours), float(kit), verdict == "agrees")
             for figure, ours, kit, verdict in re.findall(r"^(.+?) ours=(\S+) kit=(\S+) (agrees|differs)$", printed, re.M)]
    if len(found) != 8:
        raise VersusError(f"{path} holds {len(found)} figures of the second simulation, not 8")
    return found


if __name__ == "__main__":
    sys.exit(main())
