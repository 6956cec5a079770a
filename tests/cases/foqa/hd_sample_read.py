"""Reads the sampled lefgds, grid, pins and contacts findings of a foqa run over the kit's hd against the kit's own
GDS and LEF, with KLayout and the LEF text and none of foqa's code, and prints what each record shows. For contacts it
adds the second cut where the finding puts it and runs the kit's KLayout deck on the cell with and without it.

    python tests/cases/foqa/hd_sample_read.py --sample sample.toml --folder /tmp/read

The sample is what `python -m foqa.summary ... --list` prints.
"""

import argparse
import os
import re
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"
HD = KIT / "libs.ref" / "sky130_fd_sc_hd"
DECK = KIT / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
GDS = {"nwell": (64, 20), "li1": (67, 20), "met1": (68, 20), "met5": (72, 20), "diff": (65, 20), "licon": (66, 44), "poly": (66, 20)}
PINS = {"nwell": [(64, 5), (64, 16)], "pwell": [(64, 59), (122, 16)], "li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)]}
BOUNDARY = [(235, 4), (236, 0)]


def macro(name):
    text = (HD / "lef" / "sky130_fd_sc_hd.lef").read_text()
    found = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.M | re.S)
    return found[1]


def texts(cell, layout, name):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == name:
                point = shapes.trans() * shape.text.trans.disp
                found.append(f"{info.layer}/{info.datatype} at ({point.x / 1000:g}, {point.y / 1000:g})")
            shapes.next()
    return found


def region(cell, layout, pair):
    index = layout.find_layer(*pair)
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def layers_of(text):
    return sorted(set(re.findall(r"LAYER (\w+)", text)))


def pin_text(body, pin):
    found = re.search(rf"^  PIN {re.escape(pin)}\n(.*?)^  END {re.escape(pin)}\n", body, re.M | re.S)
    return found[1] if found else ""


def read_lefgds(record, cell, layout):
    body = macro(record["cell"])
    message = record["message"]
    if "holds no GDS label" in message or "has no GDS pin shape" in message:
        pin = message.split()[1]
        pin_shapes = {layer: [str(p.bbox()) for p in region(cell, layout, pairs[1]).each()] for layer, pairs in PINS.items()}
        return [f"LEF PIN {pin} layers: {layers_of(pin_text(body, pin))}",
                f"texts named {pin}: {texts(cell, layout, pin) or 'none'}",
                f"pin-purpose shapes by layer: { {layer: shapes for layer, shapes in pin_shapes.items() if shapes} }"]
    if "boundary" in message:
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        shapes = {f"{pair[0]}/{pair[1]}": [str(p.bbox()) for p in region(cell, layout, pair).each()] for pair in BOUNDARY}
        return [f"LEF SIZE {size[1]} by {size[2]}", f"boundary shapes: {shapes}", f"cell bbox {cell.bbox()}"]
    if "lies under no PIN or OBS" in message:
        layer = message.split()[0]
        drawn = [str(p.bbox()) for p in region(cell, layout, GDS[layer]).merged().each()]
        return [f"GDS {layer}: {drawn}", f"LEF layers under OBS: {layers_of(body.split('OBS')[-1]) if 'OBS' in body else 'no OBS'}"]
    return ["not a kind this script reads"]


def read_grid(record, cell, layout):
    body = macro(record["cell"])
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
    site = re.search(r"SITE (\w+)", body)
    boundary = region(cell, layout, (235, 4)).bbox()
    return [f"LEF SIZE {size[1]} by {size[2]}, SITE {site[1] if site else 'none'}", f"GDS prBoundary {boundary}"]


