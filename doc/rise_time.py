"""Peak clamp current against the rail's rise time."""

import argparse
import csv
import dataclasses
import itertools
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

import tables  # noqa: E402
from tables import ROOT, escape, fail, figure, load  # noqa: E402


@dataclasses.dataclass(frozen=True)
class Clamp:
    name: str
    stem: str
    limit_row: str
    top_v: float
    config: Path


# Each clamp's limit row, ramp top and rise-time configuration
CLAMPS = {
    "arlclamp": Clamp("arlclamp", "rise_time", "ramp", 1.98, ROOT / "rise/arlclamp_rise.toml"),
    "arlclamp5v": Clamp("arlclamp5v", "rise_time5v", "ramp5v", 5.5, ROOT / "rise/arlclamp5v_rise.toml"),
}


@dataclasses.dataclass(frozen=True)
class Kind:
    peak_row: str
    edge_row: str
    sweep: str
    label: str
    style: str
    marker: str

    @property
    def title(self):
        return self.label[0].upper() + self.label[1:]

    def setting(self, value):
        return f"{value * 1e9:g} ns ramp" if self.sweep == "ramp_time" else f"{value:g} ohm step"


KINDS = {
    "ramp": Kind("rise_ramp", "rise_ramp_edge", "ramp_time", "linear ramp through 1 ohm", "-", "o"),
    "step": Kind("rise_step", "rise_step_edge", "source_res", "switch step into 200 pF", "--", "s"),
}


@dataclasses.dataclass(frozen=True)
class Point:
    setting: float
    rise_ns: float
    peak_ma: float


