"""foqa: checks of a standard-cell library for what the usual flow misses."""

import argparse
import os
import sys
from pathlib import Path

from . import kit as kits
from . import library as libraries
from .checks import abut, contacts, grid, lefgds, pins, wells
from .kit import InputError
from .report import Check, Report, read_baseline

# A check is a module with check(library, kit, cells, **options); OPTIONS lists its own arguments as
# (flags, keywords) for argparse, whose destinations are passed as the options.
CHECKS = {"lefgds": lefgds, "grid": grid, "wells": wells, "pins": pins, "contacts": contacts, "abut": abut}


def default_pdk():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / "sky130A" if root else None


def common(sub):
    sub.add_argument("cells", nargs="*", metavar="CELL", help="cells to judge (default: every cell of the library)")
    sub.add_argument("--pdk", type=Path, default=default_pdk(), help="the kit (default: $PDK_ROOT/sky130A)")
    sub.add_argument("--tech", type=Path, help="the kit's technology LEF (default: the nominal one under libs.ref)")
    sub.add_argument("--lib", type=Path, required=True, help="the library folder, with gds/, lef/, lib/ and cdl/")
    sub.add_argument("--name", help="the library's name, which its files carry (default: the folder's name)")
    sub.add_argument("-o", "--output", type=Path, help="write the JSON report here")
    sub.add_argument("--baseline", type=Path, help="an earlier report whose findings, each with a 'reason' beside it, are accepted")


def parser():
    top = argparse.ArgumentParser(prog="foqa", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True, metavar="CHECK")
    for name, module in CHECKS.items():
        sub = commands.add_parser(name, help=module.__doc__.splitlines()[0])
        common(sub)
        own = [sub.add_argument(*flags, **keywords).dest for flags, keywords in getattr(module, "OPTIONS", [])]
        sub.set_defaults(checks={name: own})

    # foqa check: every check in one report, with each one's options; abut on its sample unless --pairs all
    sub = commands.add_parser("check", help="every check, in one report")
    common(sub)
    every, added = {}, {}
    for name, module in CHECKS.items():
        every[name] = []
        for flags, keywords in getattr(module, "OPTIONS", []):
            dest = keywords.get("dest") or flags[-1].lstrip("-").replace("-", "_")
            if dest not in added:
                added[dest] = sub.add_argument(*flags, **keywords).dest
            every[name].append(added[dest])
    sub.set_defaults(checks=every, pairs="sample")
    return top


def judge(name, library, kit, cells, options, baseline):
    """One check's findings, with the baseline's accepted ones marked; an error is kept in the check."""
    check = Check(name, cells)
    try:
        check.findings = CHECKS[name].check(library, kit, cells, **options)
    except InputError as error:
        check.reason, check.details = str(error), error.details
        return check, []
    except Exception as error:  # a crash of a check is an error, never a pass
        check.reason = f"the check crashed: {error.__class__.__name__}: {error}"
        return check, []
    accepted = read_baseline(baseline, name) if baseline else {}
    found = {finding.key for finding in check.findings}
    check.accepted = {key: reason for key, reason in accepted.items() if key in found}
    check.settle()
    return check, [dict(zip(("check", "cell", "layer", "x", "y", "message"), key)) | {"reason": reason}
                   for key, reason in accepted.items() if key not in found]


def run(args, report):
    if args.pdk is None:
        raise InputError("no kit: give --pdk or set PDK_ROOT")
    kit = kits.load(args.pdk, args.tech)
    library = libraries.load(args.lib, kit, args.name)
    report.inputs = [{"kind": "technology LEF", "path": str(kit.tech_lef)}, *library.inputs()]
    report.notes = list(library.notes)
    unknown = [cell for cell in args.cells if cell not in library.macros]
    if unknown:
        raise InputError(f"the library {library.name} holds no cell {' '.join(unknown)}; its cells are {' '.join(library.cells)}")
    if args.baseline:
        for name in args.checks:
            read_baseline(args.baseline, name)
    cells = args.cells or library.cells
    for name, dests in args.checks.items():
        check, unmatched = judge(name, library, kit, cells, {dest: getattr(args, dest) for dest in dests}, args.baseline)
        report.checks.append(check)
        report.unmatched += unmatched


def main(argv=None):
    args = parser().parse_args(argv)
    report = Report(["foqa", *(argv if argv is not None else sys.argv[1:])])
    try:
        run(args, report)
    except InputError as error:
        report.error, report.error_details = str(error), error.details
        report.not_run = [{"check": name, "reason": "the error above stopped the run before any check"} for name in args.checks]
        report.checks = []
    for line in report.lines():
        print(line)
    if args.output:
        report.write(args.output)
    return report.exit_code