def read_pins(record, cell, layout):
    """Each track crossing that falls inside the pin's LEF rectangles, with met1 tracks at 0.17 + 0.34 k and met2 at
    0.23 + 0.46 k, and what other li1 and met1 lies within 0.14 um of an L1M1 via's met1 pad (0.26 by 0.17 um) there."""
    body = macro(record["cell"])
    pin = record["message"].split()[1]
    rects = [tuple(float(v) for v in found) for found in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", pin_text(body, pin))]
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
    width = float(size[1])
    inside = []
    for k in range(0, 40):
        y = 0.17 + 0.34 * k
        for j in range(0, 80):
            x = 0.23 + 0.46 * j
            if x > width or y > 2.72:
                continue
            if any(a <= x - 0.085 and x + 0.085 <= c and b <= y - 0.085 and y + 0.085 <= d for a, b, c, d in rects):
                inside.append((x, y))
    met1 = region(cell, layout, GDS["met1"])
    crowded = []
    for x, y in inside:
        pad = db.Box(round((x - 0.13) * 1000), round((y - 0.085) * 1000), round((x + 0.13) * 1000), round((y + 0.085) * 1000))
        near = met1 & db.Region(pad.enlarged(140, 140))
        crowded.append(f"({x:.2f}, {y:.2f}) met1 within 0.14 um: {'yes' if not near.is_empty() else 'no'}")
    return [f"LEF PIN {pin}: {len(rects)} rectangles on {layers_of(pin_text(body, pin))}",
            f"crossings inside a rectangle with the via's 0.17 um square: {len(inside)}", *crowded]


def read_contacts(record, cell, layout, folder):
    """The cell alone, with a 0.17 um licon added at the finding's place, and with one added 0.08 um above the single
    cut as a control, each through the kit's KLayout deck (front end); the rules that fire with a cut and not without."""
    x, y = (float(v) for v in re.search(r"fits at \(([-\d.]+), ([-\d.]+)\)", record["message"]).groups())
    near = (record["x"], record["y"] + 0.25)  # a control: 0.08 um from the single cut, under licon.2
    fired = {}
    for label, extra in (("alone", None), ("with the cut", (x, y)), ("with a cut 0.08 um from the single one", near)):
        copy = db.Layout()
        copy.dbu = layout.dbu
        target = copy.create_cell(record["cell"])
        target.copy_tree(cell)
        if extra:
            cx, cy = round(extra[0] * 1000), round(extra[1] * 1000)
            target.shapes(copy.layer(*GDS["licon"])).insert(db.Box(cx - 85, cy - 85, cx + 85, cy + 85))
        path = folder / f"{record['cell']}_{label.split()[0]}_{len(fired)}.gds"
        copy.write(str(path))
        report = path.with_suffix(".lyrdb")
        done = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={path}", "-rd", f"top_cell={record['cell']}",
                               "-rd", f"report={report}", "-rd", "thr=1", "-rd", "feol=true", "-rd", "beol=false", "-rd", "offgrid=true"],
                              capture_output=True, text=True, timeout=900)
        if done.returncode != 0 or not report.exists():
            return [f"the deck did not run ({done.returncode}): {done.stderr[-300:]}"]
        tree = ElementTree.parse(report)
        fired[label] = sorted({item.findtext("category").strip("'") for item in tree.getroot().iter("item")})
    diff = region(cell, layout, GDS["diff"]) & db.Region(db.Box(round(x * 1000) - 85, round(y * 1000) - 85, round(x * 1000) + 85, round(y * 1000) + 85))
    return [f"rules alone: {fired['alone'] or 'none'}", f"rules with the cut: {fired['with the cut'] or 'none'}",
            f"new with the cut: {sorted(set(fired['with the cut']) - set(fired['alone'])) or 'none'}",
            f"new with the control cut: {sorted(set(fired['with a cut 0.08 um from the single one']) - set(fired['alone'])) or 'none'}",
            f"the cut's square on diff: {diff.area() == 170 * 170}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sample", type=Path, required=True)
    parser.add_argument("--folder", type=Path, required=True)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(HD / "gds" / "sky130_fd_sc_hd.gds"))
    for record in tomllib.loads(args.sample.read_text())["read"]:
        cell = layout.cell(record["cell"])
        reader = {"lefgds": read_lefgds, "grid": read_grid, "pins": read_pins}.get(record["check"])
        if record["check"] == "contacts":
            lines = read_contacts(record, cell, layout, args.folder)
        elif reader:
            lines = reader(record, cell, layout)
        else:
            continue
        print(f"{record['check']} {record['cell']} {record['layer']} ({record['x']:g}, {record['y']:g}): {record['message']}")
        for line in lines:
            print(f"    {line}")


if __name__ == "__main__":
    main()
