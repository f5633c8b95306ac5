"""Crossing results as a reStructuredText table, from each corner's sign-off table."""

import argparse
import re
import sys
import tomllib
from pathlib import Path


def read_table(path):
    """Rows of a sign-off table.md: about, limit, worst, unit and status."""
    if not path.is_file():
        raise SystemExit(f"table: {path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8 or cells[0] in ("Row", "") or set(cells[0]) <= set("-"):
            continue
        about, limit, worst, unit, _where, _least, _greatest, status = cells
        rows.append((about, limit, worst, unit, status))
    if not rows:
        raise SystemExit(f"table: {path} holds no rows")
    return rows


def corner_lines(config, corners):
    """Process, supply, temperature and passives of each crossing corner."""
    with open(config, "rb") as handle:
        defined = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - Supply", "     - Temperature", "     - Passives"]
    for name in corners:
        if name not in defined:
            raise SystemExit(f"table: {config} has no corner {name}")
        corner = defined[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']} V",
                  f"     - {corner['temp']} C", f"     - res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"]
    return lines + [""]


def build(folder, corners, title, config, target="crossings"):
    results = {corner: read_table(folder / f"{corner}.md") for corner in corners}
    order, limits, cells = [], {}, {}
    for corner in corners:
        for about, limit, worst, unit, status in results[corner]:
            if about not in limits:
                order.append(about)
                limits[about] = f"{limit} {unit}"
            cells[about, corner] = f"{worst} ({status})"

    # Write the table
    lines = [title, "=" * len(title), "",
             "This page is written by ``crossings/table.py`` from the sign-off tables of the runs",
             f"that ``make {target}`` makes. Each bench was run once with ``signoff sim`` on the extracted clamp at each",
             f"crossing corner of ``{config}``, the power-gate row with",
             "its 20 mismatch samples too, with the kit's tub junction and the drawn straps.",
             "Each cell gives the figure that sign-off printed and its verdict,",
             "worst over the levels of a row that has several. The specification sets the",
             "leakage rows at tt and ff_hot only, so their verdicts here are for information.", ""]
    lines += corner_lines(config, corners)
    lines += [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for about in order:
        lines.append(f"   * - {about}")
        lines.append(f"     - {limits[about]}")
        lines += [f"     - {cells.get((about, corner), 'not run')}" for corner in corners]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="table", description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--title", default="Crossing results")
    parser.add_argument("--config", type=Path, default=Path("crossings/arlclamp_crossings.toml"))
    parser.add_argument("--target", default="crossings", help="make target that runs the crossings")
    args = parser.parse_args(argv)
    sys.stdout.write(build(args.folder, args.corners, args.title, args.config, args.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
