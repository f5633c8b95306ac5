"""Extracted clamp netlists for the crossing corners."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# p-well to deep n-well junction at 0 V: the kit's diode model against Magic's overlap value
KIT_FF_UM2 = 0.39
MAGIC_FF_UM2 = 0.12
TUB_CORNERS = ("ff_hot_tub",)


def tub_area(gds, cell="arlclamp"):
    """Isolated p-well area in um2: deep n-well less the n-well ring over it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"netlists: {gds} has no cell {cell}")

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise SystemExit(f"netlists: {gds} has no layer {layer}/{datatype}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    well = region(64, 18) - region(64, 20)
    area = well.area() * layout.dbu ** 2
    if area <= 0:
        raise SystemExit(f"netlists: {gds} has no isolated p-well")
    return area


def with_tub(netlist, area):
    """Add the rest of the kit's tub junction as a capacitor from body to VDD."""
    extra = (KIT_FF_UM2 - MAGIC_FF_UM2) * area
    lines = netlist.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise SystemExit("netlists: the extracted netlist has no .ends")
    card = (f"* tub junction at {KIT_FF_UM2} fF/um2 over {area:.0f} um2, "
            f"less the {MAGIC_FF_UM2} fF/um2 that Magic extracted\n"
            f"Ctub_kit body VDD {extra:.1f}f")
    lines.insert(ends[0], card)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="netlists", description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted clamp (signoff extract)")
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"netlists: {args.netlist} is missing")
    netlist = args.netlist.read_text()
    if ".subckt arlclamp" not in netlist.lower():
        raise SystemExit(f"netlists: {args.netlist} holds no arlclamp subcircuit")

    # Write one copy for each corner
    area = tub_area(args.gds)
    for corner in args.corners:
        folder = args.out / corner
        folder.mkdir(parents=True, exist_ok=True)
        text = with_tub(netlist, area) if corner in TUB_CORNERS else netlist
        (folder / "arlclamp.spice").write_text(text)
        print(f"netlists: {corner}" + (f", tub {area:.0f} um2" if corner in TUB_CORNERS else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
