"""BigFET and reverse diode strap, contact and well resistance from the drawn clamp."""

import argparse
import os
import re
import sys

import klayout.db as db

# Sheet resistance (ohm/sq) and resistance per cut (ohm), from the kit's Magic technology file.
# A contact on p+ diffusion (pdc, pdic) is 585 ohm there, against 185 ohm on n+ (ndc, nsc).
SHEET = {"metal1": 0.125, "metal3": 0.047, "metal4": 0.047}
CUT = {
    "licon": 185.0, "licon_pdiff": 585.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41,
}

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via1": (68, 44),
    "metal2": (69, 20), "via2": (69, 44), "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20),
    "nplus": (93, 44), "pplus": (94, 20), "diode": (81, 23),
}

# Reverse diode
REACH = 1.0  # um beside a p+ stripe within which an n+ tap counts for the cathode
SEARCH = 2.0  # um beside a p+ stripe within which the n-well's spreading path may end on a tap
COVER = 0.9  # share of a stripe's length that a tap row must run beside it

# n-well sheet resistance of the kit's high-resistance corner, from the extraction rules of the
# kit's Magic technology file (950 ohm/sq nominal, 1350 at the high corner). The spreading
# path is judged there at every corner, since the strap file holds one value.
NWELL_SHEET = 1350.0

KIT_DIODES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                          "continuous", "models_diodes.spice")
KIT_REVERSE = "sky130_fd_pr__diode_pd2nw_05v5"
CATHODE_STACK = (("licon", "li"), ("mcon", "metal1"), ("via1", "metal2"), ("via2", "metal3"))
ANODE_STACK = CATHODE_STACK + (("via3", "metal4"),)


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


def span_box(regions, dbu, span=None):
    """The BigFET's columns: the deep n-well's, or the span (x1, x2) in um within it."""
    tub = regions["dnwell"].bbox()
    if tub.empty():
        raise StrapError("the layout has no deep n-well, so no BigFET tub")
    if span is None:
        return tub
    left, right = (int(round(value / dbu)) for value in span)
    if not tub.left <= left < right <= tub.right:
        raise StrapError(f"the span {span[0]:g} to {span[1]:g} um is not inside the deep n-well")
    return db.Box(left, tub.bottom, right, tub.top)


def stripes(regions, dbu, height, span=None):
    """Source and drain pieces of the BigFET, each with its path to the metal2 bars."""
    tub = span_box(regions, dbu, span)
    half = int(round(height / 2 / dbu))
    window = db.Region(db.Box(tub.left, -half, tub.right, half))
    pieces = ((regions["diff"] & window) - regions["poly"]).merged()
    found = {"VDD": [], "VSS": []}
    for polygon in pieces.each():
        box = polygon.bbox()
        if box.center().x < tub.left or box.center().x > tub.right:
            continue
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


def straps(regions, dbu, height=4.0, span=None):
    found, tub = stripes(regions, dbu, height, span)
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


def climb(regions, start, stack, window):
    """Cuts of each level of a via stack, following the conductors up from start."""
    counts = {}
    conductor = start
    for cut, layer in stack:
        cuts = regions[cut].interacting(conductor).interacting(window)
        counts[cut] = cuts.count()
        if not counts[cut]:
            break
        conductor = regions[layer].interacting(cuts)
    return counts


