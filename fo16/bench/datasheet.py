"""Writes doc/datasheets/fo16_schmitt_2.md from signoff's spec table and the Liberty files."""

import argparse
import bisect
import csv
import sys
from pathlib import Path

from fo16.bench.spec_report import ReportError, spec_rows
from fo16.char.verilog import LibertyError, parse

ROOT = Path(__file__).resolve().parents[2]
CELL = "fo16_schmitt_2"
SLEW, LOAD = 0.1, 0.010  # ns and pF: 5 fF for each unit of drive


def numbers(text):
    return [float(word) for word in text.replace(",", " ").split()]


def at(group, slew, load):
    """Bilinear interpolation in a delay table, in its own units, refused outside the table."""
    name = f"{group.kind} ({' '.join(group.args)})"
    try:
        first, second = numbers(group.attributes["index_1"][0][0]), numbers(group.attributes["index_2"][0][0])
        values = [numbers(row) for row in group.attributes["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise LibertyError(f"{name} has no readable index_1, index_2 and values") from None
    if (len(first) < 2 or len(second) < 2 or len(values) != len(first) or any(len(row) != len(second) for row in values)
            or first != sorted(set(first)) or second != sorted(set(second))):
        raise LibertyError(f"{name} is not a table of {len(first)} slews by {len(second)} loads")
    if not first[0] <= slew <= first[-1]:
        raise LibertyError(f"{name}: the slew {slew:g} lies outside {first[0]:g} to {first[-1]:g}")
    if not second[0] <= load <= second[-1]:
        raise LibertyError(f"{name}: the load {load:g} lies outside {second[0]:g} to {second[-1]:g}")

    i = min(len(first) - 2, bisect.bisect(first, slew) - 1)
    j = min(len(second) - 2, bisect.bisect(second, load) - 1)
    x, y = (slew - first[i]) / (first[i + 1] - first[i]), (load - second[j]) / (second[j + 1] - second[j])
    return (values[i][j] * (1 - x) * (1 - y) + values[i + 1][j] * x * (1 - y) + values[i][j + 1] * (1 - x) * y
            + values[i + 1][j + 1] * x * y)


def timing(path):
    """Delays in ps at SLEW and LOAD, and the input capacitance in fF."""
    cell = next((group for group in parse(path.read_text()).all("cell") if group.args[:1] == [CELL]), None)
    if cell is None:
        raise LibertyError(f"{path} has no {CELL}")
    pins = {group.args[0]: group for group in cell.all("pin")}
    arcs = pins["X"].all("timing") if "X" in pins else []
    if not arcs:
        raise LibertyError(f"{path}: {CELL} has no timing arc to X")
    tables = {group.kind: group for group in arcs[0].groups}
    for name in ("cell_rise", "cell_fall"):
        if name not in tables:
            raise LibertyError(f"{path}: the arc of {CELL} to X has no {name}")
    try:
        capacitance = float(pins["A"].attributes["capacitance"])
    except (KeyError, ValueError):
        raise LibertyError(f"{path}: {CELL} has no readable capacitance on A") from None
    try:
        rise, fall = at(tables["cell_rise"], SLEW, LOAD), at(tables["cell_fall"], SLEW, LOAD)
    except LibertyError as error:
        raise LibertyError(f"{path}: {CELL} {error}") from None
    return {"rise": rise * 1e3, "fall": fall * 1e3, "capacitance": capacitance * 1e3}


def thresholds(values):
    """(VT+, VT-, hysteresis) in V at tt and ss, from signoff's values.csv."""
    with open(values) as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for corner in ("tt", "ss"):
        figures = []
        for name in (f"schmitt_vt_plus_{corner}", f"schmitt_vt_minus_{corner}", "schmitt_hysteresis"):
            picked = [row.get("value") for row in rows if row.get("row") == name and row.get("where") == corner]
            if len(picked) != 1:
                raise ValueError(f"{values} holds {len(picked)} rows {name} at {corner}, not one")
            try:
                figures.append(float(picked[0]))
            except (TypeError, ValueError):
                raise ValueError(f"{values}: {name} at {corner} is {picked[0]!r}, not a number") from None
        found[corner] = tuple(figures)
    return found


def ff_thresholds(report):
    """(VT+, VT-, hysteresis) in V at ff, from the report of the fo16-ff run that make corners writes."""
    rows = spec_rows(report)
    wanted = ("schmitt_vt_plus_ff", "schmitt_vt_minus_ff", "schmitt_hysteresis")
    lacking = [name for name in wanted if (name, "ff") not in rows]
    if lacking:
        raise ValueError(f"{report} holds no {' or '.join(lacking)} at ff")
    return tuple(rows[name, "ff"] for name in wanted)


def text(found, delays):
    lines = [
        "<!-- Written by fo16/bench/datasheet.py (make datasheet); the figures name the runs that made them. -->",
        "# fo16_schmitt_2",
        "",
        "fo16_schmitt_2 is the receiver of the fo16 pad ring: X follows A, with hysteresis, so that a slow or noisy edge "
        "from a pad gives one clean edge inside. A six-transistor Schmitt trigger drives an inner node, and an inverter "
        "of two fingers drives X. Each feedback device is two gates in series, a quarter of the strength of the two "
        "input fingers beside it, which sets the thresholds near 0.58 and 0.42 of the supply.",
        "",
        "The kit's hd library has no Schmitt cell, so there is none to set this one beside.",
        "",
        "## Pins",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
        "| A | input | |",
        "| X | output | A, with hysteresis |",
        "| VPWR, VGND | supply | |",
        "| VPB, VNB | wells | |",
        "",
        "## Thresholds",
        "",
        "VT+ is the level of A at which X rises through half the supply while A ramps from 0 V to the supply over 1 us, and "
        "VT- the level at which X falls while A ramps back over 1 us. The specification bounds them at 0.65 and 0.35 of the "
        "supply, at least 0.15 V apart.",
        "",
        "| corner | VT+ (V) | bound | VT- (V) | bound | hysteresis (V) |",
        "|---|---|---|---|---|---|",
    ]
    for label, key, vdd in (("tt, 1.80 V, 25 C", "tt", 1.8), ("ss, 1.60 V, 100 C", "ss", 1.6), ("ff, 1.95 V, -40 C", "ff", 1.95)):
        rising, falling, width = (f"{figure:.3f}" for figure in found[key])
        lines.append(f"| {label} | {rising} | at most {0.65 * vdd:g} | {falling} | at least {0.35 * vdd:g} | {width} |")
    lines += [
        "",
        "The tt and ss rows are signoff's spec table (`build/signoff/fo16/spec/values.csv`) from `signoff run signoff/fo16.toml`, "
        "on the netlist that `signoff extract` writes. The ff row is the spec table of `signoff run signoff/fo16-ff.toml`, which "
        "`make corners` runs and keeps in `reports/fo16-ff.md`.",
        "",
        "## Timing",
        "",
        f"Read from the Liberty files at {SLEW:g} ns input slew and {LOAD * 1e3:g} fF: tt and ss as built, and ff as committed in "
        "`lib/`, since only `make corners` builds it.",
        "",
        "| corner | delay rising (ps) | delay falling (ps) | input capacitance (fF) |",
        "|---|---|---|---|",
    ]
    for label, key in (("tt", "tt"), ("ss", "ss"), ("ff", "ff")):
        figures = delays[key]
        lines.append(f"| {label} | {figures['rise']:.1f} | {figures['fall']:.1f} | {figures['capacitance']:.2f} |")
    lines += ["", "The delays include the time that A takes to pass from half the supply to the threshold, which grows with its slew.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheets" / f"{CELL}.md")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "fo16" / "spec" / "values.csv")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "fo16" / "lib")
    parser.add_argument("--ff", type=Path, default=ROOT / "reports" / "fo16-ff.md", help="the report of the fo16-ff run")
    parser.add_argument("--ff-lib", type=Path, default=ROOT / "lib" / "fo16__ff_n40C_1v95.lib")
    args = parser.parse_args(argv)
    try:
        found = thresholds(args.values) | {"ff": ff_thresholds(args.ff)}
        delays = {key: timing(args.lib / f"fo16__{name}.lib") for key, name in (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60"))}
        delays["ff"] = timing(args.ff_lib)
    except (OSError, ValueError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text(found, delays))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
