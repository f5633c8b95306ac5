"""LEF abstract of the drawn clamp."""

import argparse
import sys

import klayout.db as db

# Routing layers of the kit, GDS drawing layer and LEF name
METAL = {
    "li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
    "met5": (72, 20),
}
LABEL_DATATYPES = (5, 16)

# Row cells of sky130_fd_sc_hd draw past their outline by up to 0.24 um
# (metal1 rails 0.24, n-well and implants 0.19), so that much of an abutting
# cell lies inside this outline.
OVERHANG = 0.24

# Spacing (um) from each drawn layer to a shape of an abutting cell, from the
# kit's rules. The deep n-well keeps 6.3 um from another deep n-well
# (dnwell.2) and 4.5 um from any n-well outside it (nwell.7); the larger holds.
DNWELL = (64, 18)
NWELL = (64, 20)
HVI = (75, 20)
SPACING = {
    DNWELL: max(6.3, 4.5 + OVERHANG),
    NWELL: 1.27,
    (65, 20): 0.34,  # diffusion to n-well
    (65, 44): 0.34,  # tap to n-well
    (66, 20): 0.21,  # poly
    (67, 20): 0.17,  # li1
    (68, 20): 0.14,  # met1
    (69, 20): 0.14,  # met2
    (70, 20): 0.3,   # met3
    (71, 20): 0.3,   # met4
    (72, 20): 1.6,   # met5
    (93, 44): 0.38,  # nsdm
    (94, 20): 0.38,  # psdm
    (95, 20): 0.27,  # npc
    (78, 44): 0.38,  # hvtp
    (125, 44): 0.38,  # lvtn
    (86, 20): 0.84,  # rpm
    HVI: 0.7,  # thick oxide, also to another cell's n-well (hvi.5)
    (125, 20): 0.7,  # hvntm
}

# An n-well under the thick-oxide layer keeps 2.0 um from any other n-well (nwell.8)
HV_NWELL = 2.0

# Layers that lie within the layers above (cuts, markers and texts)
ENCLOSED = {
    (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44),
    (66, 13), (81, 23), (81, 4), (81, 60), (235, 4), (236, 0),
} | {(layer, datatype) for layer, _ in METAL.values() for datatype in LABEL_DATATYPES}

# The unithd site, so that rows of row cells fit round the outline
SITE = (0.46, 2.72)
GRID = 0.005


class LefError(Exception):
    pass


def load(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path}: no cell {cell}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def fit(low, high, step, grid):
    """Whole steps from low to high, grown evenly and started on the grid, in database units."""
    size = -(-(high - low) // step) * step
    start = (low - (size - (high - low)) // 2) // grid * grid
    if start + size < high:
        size += step
    return start, start + size


def outline(layout, top, site=SITE):
    """Outline in um (x1, y1, x2, y2): every layer's keep-out, grown evenly to whole sites.

    Also gives, for each side, the layer that sets it."""
    dbu = layout.dbu
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if layer in ENCLOSED or db.Region(top.begin_shapes_rec(index)).is_empty():
            continue
        if layer not in SPACING:
            raise LefError(f"layer {layer[0]}/{layer[1]} has no keep-out to an abutting cell")
        keep = SPACING[layer] + (0.0 if layer == DNWELL else OVERHANG)
        box = region(layout, top, layer).bbox().enlarged(round(keep / dbu), round(keep / dbu))
        found.append((layer, box))
    if not found:
        raise LefError("the cell has no drawn layers")

    # Thick-oxide n-wells, farther out than the others
    high = region(layout, top, NWELL) & region(layout, top, HVI)
    if not high.is_empty():
        keep = round((HV_NWELL + OVERHANG) / dbu)
        found.append((NWELL, high.bbox().enlarged(keep, keep)))

    # Outer edge on each side, then whole sites
    sides = {
        "left": min(found, key=lambda item: item[1].left),
        "bottom": min(found, key=lambda item: item[1].bottom),
        "right": max(found, key=lambda item: item[1].right),
        "top": max(found, key=lambda item: item[1].top),
    }
    grid = round(GRID / dbu)
    x1, x2 = fit(sides["left"][1].left, sides["right"][1].right, round(site[0] / dbu), grid)
    y1, y2 = fit(sides["bottom"][1].bottom, sides["top"][1].top, round(site[1] / dbu), grid)
    setters = {side: f"{layer[0]}/{layer[1]}" for side, (layer, _) in sides.items()}
    return (x1 * dbu, y1 * dbu, x2 * dbu, y2 * dbu), setters


def labels(layout, top, name):
    """Metal layers that carry a label of the given text, with the label points."""
    found = {}
    for metal, (layer, _) in METAL.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text_string == name:
                    text = shape.text.transformed(shapes.trans())
                    found.setdefault(metal, []).append(db.Point(text.x, text.y))
                shapes.next()
    return found


def pins(layout, top, names, top_metal):
    """Each pin's metal: the pieces of its label's layer that hold the label."""
    order = list(METAL)
    result = {}
    for name in names:
        found = labels(layout, top, name)
        if not found:
            raise LefError(f"no label {name} on metal")
        if len(found) > 1:
            raise LefError(f"label {name} sits on more than one metal ({', '.join(found)})")
        metal, points = next(iter(found.items()))
        if order.index(metal) > order.index(top_metal):
            raise LefError(f"pin {name} is on {metal}, above {top_metal}")
        marks = db.Region()
        for point in points:
            marks.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        shapes = region(layout, top, METAL[metal]).interacting(marks)
        if shapes.is_empty():
            raise LefError(f"label {name} on {metal} lies on no {metal}")
        result[name] = (metal, shapes)
    taken = {}
    for name, (metal, shapes) in result.items():
        if metal in taken and not (taken[metal][1] & shapes).is_empty():
            raise LefError(f"pins {taken[metal][0]} and {name} share metal on {metal}")
        taken[metal] = (name, shapes)
    return result


def rectangles(shapes, dbu):
    pieces = shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    out = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"a {polygon} is not a rectangle; only Manhattan metal is written")
        box = polygon.bbox()
        out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out)


