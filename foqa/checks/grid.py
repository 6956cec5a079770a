"""Every GDS and LEF coordinate on the kit's manufacturing grid; every cell a whole number of sites wide and
a site high."""

from ..report import Finding

NAME = "grid"


def um(value):
    return round(value / 1000, 4)


def off_grid(points, grid):
    return next(((x, y) for x, y in points if x % grid or y % grid), None)


def shape_points(shape, trans):
    if shape.is_text():
        point = trans * shape.text.trans.disp
        return [(point.x, point.y)]
    polygon = shape.polygon.transformed(trans) if shape.polygon is not None else None
    if polygon is None:
        return []
    return [(point.x, point.y) for hull in [polygon.each_point_hull()] for point in hull] + [
        (point.x, point.y) for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)]


# Purposes of the kit's layers that carry names and pin markers, and no mask
MARKERS = ("label", "pin")


def gds(name, cell, layout, kit):
    """The first point off the grid of each shape of the cell, flattened. A text, or a shape on a label or pin-marker
    layer, goes to no mask, so it is a note."""
    if layout.dbu != 0.001:
        return [Finding(NAME, name, "", 0.0, 0.0, f"the GDS has a database unit of {layout.dbu} um, not 0.001 um")]
    purposes = {pair: purpose for layer, named in kit.gds.items() for purpose, pair in named.items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        marker = purposes.get((info.layer, info.datatype)) in MARKERS
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            point = off_grid(shape_points(shape, shapes.trans()), kit.grid)
            if point:
                note = marker or shape.is_text()
                what = "text" if shape.is_text() else "pin or label shape" if marker else "point"
                found.append(Finding(NAME, name, f"{info.layer}/{info.datatype}", um(point[0]), um(point[1]),
                                     f"GDS {what} at ({um(point[0])}, {um(point[1])}) is off the {kit.grid / 1000} um grid"
                                     + (", on no mask" if note else ""), note=note))
            shapes.next()
    return found


def lef(name, macro, kit):
    found = []
    boxes = [("SIZE", macro.box)] + [(layer, box) for pin in macro.pins.values() for layer, box in pin] + macro.obs
    for layer, box in boxes:
        point = off_grid([(box.left, box.bottom), (box.right, box.top)], kit.grid)
        if point:
            found.append(Finding(NAME, name, layer, um(point[0]), um(point[1]),
                                 f"LEF point ({um(point[0])}, {um(point[1])}) is off the {kit.grid / 1000} um grid"))
    return found


def sites(name, macro, library, kit):
    known = kit.sites | library.sites
    if macro.site not in known:
        return [Finding(NAME, name, "SITE", 0.0, 0.0, f"SITE {macro.site or '(none)'} is defined neither by the kit nor by the library")]
    width, height = known[macro.site]
    found = []
    if macro.box.width() % width:
        found.append(Finding(NAME, name, "SIZE", um(macro.box.right), um(macro.box.top),
                             f"width {um(macro.box.width())} um is not a whole number of {macro.site} sites ({um(width)} um)"))
    if macro.box.height() != height:
        found.append(Finding(NAME, name, "SIZE", um(macro.box.right), um(macro.box.top),
                             f"height {um(macro.box.height())} um is not the {macro.site} site's {um(height)} um"))
    return found


def check(library, kit, cells=None):
    found = []
    for name in cells or library.cells:
        found += sites(name, library.macros[name], library, kit)
        found += lef(name, library.macros[name], kit)
        found += gds(name, library.gds.cell(name), library.gds, kit)
    return found
