"""Clamp voltages of fo16_esddiode_2 at 1 mA on its extracted netlist, at any corner of the kit.

A DC sweep of a voltage on DIODE, past VPWR and then below VGND, with the current read at each point and
crossed here. It is a second method beside signoff's run of benches/esd.sp, which forces the current.
"""

import argparse
import sys
from pathlib import Path

from .sweep import BenchError, crossing, read, run, swept

ROOT = Path(__file__).resolve().parents[2]
CURRENT = 1e-3
STEP = 0.001
REACH = 1.5


def header(corner, netlist):
    return [f"* fo16_esddiode_2 clamp at {corner.name}", f'.lib "{corner.models}" {corner.process}', f'.include "{netlist}"',
            f".temp {corner.temp:g}"]


def sweep(corner, netlist, folder):
    """(DIODE above VPWR, VGND above DIODE) where 1 mA flows into DIODE and out of it."""
    body = ["Xdut DIODE 0 0 VPWR VPWR fo16_esddiode_2", f"Vpwr VPWR 0 {corner.vdd:g}", "Vdiode DIODE 0 0"]
    found = []
    # -i(Vdiode) is the current into DIODE
    for name, start, stop, step, current in (("up", corner.vdd, corner.vdd + REACH, STEP, "-i(Vdiode)"),
                                            ("down", 0, -REACH, -STEP, "i(Vdiode)")):
        control = [".control", "set num_threads=1", f"dc Vdiode {start:g} {stop:g} {step:g}", f"wrdata {name}.txt {current}", ".endc", ".end"]
        run("\n".join(header(corner, netlist) + body + control), folder, name)
        volts, amps = read(folder / f"{name}.txt", name)
        found.append(abs(crossing(volts, amps, CURRENT, True, "the DIODE current", "A") - start))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.esd", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "fo16_esddiode_2.spice")
    args = parser.parse_args(argv)
    try:
        up, down = swept(sweep, args.corner, args.netlist, "esd-")
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"up_1ma_v = {up:.4f}")
    print(f"down_1ma_v = {down:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