def abstract(gds, cell, names, top_metal="met4", site=SITE):
    layout, top = load(gds, cell)
    box, setters = outline(layout, top, site)
    placed = pins(layout, top, names, top_metal)
    pin_rects = {name: (metal, rectangles(shapes, layout.dbu)) for name, (metal, shapes) in placed.items()}

    # Everything else on the metals is obstruction
    obstruction = {}
    for metal, layer in METAL.items():
        rest = region(layout, top, layer)
        for pin_metal, shapes in placed.values():
            if pin_metal == metal:
                rest -= shapes
        if not rest.is_empty():
            obstruction[metal] = rectangles(rest, layout.dbu)
    return {"cell": cell, "outline": box, "setters": setters, "pins": pin_rects, "obstruction": obstruction}


USES = {"VDD": "POWER", "VSS": "GROUND"}


def write(path, result, source):
    x1, y1, x2, y2 = result["outline"]
    cell = result["cell"]
    lines = [
        f"# {cell} abstract, written from {source} by layout/lef.py",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  ORIGIN {-x1:.3f} {-y1:.3f} ;",
        f"  SIZE {x2 - x1:.3f} BY {y2 - y1:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, (metal, rects) in result["pins"].items():
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;"]
        lines.append(f"    USE {USES.get(name, 'ANALOG')} ;")
        lines += ["    PORT", f"      LAYER {metal} ;"]
        lines += [f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in rects]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, rects in result["obstruction"].items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in rects]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lef", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("lef", help="abstract to write")
    parser.add_argument("--cell", default="arlclamp_core")
    parser.add_argument("--pins", nargs="+", default=["VDD", "VSS"])
    parser.add_argument("--top-metal", default="met4", choices=list(METAL),
                        help="highest metal a pin may sit on (default met4)")
    args = parser.parse_args(argv)
    print(f"lef: abstracting {args.cell} in {args.gds}")
    try:
        result = abstract(args.gds, args.cell, args.pins, args.top_metal)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    # Report
    x1, y1, x2, y2 = result["outline"]
    setters = result["setters"]
    print(f"lef: outline {x2 - x1:.3f} um x {y2 - y1:.3f} um from ({x1:.3f}, {y1:.3f}), sides set by "
          + ", ".join(f"{side} {setters[side]}" for side in ("left", "bottom", "right", "top")))
    for name, (metal, rects) in result["pins"].items():
        print(f"lef: pin {name} on {metal}, {len(rects)} rectangles")
    print("lef: obstruction " + ", ".join(f"{len(rects)} on {metal}"
                                          for metal, rects in result["obstruction"].items()))
    write(args.lef, result, args.gds)
    print(f"lef: wrote {args.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
