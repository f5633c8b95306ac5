"""Tub junction of the drawn clamp."""

import argparse
import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)


class TubError(Exception):
    pass


def tub(gds, cell):
    """Area in um2 and edge in um of the isolated p-well: deep n-well less the n-well over it."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TubError(f"{gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise TubError(f"{gds}: no cell {cell}")

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise TubError(f"{gds}: no layer {layer}/{datatype}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    well = (region(*DNWELL) - region(*NWELL)).merged()
    area = well.area() * layout.dbu ** 2
    if area <= 0:
        raise TubError(f"{gds}: no isolated p-well")
    return area, well.perimeter() * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tub", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("spice", help="parameter file to write")
    parser.add_argument("--cell", default="arlclamp_core")
    parser.add_argument("--name", default="tub",
                        help="parameters NAME_area and NAME_perim, of this clamp's own so that both clamps share a netlist")
    args = parser.parse_args(argv)
    try:
        area, perimeter = tub(args.gds, args.cell)
    except TubError as error:
        print(f"tub: {error}", file=sys.stderr)
        return 1

    # Write the parameters that the top level reads
    with open(args.spice, "w", encoding="utf-8") as stream:
        stream.write(f"* tub of {args.cell}, measured from {args.gds} by layout/tub.py\n")
        stream.write(f".param {args.name}_area={area:.3f} {args.name}_perim={perimeter:.3f}\n")
    print(f"tub: {area:.1f} um2, {perimeter:.1f} um of edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
