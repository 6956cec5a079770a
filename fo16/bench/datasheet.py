"""Writes doc/datasheets/fo16_schmitt_2.md from signoff's spec table, the Liberty files and a run of the
threshold bench at ff."""

import argparse
import bisect
import csv
import sys
import tempfile
from pathlib import Path

from fo16.bench import schmitt
from fo16.char import corners
from fo16.char.verilog import LibertyError, parse

ROOT = Path(__file__).resolve().parents[2]
CELL = "fo16_schmitt_2"
SLEW, LOAD = 0.1, 0.010  # ns and pF: 5 fF for each unit of drive


def numbers(text):
    return [float(word) for word in text.replace(",", " ").split()]


def at(group, slew, load):
    """Bilinear interpolation in a 7 by 7 table, in its own units."""
    first, second = numbers(group.attributes["index_1"][0][0]), numbers(group.attributes["index_2"][0][0])
    values = [numbers(row) for row in group.attributes["values"][0]]
    i = max(0, min(len(first) - 2, bisect.bisect(first, slew) - 1))
    j = max(0, min(len(second) - 2, bisect.bisect(second, load) - 1))
    x, y = (slew - first[i]) / (first[i + 1] - first[i]), (load - second[j]) / (second[j + 1] - second[j])
    return (values[i][j] * (1 - x) * (1 - y) + values[i + 1][j] * x * (1 - y) + values[i][j + 1] * (1 - x) * y
            + values[i + 1][j + 1] * x * y)


def timing(path):
    cell = next((group for group in parse(path.read_text()).all("cell") if group.args[:1] == [CELL]), None)
    if cell is None:
        raise LibertyError(f"{path} has no {CELL}")
    pins = {group.args[0]: group for group in cell.all("pin")}
    tables = {group.kind: group for group in pins["X"].all("timing")[0].groups}
    return {"rise": at(tables["cell_rise"], SLEW, LOAD) * 1e3, "fall": at(tables["cell_fall"], SLEW, LOAD) * 1e3,
            "capacitance": float(pins["A"].attributes["capacitance"]) * 1e3}


def thresholds(values):
    with open(values) as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for corner in ("tt", "ss"):
        pick = {row["row"]: float(row["value"]) for row in rows if row["where"] == corner}
        found[corner] = (pick[f"schmitt_vt_plus_{corner}"], pick[f"schmitt_vt_minus_{corner}"], pick["schmitt_hysteresis"])
    return found


def text(found, ff, delays):
    corner_rows = [("tt, 1.80 V, 25 C", "tt", 1.8), ("ss, 1.60 V, 100 C", "ss", 1.6), ("ff, 1.95 V, -40 C", "ff", 1.95)]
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
        "VT+ is the level of A at which X rises through half the supply while A rises slowly, and VT- the level at which it "
        "falls while A falls. The specification bounds them at 0.65 and 0.35 of the supply, at least 0.15 V apart.",
        "",
        "| corner | VT+ (V) | bound | VT- (V) | bound | hysteresis (V) |",
        "|---|---|---|---|---|---|",
    ]
    for label, key, vdd in corner_rows:
        rising, falling, width = found[key] if key in found else ff
        lines.append(f"| {label} | {rising:.3f} | at most {0.65 * vdd:.2f} | {falling:.3f} | at least {0.35 * vdd:.2f} | {width:.3f} |")
    lines += [
        "",
        "The tt and ss rows are signoff's spec table (`build/signoff/fo16/spec/values.csv`) from `signoff run signoff/fo16.toml`, "
        "on the netlist that `signoff extract` writes. The ff row is a run of the same bench with the ff models, "
        "`python -m fo16.bench.schmitt --corner ff_n40C_1v95 --method bench`, before the ff configuration exists.",
        "",
        "## Timing",
        "",
        f"Read from the Liberty files at {SLEW:g} ns input slew and {LOAD * 1e3:g} fF.",
        "",
        "| corner | delay rising (ps) | delay falling (ps) | input capacitance (fF) |",
        "|---|---|---|---|",
    ]
    for label, key in (("tt", "tt"), ("ss", "ss")):
        figures = delays[key]
        lines.append(f"| {label} | {figures['rise']:.1f} | {figures['fall']:.1f} | {figures['capacitance']:.2f} |")
    lines += ["", "The delays include the time that A takes to pass from half the supply to the threshold, which grows with its slew.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheets" / f"{CELL}.md")
    args = parser.parse_args(argv)
    try:
        found = thresholds(ROOT / "build" / "signoff" / "fo16" / "spec" / "values.csv")
        delays = {key: timing(ROOT / "build" / "fo16" / "lib" / f"fo16__{name}.lib") for key, name in (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60"))}
        with tempfile.TemporaryDirectory(prefix="datasheet-") as folder:
            run = schmitt.bench(corners.corner("ff_n40C_1v95"), (ROOT / "build" / "extracted" / f"{CELL}.spice").resolve(), Path(folder))
        ff = (run["vt_plus_v"], run["vt_minus_v"], run["hysteresis_v"])
    except (OSError, KeyError, ValueError, LibertyError, schmitt.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text(found, ff, delays))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
