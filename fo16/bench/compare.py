"""fo16's drivers beside their nearest cells of the kit's hd library, read from two tt Liberty files."""

import argparse
import os
import sys
from pathlib import Path

from fo16.bench.datasheet import at
from fo16.char.verilog import LibertyError, parse

ROOT = Path(__file__).resolve().parents[2]
SLEW = 0.1  # ns
# cell: input, output, load in pF (5 fF for each unit of drive), nearest kit cell
POINTS = {
    "fo16_inv_4": ("A", "Y", 0.020, "sky130_fd_sc_hd__inv_4"),
    "fo16_buf_8": ("A", "X", 0.040, "sky130_fd_sc_hd__buf_8"),
    "fo16_buf_16": ("A", "X", 0.080, "sky130_fd_sc_hd__buf_16"),
    "fo16_ebufn_8": ("A", "Z", 0.040, "sky130_fd_sc_hd__ebufn_8"),
    "fo16_schmitt_2": ("A", "X", 0.010, None),
}


class CompareError(Exception):
    pass


def cells_of(path):
    try:
        return {group.args[0]: group for group in parse(Path(path).read_text()).all("cell")}
    except (OSError, UnicodeDecodeError, LibertyError) as error:
        raise CompareError(f"{path}: {error}") from None


def related(group, pin):
    return group.attributes.get("related_pin", "").strip('"') == pin


def figures(cells, name, pin, output, load):
    """Delays and energy in ps and fJ at SLEW and load, and the input's capacitance in fF."""
    if name not in cells:
        raise CompareError(f"no cell {name}")
    pins = {group.args[0]: group for group in cells[name].all("pin")}
    if pin not in pins or output not in pins:
        raise CompareError(f"{name} has no pin {pin} or {output}")
    timings = [group for group in pins[output].all("timing")
               if related(group, pin) and group.attributes.get("timing_type", "combinational") == "combinational"]
    powers = [group for group in pins[output].all("internal_power") if related(group, pin)]
    if len(timings) != 1 or len(powers) != 1:
        raise CompareError(f"{name}: {len(timings)} timing and {len(powers)} internal_power groups from {pin} to {output}, not one each")
    tables = {group.kind: group for group in [*timings[0].groups, *powers[0].groups]}
    missing = {"cell_rise", "cell_fall", "rise_power", "fall_power"} - tables.keys()
    if missing:
        raise CompareError(f"{name}: no {' or '.join(sorted(missing))} from {pin} to {output}")
    try:
        capacitance = float(pins[pin].attributes["capacitance"]) * 1e3
    except (KeyError, ValueError):
        raise CompareError(f"{name}: {pin} has no capacitance") from None
    try:
        return {"rise": at(tables["cell_rise"], SLEW, load) * 1e3, "fall": at(tables["cell_fall"], SLEW, load) * 1e3,
                "energy": (at(tables["rise_power"], SLEW, load) + at(tables["fall_power"], SLEW, load)) * 1e3, "capacitance": capacitance}
    except LibertyError as error:
        raise CompareError(f"{name}: a table from {pin} to {output} can't be read at {SLEW} ns and {load * 1e3:g} fF ({error})") from None


def slower_edges(fast, slow, name, pin, output, load):
    """The edges of an arc on which the first library's delay at SLEW and load is not shorter than the second's."""
    first, second = figures(fast, name, pin, output, load), figures(slow, name, pin, output, load)
    return [edge for edge in ("rise", "fall") if first[edge] >= second[edge]]


def rows(ours, kit):
    lines = [f"At tt, {SLEW:g} ns input slew and 5 fF per unit of drive.", "",
             "| cell | load (fF) | rise (ps) | fall (ps) | rise plus fall energy (fJ) | A capacitance (fF) |", "|---|---|---|---|---|---|"]
    for name, (pin, output, load, nearest) in POINTS.items():
        for cells, cell in ((ours, name), (kit, nearest)):
            if cell is None:
                continue
            found = figures(cells, cell, pin, output, load)
            label = f"{cell} ({pin} to {output})" if "ebufn" in cell else cell
            lines.append(f"| {label} | {load * 1e3:g} | {found['rise']:.1f} | {found['fall']:.1f} | {found['energy']:.1f} | {found['capacitance']:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.compare", description=__doc__)
    parser.add_argument("--lib", type=Path, default=ROOT / "lib" / "fo16__tt_025C_1v80.lib")
    parser.add_argument("--kit", type=Path, help="the kit's hd Liberty at tt (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise CompareError("PDK_ROOT is not set, so the kit's Liberty can't be found")
            kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
        lines = rows(cells_of(args.lib), cells_of(kit))
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