def reverse(regions, dbu):
    """Anode and cathode contact resistance of the reverse diode.

    The anode is the p+ diffusion in the n-well under the kit's diode marker.
    The cathode counts the n+ taps beside each stripe along its length, the
    long rows of the ring that the kit draws round each stripe, the row between
    two stripes shared. The ring's short ends reach metal only through a thin
    run of local interconnect and are left out.

    The n-well's spreading resistance, from under the p+ out to the taps, is
    the well() figure, in series with the cathode.
    """
    anode = (regions["diff"] & regions["pplus"] & regions["nwell"] & regions["diode"]).merged()
    if anode.is_empty():
        raise StrapError("the layout has no reverse diode (p+ diffusion in n-well, diode marker)")
    window = anode.sized(0, int(round(REACH / dbu)), 2)
    taps = (regions["tap"] & regions["nplus"] & regions["nwell"] & window).merged()

    # Cuts on each side
    anode_cuts = climb(regions, anode, ANODE_STACK, window)
    cathode_cuts = climb(regions, taps, CATHODE_STACK, window)
    sides = (("anode", ANODE_STACK, anode_cuts), ("cathode", CATHODE_STACK, cathode_cuts))
    for side, stack, cuts in sides:
        missing = [cut for cut, _ in stack if not cuts.get(cut)]
        if missing:
            raise StrapError(f"the reverse diode's {side} has no {missing[0]} on its way up")

    # Levels in series, each level's cuts in parallel
    # The vias stand over the contacts, so no lateral metal is added as for the BigFET.
    anode_ohm = CUT["licon_pdiff"] / anode_cuts["licon"]
    anode_ohm += sum(CUT[cut] / anode_cuts[cut] for cut, _ in ANODE_STACK[1:])
    cathode_ohm = sum(CUT[cut] / cathode_cuts[cut] for cut, _ in CATHODE_STACK)
    return {
        "reverse_stripes": anode.count(),
        "anode_cuts": anode_cuts,
        "cathode_cuts": cathode_cuts,
        "reverse_anode_ohm": anode_ohm,
        "reverse_cathode_ohm": cathode_ohm,
    }


def kit_series(path=KIT_DIODES, device=KIT_REVERSE):
    """The kit's series resistance of a diode read per um2 (rs_int written as ohm um2 times 1e-12)."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise StrapError(f"{path}: cannot read ({error})") from None
    body = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.M | re.S)
    if body is None:
        raise StrapError(f"{path}: no subcircuit {device}")
    found = re.findall(r"^\.param\s+rs_int\s*=\s*\{\s*([0-9.eE+-]+)\s*\*\s*1e-12\s*\}", body.group(0), re.M)
    if len(found) != 1:
        raise StrapError(f"{path}: {device} has no single rs_int of the form {{N*1e-12}}")
    value = float(found[0])
    if not value > 0:
        raise StrapError(f"{path}: {device} has rs_int {value}, not above zero")
    return value


def gap(stripe, taps, side, dbu):
    """Distance in um from one long side of a stripe to the n+ tap row beside it, or None.

    A row counts when it lies within SEARCH of that side and runs beside at least COVER of
    the stripe's length."""
    horizontal = stripe.width() >= stripe.height()
    reach = int(round(SEARCH / dbu))
    if horizontal:
        near = db.Box(stripe.left, stripe.top, stripe.right, stripe.top + reach) if side > 0 else \
            db.Box(stripe.left, stripe.bottom - reach, stripe.right, stripe.bottom)
        length = stripe.width()
    else:
        near = db.Box(stripe.right, stripe.bottom, stripe.right + reach, stripe.top) if side > 0 else \
            db.Box(stripe.left - reach, stripe.bottom, stripe.left, stripe.top)
        length = stripe.height()
    found = (taps & db.Region(near)).merged()
    if found.is_empty():
        return None

    # Take the nearest row that runs along the stripe
    best = None
    for polygon in found.each():
        box = polygon.bbox()
        run = box.width() if horizontal else box.height()
        if run < COVER * length:
            continue
        if horizontal:
            distance = box.bottom - stripe.top if side > 0 else stripe.bottom - box.top
        else:
            distance = box.left - stripe.right if side > 0 else stripe.left - box.right
        best = distance if best is None else min(best, distance)
    return None if best is None else best * dbu


def spreading(width, length, gaps, sheet=NWELL_SHEET):
    """n-well resistance in ohm from under one p+ stripe out to its taps.

    The junction current enters evenly over the stripe, so half of it crosses a
    third of the half width to each side's edge and then the gap to the tap.
    With a tap on one side only, all of it crosses a third of the whole width."""
    sides = [value for value in gaps if value is not None]
    if not sides:
        raise StrapError(f"a reverse diode stripe of {width:.2f} um x {length:.2f} um has no n+ tap beside it")
    if len(sides) == 1:
        return sheet * (width / 3.0 + sides[0]) / length
    one, two = (sheet * (width / 6.0 + value) / length for value in sides)
    return one * two / (one + two)


