"""LEF pins against the drawn metal of their labelled nets and the library's pin-shape convention, SIZE against the
boundary, OBS over all metal."""

import klayout.db as db

from ..kit import InputError
from ..report import Finding

NAME = "lefgds"


def um(value):
    return round(value / 1000, 4)


def finding(cell, layer, box, message):
    return Finding(NAME, cell, layer, um((box.left + box.right) / 2), um((box.bottom + box.top) / 2), message)


def region(cell, layout, pair):
    index = layout.find_layer(*pair) if pair else None
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def texts(cell, layout, pairs):
    """(name, point) of the texts on the given layers, flattened."""
    found = []
    for pair in pairs:
        index = layout.find_layer(*pair) if pair else None
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                found.append((shape.text_string, db.Point(point.x, point.y)))
            shapes.next()
    return found


# The drawn net of a label, traced through the cuts

def stack(kit):
    """[(cut, layer below, layer above)] in the technology LEF's order, the GDS layer of each; under the first cut lies
    poly (its diffusion is left out: it joins a transistor's source and drain)."""
    order = list(kit.layers.items())
    found, below = [], "poly"
    for index, (name, kind) in enumerate(order):
        if kind == "ROUTING":
            below = name
        elif kind == "CUT":
            above = next((layer for layer, then in order[index + 1:] if then == "ROUTING"), None)
            # The KLayout layer names number the first contact: the LEF's licon is licon1.
            purposes = kit.gds.get(name) or kit.gds.get(f"{name}1") or {}
            if "drawing" not in purposes or above is None or "drawing" not in kit.gds.get(below, {}):
                raise InputError(f"{kit.layer_names}: the cut {name} of the technology LEF has no drawing layer, or no layer "
                                 f"below or above it, so pins can't be traced through it")
            found.append((purposes["drawing"], below, above))
    return found


def drawn_layers(cell, layout, kit):
    """The merged drawing of each traced layer, and each cut with the layers it joins."""
    layers = {layer for _, below, above in stack(kit) for layer in (below, above)}
    return {layer: region(cell, layout, kit.gds[layer]["drawing"]).merged() for layer in layers}, \
        [(region(cell, layout, pair), below, above) for pair, below, above in stack(kit)]


def net_of(cell, layout, kit, pin, traced):
    """{layer: region} of the drawn shapes joined to the GDS labels of the pin's name, through the cuts, or None when
    no such label lies on a drawn shape of its layer."""
    drawn, cuts = traced
    net, seeded = {}, False
    for layer, shapes in drawn.items():
        purposes = kit.gds.get(layer, {})
        points = [point for text, point in texts(cell, layout, [purposes.get("label"), purposes.get("pin")]) if text == pin]
        net[layer] = shapes.interacting(db.Region([db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1) for point in points]))
        seeded = seeded or not net[layer].is_empty()
    if not seeded:
        return None
    grown = True
    while grown:
        grown = False
        for shapes, below, above in cuts:
            joined = shapes.interacting(net[below]) + shapes.interacting(net[above])
            for layer in (below, above):
                more = drawn[layer].interacting(joined)
                if more.count() > net[layer].count():
                    net[layer], grown = more, True
    return net


# The pin-shape convention

COVER = "cover"  # labelled GDS pin shapes cover each LEF PIN rectangle
MARK = "mark"  # each pin has a labelled GDS pin shape on some routing layer, and its LEF PIN rectangles reach beyond them

SAYS = {COVER: "GDS pin shapes labelled with the pin's name cover each LEF PIN rectangle",
        MARK: "each pin has a GDS pin shape labelled with its name on some routing layer, and the LEF PIN rectangles reach beyond it onto the pin's drawn metal"}


def pin_shapes(cell, layout, kit, layer, pin):
    purposes = kit.gds.get(layer, {})
    names = [point for text, point in texts(cell, layout, [purposes.get("label"), purposes.get("pin")]) if text == pin]
    shapes = region(cell, layout, purposes.get("pin")).merged()
    return db.Region([polygon for polygon in shapes.each() if any(polygon.inside(point) for point in names)])


def marked(cell, layout, kit, pin):
    """Whether a GDS pin shape on some routing layer holds a label of the pin's name."""
    return any(not pin_shapes(cell, layout, kit, layer, pin).is_empty() for layer in kit.metals)


def routed(macro, kit):
    return {pin: [(layer, box) for layer, box in rectangles if kit.layers.get(layer) == "ROUTING"]
            for pin, rectangles in sorted(macro.pins.items())}


