"""Thresholds of fo16_schmitt_2 on its extracted netlist, at any corner of the kit.

A DC sweep of A up and then down, whose every point starts from the one before and so keeps the state. It is
a second method beside signoff's run of benches/schmitt.sp.
"""

import argparse
import sys
from pathlib import Path

from .sweep import BenchError, crossing, read, run, swept

ROOT = Path(__file__).resolve().parents[2]
STEP = 0.001


def header(corner, netlist):
    return [f"* fo16_schmitt_2 thresholds at {corner.name}", f'.lib "{corner.models}" {corner.process}', f'.include "{netlist}"',
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def sweep(corner, netlist, folder):
    """(VT+, VT-) from a DC sweep up and a DC sweep down, each written out and crossed here."""
    body = ["Xdut A 0 0 VPWR VPWR X fo16_schmitt_2", f"Vpwr VPWR 0 {corner.vdd:g}", "Va A 0 0"]
    found = []
    for name, start, stop, step in (("up", 0, corner.vdd, STEP), ("down", corner.vdd, 0, -STEP)):
        control = [".control", "set num_threads=1", f"dc Va {start:g} {stop:g} {step:g}", f"wrdata {name}.txt v(X)", ".endc", ".end"]
        run("\n".join(header(corner, netlist) + body + control), folder, name)
        inputs, outputs = read(folder / f"{name}.txt", name)
        found.append(crossing(inputs, outputs, corner.vdd / 2, name == "up"))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.schmitt", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "fo16_schmitt_2.spice")
    args = parser.parse_args(argv)
    try:
        rising, falling = swept(sweep, args.corner, args.netlist, "schmitt-")
        found = {"vt_plus_v": rising, "vt_minus_v": falling, "hysteresis_v": rising - falling}
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for key, value in found.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