def read_config(config, root=ROOT):
    """Corner names and [[spec]] rows of a configuration and of the files it includes."""
    top = load(config)
    corners, rows = [], {}
    for data in [load(root / name) for name in top.get("include", [])] + [top]:
        corners += [corner.get("name") for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            if not row.get("name") or row["name"] in rows:
                fail(f"{config}: a [[spec]] has no name of its own: {row}")
            rows[row["name"]] = row
    if not corners or None in corners or len(set(corners)) != len(corners):
        fail(f"{config}: the corners are missing, nameless or repeated")
    return corners, rows


def limit_of(rows, limit_row):
    """Upper limit of the supply ramp row, in mA."""
    row = rows.get(limit_row)
    if row is None or "max" not in row or row.get("unit") != "mA":
        fail(f"row {limit_row} has no upper limit in mA")
    return float(row["max"])


def conditions(rows, kind):
    """The swept conditions of a kind, fastest edge first."""
    found = []
    for name in (kind.peak_row, kind.edge_row):
        if name not in rows:
            fail(f"there is no row {name}")
        at = {key.lower(): value if isinstance(value, list) else [value] for key, value in rows[name].get("at", {}).items()}
        if len(at.get(kind.sweep, [])) < 2:
            fail(f"row {name} sweeps no {kind.sweep}")
        if [key for key, values in at.items() if key != kind.sweep and len(values) != 1]:
            fail(f"row {name} sweeps more than {kind.sweep}")
        found.append(at)
    if found[0] != found[1]:
        fail(f"rows {kind.peak_row} and {kind.edge_row} are not run at the same conditions")
    combinations = [tuple(sorted(zip(found[0], values))) for values in itertools.product(*found[0].values())]
    return sorted(combinations, key=lambda pairs: dict(pairs)[kind.sweep])


def read_where(where):
    """Corner and conditions of a values.csv place, such as 'tt ramp_time=1e-10 source_res=5'."""
    words = where.split()
    if not words:
        raise ValueError("empty place")
    pairs = []
    for word in words[1:]:
        name, sign, value = word.partition("=")
        if not sign or not name:
            raise ValueError(f"{word!r} is no NAME=VALUE")
        pairs.append((name.lower(), float(value)))
    return words[0], tuple(sorted(pairs))


def read_values(path, names):
    """{(row, corner, conditions): value} of the named rows in a run's values.csv."""
    if not path.is_file():
        fail(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in ("row", "where", "value", "unit") if column not in (reader.fieldnames or [])]
        if missing:
            fail(f"{path} has no column {', '.join(missing)}")
        for number, line in enumerate(reader, start=2):
            row = (line["row"] or "").strip()
            if row not in names:
                continue
            try:
                corner, pairs = read_where(line["where"] or "")
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                fail(f"{path}:{number}: cannot read {row} at {line['where']!r}: {error}")
            if not math.isfinite(value) or value <= 0:
                fail(f"{path}:{number}: {row} at {line['where']} is {value}")
            if (line["unit"] or "").strip() != names[row]:
                fail(f"{path}:{number}: {row} is in {line['unit']!r}, not {names[row]}")
            if (row, corner, pairs) in values:
                fail(f"{path}:{number}: {row} at {line['where']} appears twice")
            values[(row, corner, pairs)] = value
    return values


def curves(path, config, root=ROOT, clamp=CLAMPS["arlclamp"]):
    """Points of each kind at each corner, fastest edge first, and the clamp's current limit."""
    corners, rows = read_config(config, root)
    limit = limit_of(rows, clamp.limit_row)
    names = {}
    for kind in KINDS.values():
        names[kind.peak_row], names[kind.edge_row] = "mA", "ns"
    values = read_values(path, names)

    # Pair each run's peak with its rise time
    found, expected = {}, set()
    for key, kind in KINDS.items():
        for corner in corners:
            points = []
            for pairs in conditions(rows, kind):
                expected |= {(kind.peak_row, corner, pairs), (kind.edge_row, corner, pairs)}
                place = " ".join([corner, *(f"{name}={value:g}" for name, value in pairs)])
                for row in (kind.peak_row, kind.edge_row):
                    if (row, corner, pairs) not in values:
                        fail(f"{path} has no {row} at {place}")
                points.append(Point(dict(pairs)[kind.sweep], values[(kind.edge_row, corner, pairs)],
                                    values[(kind.peak_row, corner, pairs)]))
            found[(key, corner)] = points
    if stray := sorted(set(values) - expected):
        fail(f"{path} holds {stray[0][0]} at {stray[0][1]} {stray[0][2]}, which the configuration does not sweep")
    return corners, found, limit


def shortest_safe(points, limit):
    """The fastest swept edge at or under the limit with every slower one, the next faster edge, and
    the faster edges that are under the limit all the same."""
    ordered = sorted(points, key=lambda point: point.setting)
    if len({point.setting for point in ordered}) != len(ordered):
        fail("two points share one setting")
    index = len(ordered)
    while index > 0 and ordered[index - 1].peak_ma <= limit:
        index -= 1
    safe = ordered[index] if index < len(ordered) else None
    faster = ordered[index - 1] if index > 0 else None
    stray = [point for point in ordered[:index] if point.peak_ma <= limit]
    return safe, faster, stray


def slowest_need(picks):
    """The corner whose shortest safe edge is the slowest, or the first corner that has none."""
    if not picks:
        fail("no corner to compare")
    for corner, safe in picks:
        if safe is None:
            return corner, None
    return max(picks, key=lambda pick: pick[1].setting)


def plot(corners, found, limit, run, path, clamp=CLAMPS["arlclamp"]):
    figure_, axes = plt.subplots(figsize=(7, 4.6), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for (key, kind), (index, corner) in itertools.product(KINDS.items(), enumerate(corners)):
        points = found[(key, corner)]
        axes.plot([point.rise_ns for point in points], [point.peak_ma for point in points], kind.style,
                  marker=kind.marker, markersize=4, linewidth=1, color=colours[index % len(colours)])
    axes.axhline(limit, color="black", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.text(axes.get_xlim()[0], limit, f" limit {limit:g} mA", ha="left", va="bottom", fontsize=8)
    ticks = [2, 3, 5, 7, 10, 14, 20, 30, 50]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("VDD rise time, 10 to 90 % (ns)")
    axes.set_ylabel("Peak clamp current (mA)")
    axes.set_title(f"Peak current of {clamp.name} against supply rise time to {clamp.top_v:g} V\n{run}", fontsize=9)
    handles = [Line2D([], [], color=colours[index % len(colours)], label=corner) for index, corner in enumerate(corners)]
    handles += [Line2D([], [], color="grey", linestyle=kind.style, marker=kind.marker, markersize=4,
                       label=kind.label) for kind in KINDS.values()]
    axes.legend(handles=handles, fontsize=7, loc="upper right")
    axes.grid(True, which="both", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def edge_text(kind, point):
    return f"{figure(point.rise_ns)} ns ({kind.setting(point.setting)})"


def build(corners, found, limit, run, clamp=CLAMPS["arlclamp"]):
    lines = [f".. Generated by doc/rise_time.py from {run}. Do not edit by hand.", "",
             f"Each run drives the VDD of {clamp.name} from 0 to {clamp.top_v:g} V into the 200 pF domain,"
             " as a linear ramp through 1 ohm",
             "or as a 0.1 ns step through a switch resistance, and measures the 10 to 90 % rise time",
             f"of VDD and the peak clamp current ({run}). The table gives, for",
             f"each corner, the shortest swept edge whose peak stays at or under {limit:g} mA while every",
             "slower swept edge does too, and the next faster swept edge, which does not. These are",
             "swept points as run, not interpolated, so the threshold lies somewhere between the two.",
             "The rise time is measured on VDD, so an edge that fires the clamp reads slower than its source.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner"]
    for kind in KINDS.values():
        lines += [f"     - {kind.title}, shortest under {limit:g} mA", "     - Peak", "     - Next faster edge, peak"]

    # One line for each corner
    notes = []
    for corner in corners:
        lines.append(f"   * - {corner}")
        for key, kind in KINDS.items():
            safe, faster, stray = shortest_safe(found[(key, corner)], limit)
            lines.append(f"     - {edge_text(kind, safe)}" if safe else "     - none swept")
            lines.append(f"     - {figure(safe.peak_ma)} mA" if safe else "     -")
            lines.append(f"     - {edge_text(kind, faster)}, {figure(faster.peak_ma)} mA" if faster
                         else "     - none swept, every edge stays under")
            notes += [f"At {corner}, the {kind.setting(point.setting)} is under the limit"
                      f" ({figure(point.peak_ma)} mA) though a slower one is not." for point in stray]

    # The need at every corner
    lines.append("")
    for key, kind in KINDS.items():
        corner, safe = slowest_need([(corner, shortest_safe(found[(key, corner)], limit)[0]) for corner in corners])
        if safe is None:
            lines.append(f"No swept {kind.label} stays under {limit:g} mA at {corner}.")
        else:
            lines.append(f"A {kind.label} stays under {limit:g} mA at every corner from the"
                         f" {kind.setting(safe.setting)} up, which rises in {figure(safe.rise_ns)} ns at {corner}.")
    lines += notes
    return "\n".join(escape(line) if not line.startswith((".. ", "   ")) else line for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rise_time", description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of the make rise run")
    parser.add_argument("folder", type=Path, help="folder for the clamp's plot and table, such as rise_time5v.png")
    parser.add_argument("--run", required=True, help="name of the run, for the plot and the table")
    parser.add_argument("--clamp", choices=CLAMPS, default="arlclamp", help="clamp of the run")
    parser.add_argument("--config", type=Path, help="rise-time configuration, by default the clamp's own")
    args = parser.parse_args(argv)
    tables.PROG = "rise_time"
    clamp = CLAMPS[args.clamp]
    if not args.folder.is_dir():
        fail(f"{args.folder} is not a folder")

    # Read the runs and pick the shortest safe edges
    corners, found, limit = curves(args.values, args.config or clamp.config, clamp=clamp)
    print(f"rise_time: {sum(map(len, found.values()))} edges of {clamp.name} at {len(corners)} corners"
          f" from {args.values}")
    text = build(corners, found, limit, args.run, clamp)

    # Write the plot, then the table aside and in place
    plot_path = args.folder / f"{clamp.stem}.png"
    plot(corners, found, limit, args.run, plot_path, clamp)
    print(f"rise_time: wrote {plot_path}")
    table_path = args.folder / f"{clamp.stem}.rst"
    aside = table_path.with_suffix(".rst.new")
    aside.write_text(text)
    aside.replace(table_path)
    print(f"rise_time: wrote {table_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