def well(regions, dbu, rs_area=None, device=KIT_REVERSE):
    """The n-well's spreading resistance of the reverse diode, never below the kit's figure.

    The kit's own figure is its series resistance per um2 (of the kit's device) over the
    drawn p+ area."""
    anode = (regions["diff"] & regions["pplus"] & regions["nwell"] & regions["diode"]).merged()
    if anode.is_empty():
        raise StrapError("the layout has no reverse diode (p+ diffusion in n-well, diode marker)")
    taps = (regions["tap"] & regions["nplus"] & regions["nwell"]).merged()
    rs_area = kit_series(device=device) if rs_area is None else rs_area

    conductance = 0.0
    area = 0.0
    widths = []
    for polygon in anode.each():
        stripe = polygon.bbox()
        width = min(stripe.width(), stripe.height()) * dbu
        length = max(stripe.width(), stripe.height()) * dbu
        gaps = (gap(stripe, taps, -1, dbu), gap(stripe, taps, 1, dbu))
        conductance += 1.0 / spreading(width, length, gaps)
        area += polygon.area() * dbu * dbu
        widths.append(width)
    geometry = 1.0 / conductance
    kit = rs_area / area
    return {
        "well_stripe_width": max(widths),
        "well_area_um2": area,
        "well_geometry_ohm": geometry,
        "well_kit_ohm": kit,
        "reverse_well_ohm": max(geometry, kit),
    }


def write_spice(path, cell, result):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(f"* straps of {cell}, measured from GDS by layout/straps.py\n")
        stream.write(f".param strap_drain={result['vdd_ohm']:.4f}"
                     f" strap_source={result['vss_ohm']:.4f}"
                     f" strap_anode={result['reverse_anode_ohm']:.4f}"
                     f" strap_cathode={result['reverse_cathode_ohm']:.4f}"
                     f" strap_well={result['reverse_well_ohm']:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="straps", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="arlclamp_core")
    parser.add_argument("--current", type=float, default=0.2, help="clamp current in A (default 0.2)")
    parser.add_argument("--height", type=float, default=4.0,
                        help="BigFET finger width in um, centred on y = 0 (default 4)")
    parser.add_argument("--span", type=float, nargs=2, metavar=("X1", "X2"),
                        help="x range of the BigFET's fingers in um (default: the deep n-well's)")
    parser.add_argument("--reverse", default=KIT_REVERSE,
                        help=f"the kit's device of the reverse diode (default {KIT_REVERSE})")
    parser.add_argument("--spice", metavar="PATH", help="write the four resistances as a .param file")
    args = parser.parse_args(argv)
    print(f"straps: measuring {args.cell} in {args.gds}")
    try:
        regions, dbu = load(args.gds, args.cell)
        result = straps(regions, dbu, args.height, args.span)
        result.update(reverse(regions, dbu))
        result.update(well(regions, dbu, device=args.reverse))
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1

    # Report
    anode, cathode = result["anode_cuts"], result["cathode_cuts"]
    print(f"straps: reverse diode of {result['reverse_stripes']} p+ stripes, anode cuts "
          + ", ".join(f"{anode[cut]} {cut}" for cut, _ in ANODE_STACK) + ", cathode cuts "
          + ", ".join(f"{cathode[cut]} {cut}" for cut, _ in CATHODE_STACK))
    print(f"drains = {result['drains']}")
    print(f"sources = {result['sources']}")
    for key in ("vdd_ohm", "vss_ohm", "total_ohm"):
        print(f"{key} = {result[key]:.4f}")
    print(f"drop_v = {result['total_ohm'] * args.current:.4f}")
    for key in ("reverse_anode_ohm", "reverse_cathode_ohm"):
        print(f"{key} = {result[key]:.4f}")
    print(f"straps: n-well under {result['well_area_um2']:.1f} um2 of p+, {result['well_geometry_ohm']:.4f} ohm"
          f" from the drawn spreading at {NWELL_SHEET:.0f} ohm/sq, {result['well_kit_ohm']:.4f} ohm"
          f" from the kit's series resistance per um2")
    print(f"reverse_well_ohm = {result['reverse_well_ohm']:.4f}")

    if args.spice:
        write_spice(args.spice, args.cell, result)
        print(f"straps: wrote {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
