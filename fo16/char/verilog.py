"""Verilog models of the fo16 cells, read from a Liberty file: each function, and delays from the middle of each table."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from .logic import TOKEN

WORD = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)
POWER = ("VGND", "VNB", "VPB", "VPWR")


class LibertyError(ValueError):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = WORD.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text at character {position}: {text[position:position + 30]!r}")
            break
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if string is not None:
            found.append(("word", string[1:-1]))
        elif mark:
            found.append(("mark", mark))
        elif word:
            found.append(("word", word))
    return found


def parse(text):
    """The library group of a Liberty text."""
    items, position = tokens(text), 0

    def expect(mark):
        nonlocal position
        if position >= len(items) or items[position] != ("mark", mark):
            got = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"expected '{mark}' at token {position}, found {got!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(items) and items[position] != ("mark", ")"):
            if items[position][0] == "word":
                found.append(items[position][1])
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        while position < len(items) and items[position] != ("mark", "}"):
            kind, name = items[position]
            if kind != "word":
                raise LibertyError(f"unexpected '{name}' at token {position}")
            position += 1
            if position < len(items) and items[position] == ("mark", ":"):
                position += 1
                value = []
                while position < len(items) and items[position] != ("mark", ";"):
                    value.append(items[position][1])
                    position += 1
                expect(";")
                group.attributes[name] = " ".join(value)
            else:
                args = arguments()
                if position < len(items) and items[position] == ("mark", "{"):
                    position += 1
                    child = Group(name, args)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    if position < len(items) and items[position] == ("mark", ";"):
                        position += 1
                    group.attributes.setdefault(name, []).append(args)

    if not items or items[0] != ("word", "library"):
        raise LibertyError("the text does not begin with a library group")
    position = 1
    library = Group("library", arguments())
    expect("{")
    body(library)
    expect("}")
    if position != len(items):
        raise LibertyError(f"text after the library group, at token {position}")
    return library


def verilog_expression(function):
    words = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")", "0": "1'b0", "1": "1'b1"}
    out = []
    for name, constant, other in TOKEN.findall(function.strip()):
        token = name or constant or other
        if token not in words and not name:
            raise LibertyError(f"cannot write the function {function!r} in Verilog")
        out.append(name or words[token])
    return " ".join(out).replace("~ ", "~")


def middle(table, name):
    rows = [[float(value) for value in row.replace(",", " ").split()] for row in table.attributes.get("values", [[]])[0]]
    if len(rows) < 1 or any(len(row) != len(rows[0]) for row in rows) or not rows[0]:
        raise LibertyError(f"{name} has no rectangular values")
    return rows[len(rows) // 2][len(rows[0]) // 2]


def module(cell, source):
    pins = [(group.args[0], group.attributes.get("direction")) for group in cell.all("pin")]
    if any(direction not in ("input", "output") for _, direction in pins):
        raise LibertyError(f"{cell.args[0]}: a pin with no input or output direction")
    power = [group.args[0] for group in cell.all("pg_pin") if group.args[0] in POWER]
    name = cell.args[0]
    lines = [f"// {name}, written by fo16/char/verilog.py from {source}; do not edit", "`timescale 1ns / 1ps", "`celldefine"]
    signals = ", ".join(pin for pin, _ in pins)
    lines += [f"module {name} ({signals}", "`ifdef USE_POWER_PINS", f"    {', ' if signals else ''}{', '.join(power)}", "`endif", ");"]
    lines += [f"    {direction} {pin};" for pin, direction in pins]
    if power:
        lines += ["`ifdef USE_POWER_PINS", f"    inout {', '.join(power)};", "`endif"]
    paths = []
    for group in cell.all("pin"):
        if group.attributes.get("direction") != "output":
            continue
        function = group.attributes.get("function")
        if function is None:
            raise LibertyError(f"{name}: the output {group.args[0]} has no function")
        output, value = group.args[0], verilog_expression(function)
        if "three_state" in group.attributes:
            value = f"({verilog_expression(group.attributes['three_state'])}) ? 1'bz : ({value})"
        lines += ["", f"    assign {output} = {value};"]
        delays = {}
        for timing in group.all("timing"):
            tables = {table.kind: table for table in timing.groups}
            related, kind = timing.attributes.get("related_pin"), timing.attributes.get("timing_type", "combinational")
            if not related or not {"cell_rise", "cell_fall"} <= tables.keys():
                raise LibertyError(f"{name}: the arc {related} to {output} lacks related_pin, cell_rise or cell_fall")
            delays.setdefault(related, {})[kind] = [middle(tables[table], f"{name} {table}") for table in ("cell_rise", "cell_fall")]
        for related, kinds in delays.items():
            if "combinational" in kinds:
                rise, fall = kinds["combinational"]
                paths.append(f"        ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
            else:
                if not {"three_state_enable", "three_state_disable"} <= kinds.keys():
                    raise LibertyError(f"{name}: {related} to {output} needs both three_state_enable and three_state_disable")
                (up, down), (off_low, off_high) = kinds["three_state_enable"], kinds["three_state_disable"]
                # 0-1, 1-0, 0-z, z-1, 1-z, z-0
                values = (up, down, off_low, up, off_high, down)
                paths.append(f"        ({related} => {output}) = ({', '.join(f'{value:.3f}' for value in values)});")
    if paths:
        lines += ["", "    specify", *paths, "    endspecify"]
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.char.verilog", description=__doc__)
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("build/fo16/verilog"))
    parser.add_argument("--library", default="fo16")
    args = parser.parse_args(argv)
    try:
        library = parse(args.lib.read_text())
        cells = library.all("cell")
        if not cells:
            raise LibertyError("no cell group")
        texts = {cell.args[0]: module(cell, args.lib.name) for cell in cells}
    except (LibertyError, OSError, UnicodeDecodeError) as error:
        print(f"error: {args.lib}: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / f"{name}.v").write_text(text)
    (args.out / f"{args.library}.v").write_text("\n".join(texts.values()))
    print(f"wrote {len(texts)} models into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
