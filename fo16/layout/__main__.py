"""python -m fo16.layout [--sticks DIR] [--out DIR] [CELL ...]"""

import argparse
import sys
from pathlib import Path

from . import generate, stick


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.layout", description="Draw fo16 cells from their stick files.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every stick file)")
    parser.add_argument("--sticks", default="fo16/sticks", type=Path)
    parser.add_argument("--row", default=generate.ROW_FILE, type=Path)
    parser.add_argument("--out", default="build/fo16/gds", type=Path)
    args = parser.parse_args(argv)

    every = sorted(path.stem for path in args.sticks.glob("*.stick"))
    names = args.cells or every
    try:
        row = generate.load_row(args.row)
        built = [generate.build(stick.read(args.sticks / f"{name}.stick"), row) for name in names]
    except stick.StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {args.row}: {error}", file=sys.stderr)
        return 1

    # Nothing is written until every cell has been drawn.
    for cell in built:
        generate.write([cell], args.out / f"{cell.name}.gds")
    if not args.cells:
        generate.write(built, args.out / "fo16.gds")
    print(f"drew {len(built)} cells into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
