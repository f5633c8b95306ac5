"""BigFET strap and contact resistance from the drawn clamp."""

import argparse
import sys

import klayout.db as db

# Sheet resistance (ohm/sq) and resistance per cut (ohm), from the kit's Magic technology file
SHEET = {"metal1": 0.125, "metal3": 0.047, "metal4": 0.047}
CUT = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

LAYERS = {
    "dnwell": (64, 18), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
    "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44),
    "metal3": (70, 20), "metal4": (71, 20),
}


class StrapError(Exception):
    pass


def load(path, cell):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StrapError(f"{path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise StrapError(f"{path}: no cell {cell}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = shapes.merged()
    return regions, layout.dbu


def count(cuts, box):
    return cuts.interacting(db.Region(box)).count()


def stripes(regions, dbu, height):
    """Source and drain pieces of the BigFET, each with its path to the metal2 bars."""
    tub = regions["dnwell"].bbox()
    if tub.empty():
        raise StrapError("the layout has no deep n-well, so no BigFET tub")
    half = int(round(height / 2 / dbu))
    window = db.Region(db.Box(tub.left, -half, tub.right, half))
    pieces = ((regions["diff"] & window) - regions["poly"]).merged()
    found = {"VDD": [], "VSS": []}
    for polygon in pieces.each():
        box = polygon.bbox()
        if box.height() < 0.9 * 2 * half:
            continue
        licon = count(regions["licon"], box)
        mcon = count(regions["mcon"], box)
        above = db.Box(box.left, 0, box.right, box.top)
        below = db.Box(box.left, box.bottom, box.right, 0)
        up, down = count(regions["via1"], above), count(regions["via1"], below)
        if up and down:
            raise StrapError(f"piece at x = {box.center().x * dbu:.2f} um has vias to both bars")
        if not (licon and mcon and (up or down)):
            continue
        via1 = max(up, down)
        band = regions["via1"].interacting(db.Region(above if up else below)).bbox()
        length = box.height() * dbu
        reach = max(length - band.height() * dbu, 0.0) / 2
        metal1 = SHEET["metal1"] * reach / (box.width() * dbu)
        resistance = CUT["licon"] / licon + CUT["mcon"] / mcon + CUT["via1"] / via1 + metal1
        found["VDD" if up else "VSS"].append(resistance)
    if not found["VDD"] or not found["VSS"]:
        raise StrapError("no BigFET drains or sources were found between the bars")
    return found, tub


def parallel(values):
    return 1.0 / sum(1.0 / value for value in values)


def straps(regions, dbu, height=4.0):
    found, tub = stripes(regions, dbu, height)
    half = int(round(height / 2 / dbu))
    upper = db.Box(tub.left, 0, tub.right, half)
    lower = db.Box(tub.left, -half, tub.right, 0)
    via2_up = count(regions["via2"], upper)
    via2_down = count(regions["via2"], lower)
    via3_down = count(regions["via3"], lower)
    if not (via2_up and via2_down and via3_down):
        raise StrapError("the metal2 bars have no vias to the VDD and VSS planes")
    result = {
        "drains": len(found["VDD"]),
        "sources": len(found["VSS"]),
        "vdd_ohm": parallel(found["VDD"]) + CUT["via2"] / via2_up,
        "vss_ohm": parallel(found["VSS"]) + CUT["via2"] / via2_down + CUT["via3"] / via3_down,
    }
    result["total_ohm"] = result["vdd_ohm"] + result["vss_ohm"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="straps", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="arlclamp")
    parser.add_argument("--current", type=float, default=0.2, help="clamp current in A (default 0.2)")
    args = parser.parse_args(argv)
    try:
        regions, dbu = load(args.gds, args.cell)
        result = straps(regions, dbu)
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    print(f"drains = {result['drains']}")
    print(f"sources = {result['sources']}")
    for key in ("vdd_ohm", "vss_ohm", "total_ohm"):
        print(f"{key} = {result[key]:.4f}")
    print(f"drop_v = {result['total_ohm'] * args.current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
