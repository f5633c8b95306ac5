"""Two clamps abutted at their LEF outlines inside rows of the kit's standard cells."""

import argparse
import os
import re
import sys

import klayout.db as db

LIBRARY = "sky130_fd_sc_hd__"
SITE_MARK = (81, 4)  # the kit's areaid.sc, drawn over each row cell's outline
SIDE_SITES = 24

# Cells along each row, repeated until the row is full, then fill_1 to the end.
# A tap comes round at least every 20 sites (9.2 um).
PLAIN = ["tapvpwrvgnd_1", "decap_8", "decap_4", "fill_2", "decap_4"]
LOGIC = ["tapvpwrvgnd_1", "inv_1", "decap_4", "nand2_1", "fill_1", "decap_8"]
LOGIC_CELLS = ("inv_1", "nand2_1")


class AbutError(Exception):
    pass


def read_lef(path):
    """Macro name, origin and size in um from a LEF abstract."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise AbutError(f"{path}: {error.strerror}") from None
    macro = re.search(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.MULTILINE)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not (macro and origin and size):
        raise AbutError(f"{path}: no MACRO with ORIGIN and SIZE")
    try:
        values = [float(value) for value in origin.groups() + size.groups()]
    except ValueError:
        raise AbutError(f"{path}: ORIGIN or SIZE is not a number") from None
    return macro.group(1), tuple(values[:2]), tuple(values[2:])


def fill(sites, pattern, widths):
    """Cell names along a row of the given number of sites."""
    cells, used, step = [], 0, 0
    while True:
        name = pattern[step % len(pattern)]
        if used + widths[name] > sites:
            break
        cells.append(name)
        used += widths[name]
        step += 1
    cells += ["fill_1"] * (sites - used)
    return cells


class Builder:
    def __init__(self, clamp_gds, lef, cells_gds, name="arlclamp_abut"):
        self.macro, origin, size = read_lef(lef)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        try:
            self.layout.read(clamp_gds)
        except RuntimeError as error:
            raise AbutError(f"{clamp_gds}: {error}") from None
        self.clamp = self.layout.cell(self.macro)
        if self.clamp is None:
            raise AbutError(f"{clamp_gds}: no cell {self.macro}")
        self.kit = db.Layout()
        try:
            self.kit.read(cells_gds)
        except RuntimeError as error:
            raise AbutError(f"{cells_gds}: {error}") from None

        # Site from the kit's tap cell, outline from the LEF
        tap = self.kit_cell("tapvpwrvgnd_1")
        site = self.mark(tap)
        self.site_width, self.row_height = site.width(), site.height()
        self.origin = tuple(round(value * 1000) for value in origin)
        self.width, self.height = (round(value * 1000) for value in size)
        if self.width % self.site_width or self.height % self.row_height:
            raise AbutError(f"{lef}: SIZE {size[0]} by {size[1]} is not whole sites of the kit's rows")
        self.columns = self.width // self.site_width
        self.rows = self.height // self.row_height

        self.top = self.layout.create_cell(name)
        self.copies = {}
        self.placed = []

    def kit_cell(self, name):
        cell = self.kit.cell(LIBRARY + name)
        if cell is None:
            raise AbutError(f"the kit has no {LIBRARY}{name}")
        return cell

    def mark(self, cell):
        index = self.kit.find_layer(*SITE_MARK)
        box = db.Region(cell.begin_shapes_rec(index)).bbox() if index is not None else db.Box()
        if box.empty():
            raise AbutError(f"{cell.name} has no row cell outline ({SITE_MARK[0]}/{SITE_MARK[1]})")
        return box

    def sites(self, name):
        return self.mark(self.kit_cell(name)).width() // self.site_width

    def copy(self, name):
        if name not in self.copies:
            cell = self.layout.create_cell(LIBRARY + name)
            cell.copy_tree(self.kit_cell(name))
            self.copies[name] = cell
        return self.copies[name]

    def clamps(self):
        """Two clamps side by side, outlines from (0, 0), with their VDD and VSS labels."""
        for step in range(2):
            shift = db.Trans(self.origin[0] + step * self.width, self.origin[1])
            self.top.insert(db.CellInstArray(self.clamp.cell_index(), shift))
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                if info.datatype != 5:
                    continue
                for shape in self.clamp.shapes(index).each():
                    if shape.is_text() and shape.text_string in ("VDD", "VSS"):
                        text = shape.text.transformed(shift)
                        self.label(info.layer, text.string, text.x, text.y)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(layer, 5)).insert(db.Text(net, db.Trans(x, y)))
        self.top.shapes(self.layout.layer(layer, 16)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))

    def row(self, k, first, sites, pattern):
        """Row k (k = 0 is the clamps' lowest) from site first, flipped on even k so
        that rows share rails and the n-well faces the clamps above and below them."""
        widths = {name: self.sites(name) for name in set(pattern) | {"fill_1"}}
        x = first * self.site_width
        y = k * self.row_height
        for name in fill(sites, pattern, widths):
            cell = self.copy(name)
            left = self.mark(self.kit_cell(name)).left
            if k % 2:
                trans = db.Trans(x - left, y)
            else:
                trans = db.Trans(db.Trans.M0, x - left, y + self.row_height)
            self.top.insert(db.CellInstArray(cell.cell_index(), trans))
            self.placed.append(name)
            x += widths[name] * self.site_width

    def rows_round(self):
        """Full rows below and above both clamps, and a column of rows on each side."""
        total = 2 * SIDE_SITES + 2 * self.columns
        for k in (-1, self.rows):
            self.row(k, -SIDE_SITES, total, PLAIN)
        for k in range(self.rows):
            pattern = LOGIC if k % 4 == 0 else PLAIN
            self.row(k, -SIDE_SITES, SIDE_SITES, pattern)
            self.row(k, 2 * self.columns, SIDE_SITES, pattern)

    def rail_labels(self):
        """VPWR on every rail piece that the n-wells sit on, VSS on every ground rail."""
        left = -SIDE_SITES * self.site_width
        right = (2 * self.columns + SIDE_SITES) * self.site_width
        for k in range(-1, self.rows + 2):
            y = k * self.row_height
            net = "VPWR" if k % 2 == 0 else "VSS"
            if 0 < k < self.rows:
                pieces = [left, 2 * self.columns * self.site_width]
            else:
                pieces = [left]
            for start in pieces:
                self.label(68, net, start + 2 * self.site_width, y)

    def write(self, path):
        self.layout.write(path)


def pins(folder, name):
    """Pin names and centres of a kit symbol."""
    path = os.path.join(folder, f"{name}.sym")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise AbutError(f"{path}: {error.strerror}") from None
    found = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.MULTILINE):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        found[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not found:
        raise AbutError(f"{path}: no pins")
    return found


def schematic(path, placed, symbol, kit_symbols):
    """The same cells as an xschem schematic: both clamps and every row cell.

    A logic cell's inputs and output are left open in the layout, so each
    is marked as such here, and xschem reports no open pin."""
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {Two clamps abutted inside rows of standard cells, written by layout/abut.py} 0 -400 0 0 0.4 0.4 {}",
    ]
    for number, net in enumerate(("VDD", "VSS", "VPWR")):
        lines.append(f"C {{iopin.sym}} -400 {number * 40} 0 0 {{name=p{number} lab={net}}}")
    for step in range(2):
        x = step * 300
        lines.append(f"C {{{symbol}}} {x} -200 0 0 {{name=xclamp{step}}}")
        lines.append(f"C {{lab_pin.sym}} {x} -240 0 0 {{name=l{step}a lab=VDD}}")
        lines.append(f"C {{lab_pin.sym}} {x} -160 0 0 {{name=l{step}b lab=VSS}}")
    for number, name in enumerate(placed):
        x, y = (number % 20) * 200, 100 + (number // 20) * 120
        supplies = "VGND=VSS VPWR=VPWR" if name.startswith("tap") else "VGND=VSS VNB=VSS VPB=VPWR VPWR=VPWR"
        lines.append(f"C {{sky130_stdcells/{name}.sym}} {x} {y} 0 0 "
                     f"{{name=xrow{number} {supplies} prefix={LIBRARY}}}")
        if name in LOGIC_CELLS:
            for pin, (dx, dy) in pins(kit_symbols, name).items():
                lines.append(f"C {{noconn.sym}} {x + dx:g} {y + dy:g} 0 0 {{name=open{number}{pin}}}")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abut", description=__doc__)
    parser.add_argument("gds", help="the clamp's layout")
    parser.add_argument("lef", help="the clamp's abstract")
    parser.add_argument("cells", help="the kit's standard cell GDS")
    parser.add_argument("symbols", help="the kit's xschem folder of standard cell symbols")
    parser.add_argument("out", help="folder for NAME.gds and NAME.sch")
    parser.add_argument("--name", default="arlclamp_abut", help="the test cell (default arlclamp_abut)")
    parser.add_argument("--symbol", default="arlclamp.sym", help="the clamp's symbol, as xschem finds it")
    args = parser.parse_args(argv)
    print(f"abut: two of {args.lef} beside rows of the kit's cells")
    try:
        builder = Builder(args.gds, args.lef, args.cells, args.name)
        builder.clamps()
        builder.rows_round()
        builder.rail_labels()
    except AbutError as error:
        print(f"abut: {error}", file=sys.stderr)
        return 1

    # Write the layout and its schematic
    os.makedirs(args.out, exist_ok=True)
    gds = os.path.join(args.out, f"{args.name}.gds")
    try:
        schematic(os.path.join(args.out, f"{args.name}.sch"), builder.placed, args.symbol, args.symbols)
    except AbutError as error:
        print(f"abut: {error}", file=sys.stderr)
        return 1
    builder.write(gds)
    counts = {name: builder.placed.count(name) for name in sorted(set(builder.placed))}
    print(f"abut: {builder.columns} by {builder.rows} sites a clamp, "
          + ", ".join(f"{count} {name}" for name, count in counts.items()))
    print(f"abut: wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
