"""python -m fo16.block.instances: the instances of the routed bank against its netlist."""

import argparse
import re
import sys
from pathlib import Path

from . import openroad

ROOT = Path(__file__).resolve().parents[2]
TAP = "fo16_tap_1"
FILLS = ("fo16_fill_4", "fo16_fill_1")
ADDED = {TAP, *FILLS}  # the only masters that the flow may add
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


class InstanceError(Exception):
    pass


def netlist_instances(path):
    """{instance: cell} of a structural Verilog module, one instance a statement."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InstanceError(f"cannot read {path} ({error.__class__.__name__})") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"^\s*module\s+\w+", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise InstanceError(f"{path} holds no whole module")
    found = {}
    for cell, name in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.M):
        if cell in KEYWORDS:
            continue
        if name in found:
            raise InstanceError(f"{path}: the instance {name} is given twice")
        found[name] = cell
    if not found:
        raise InstanceError(f"{path} holds no instance")
    return found


def database_instances(odb):
    """{instance: master} of an OpenROAD database."""
    if not Path(odb).is_file():
        raise InstanceError(f"no database at {odb}")
    script = "\n".join([
        "read_db $::env(FO16_ODB)",
        "foreach inst [[ord::get_db_block] getInsts] {",
        '    puts "INSTANCE [$inst getName] [[$inst getMaster] getName]"',
        "}",
    ])
    try:
        printed = openroad.run(script, {"FO16_ODB": str(Path(odb).resolve())})
    except openroad.OpenroadError as error:
        raise InstanceError(f"{odb}: {error}") from None
    found = dict(re.findall(r"^INSTANCE (\S+) (\S+)$", printed, re.M))
    if not found:
        raise InstanceError(f"{odb} holds no instance")
    return found


def differences(netlist, database, added=ADDED):
    """Every instance that the database dropped, changed or added. Only taps and fills may be added."""
    found = []
    for name, cell in sorted(netlist.items()):
        if name not in database:
            found.append(f"{name} ({cell}) is in the netlist and not in the database")
        elif database[name] != cell:
            found.append(f"{name} is a {cell} in the netlist and a {database[name]} in the database")
    for name, master in sorted(database.items()):
        if name not in netlist and master not in added:
            found.append(f"{name} ({master}) is in the database and not in the netlist")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.block.instances", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("--netlist", type=Path, default=ROOT / "block" / "bank.v")
    parser.add_argument("--odb", type=Path, default=ROOT / "build" / "block" / "6_final.odb")
    args = parser.parse_args(argv)
    try:
        netlist, database = netlist_instances(args.netlist), database_instances(args.odb)
    except InstanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    found = differences(netlist, database)
    for line in found:
        print(f"differs: {line}")
    added = sum(1 for name in database if name not in netlist)
    print(f"{len(netlist)} instances of {args.netlist.name} in {args.odb.name}, and {added} taps and fills; {len(found)} differences")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
