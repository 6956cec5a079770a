"""python -m fo16.char: Liberty of the fo16 cells from ngspice runs on their extracted netlists."""

import argparse
import json
import sys
from pathlib import Path

from fo16.schematics.cells import BY_NAME, CELLS

from . import characterise, corners, liberty


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.char", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: all)")
    parser.add_argument("--corner", action="append", required=True, help="such as tt_025C_1v80; may be given again")
    parser.add_argument("--jobs", "-j", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/fo16/lef/fo16.lef"))
    parser.add_argument("--out", type=Path, default=Path("build/fo16/lib"))
    parser.add_argument("--work", type=Path, default=Path("build/char"))
    parser.add_argument("--library", default="fo16")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in BY_NAME]
    if unknown:
        parser.error(f"no cell named {' '.join(unknown)}")
    chosen = [BY_NAME[name] for name in args.cells] or list(CELLS)
    targets = {name: args.out / f"{args.library}__{name}.lib" for name in args.corner}

    # A failed run leaves no Liberty behind, old or new.
    for path in targets.values():
        path.unlink(missing_ok=True)
    try:
        found = [corners.corner(name) for name in args.corner]
        areas = liberty.lef_areas(args.lef.read_text())
        netlists = {cell.name: args.extracted / f"{cell.name}.spice" for cell in chosen}
        results = characterise.characterise(chosen, found, netlists, args.work, args.jobs)
        texts = {corner.name: liberty.text(f"{args.library}__{corner.name}", corner, chosen, areas, results[corner.name]) for corner in found}
        for corner in found:
            liberty.check_corner(texts[corner.name], f"{args.library}__{corner.name}", corner)
    except (characterise.CharError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for corner in found:
        (args.work / corner.name).mkdir(parents=True, exist_ok=True)
        (args.work / corner.name / "figures.json").write_text(json.dumps(results[corner.name], indent=1, sort_keys=True))
        targets[corner.name].write_text(texts[corner.name])
        print(f"wrote {targets[corner.name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
