"""Write the CDL and SPICE netlists of the fo16 cells."""

import argparse
import sys
from pathlib import Path

from . import netlister
from .cells import BY_NAME, CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.schematics", description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/fo16"), help="output folder (default build/fo16)")
    parser.add_argument("--netlister", choices=("hdl21", "plain"), default="hdl21")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default all, with the library file)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in BY_NAME]
    if unknown:
        parser.error(f"no cell named {', '.join(unknown)} (cells: {' '.join(BY_NAME)})")
    cells = [BY_NAME[name] for name in dict.fromkeys(args.cells)] or list(CELLS)

    tool = netlister.TOOL
    if args.netlister == "hdl21":
        try:
            from . import hdl21_netlist
        except ImportError as error:
            if error.name not in ("hdl21", "sky130_hdl21", "vlsirtools"):
                raise
            sys.exit(f"{error.name} is not installed here: run .venv/hdl21/bin/python, or pass --netlister plain")
        cells, tool = hdl21_netlist.described(cells), hdl21_netlist.TOOL

    for path in netlister.write(cells, args.out, tool, library=not args.cells):
        print(path)


if __name__ == "__main__":
    main()