def convention_of(macro, cell, layout, kit):
    """COVER, MARK, None (some pin has no labelled pin shape) or "" (the cell has no pin on a routing layer) for one cell."""
    pins = {pin: rectangles for pin, rectangles in routed(macro, kit).items() if rectangles}
    if not pins:
        return ""
    shapes = {(pin, layer): pin_shapes(cell, layout, kit, layer, pin) for pin, rectangles in pins.items() for layer, _ in rectangles}
    if all((db.Region(box) - shapes[pin, layer]).is_empty() for pin, rectangles in pins.items() for layer, box in rectangles):
        return COVER
    if all(marked(cell, layout, kit, pin) for pin in pins):
        return MARK
    return None


def convention(library, kit):
    """(convention, cells that follow it, cells with routed pins) of the library: the one most of its cells follow,
    COVER on a tie."""
    read = [convention_of(library.macros[name], library.gds.cell(name), library.gds, kit) for name in library.cells]
    counts = {kind: read.count(kind) for kind in (COVER, MARK)}
    kind = COVER if counts[COVER] >= counts[MARK] else MARK
    return kind, counts[kind], len(read) - read.count("")


def pins(name, macro, cell, layout, kit, kind):
    found, traced = [], drawn_layers(cell, layout, kit)
    for pin, rectangles in sorted(macro.pins.items()):
        wells, net = {}, None
        for layer, box in rectangles:
            purposes = kit.gds.get(layer, {})
            if kit.layers.get(layer) != "ROUTING":
                names = [point for text, point in texts(cell, layout, [purposes.get("label"), purposes.get("pin")]) if text == pin]
                wells.setdefault(layer, []).append((box, names))
                continue
            net = net or net_of(cell, layout, kit, pin, traced) or {}
            if not net:
                found.append(finding(name, layer, box, f"PIN {pin} on {layer}: no GDS label {pin} lies on a drawn shape of its layer, so its net can't be traced"))
                continue
            beyond = db.Region(box) - net.get(layer, db.Region())
            if not beyond.is_empty():
                found.append(finding(name, layer, beyond.bbox(), f"PIN {pin} on {layer} reaches off the drawn {layer} of the net "
                                     f"labelled {pin}, traced through the cuts"))
            if kind == COVER and not (db.Region(box) - pin_shapes(cell, layout, kit, layer, pin)).is_empty():
                found.append(finding(name, layer, box, f"PIN {pin} on {layer} is not covered by GDS pin shapes of {layer} labelled {pin}"))
        if kind == MARK and net and not marked(cell, layout, kit, pin):
            layer, box = next((layer, box) for layer, box in rectangles if kit.layers.get(layer) == "ROUTING")
            found.append(finding(name, layer, box, f"PIN {pin} has no GDS pin shape labelled {pin}, against the library's convention"))
        for layer, boxes in sorted(wells.items()):
            if not any(box.contains(point) for box, names in boxes for point in names):
                found.append(finding(name, layer, boxes[0][0], f"PIN {pin} on {layer} holds no GDS label {pin} of {layer}"))
    return found


def size(name, macro, cell, layout, kit):
    boundary = db.Region()
    for pair in kit.boundary:
        boundary += region(cell, layout, pair)
    if boundary.is_empty():
        return [finding(name, "boundary", macro.box, "the GDS has no cell boundary")]
    if boundary.bbox() != macro.box:
        return [finding(name, "boundary", boundary.bbox(), f"SIZE {um(macro.box.width())} by {um(macro.box.height())} at "
                        f"({um(macro.box.left)}, {um(macro.box.bottom)}) differs from the GDS boundary "
                        f"{um(boundary.bbox().width())} by {um(boundary.bbox().height())} at ({um(boundary.bbox().left)}, {um(boundary.bbox().bottom)})")]
    return []


def obstructions(name, macro, cell, layout, kit):
    found = []
    for layer in kit.metals:
        drawn = region(cell, layout, kit.gds[layer].get("drawing"))
        if drawn.is_empty():
            continue
        covered = db.Region([box for pin in macro.pins.values() for on, box in pin if on == layer])
        covered += db.Region([box for on, box in macro.obs if on == layer])
        for polygon in (drawn - covered).merged().each():
            found.append(finding(name, layer, polygon.bbox(), f"{layer} of the GDS lies under no PIN or OBS of the LEF"))
    return found


def check(library, kit, cells=None):
    kind, following, read = convention(library, kit)
    found = [Finding(NAME, "", "pins", 0, 0, f"the library's pin-shape convention, read from {following} of its {read} cells with pins on routing layers: "
                     f"{SAYS[kind]}; each cell is held to it, and each LEF PIN rectangle to the drawn metal of its labelled net", note=True)]
    for name in cells or library.cells:
        macro, cell = library.macros[name], library.gds.cell(name)
        found += pins(name, macro, cell, library.gds, kit, kind)
        for part in (size, obstructions):
            found += part(name, macro, cell, library.gds, kit)
    return found
