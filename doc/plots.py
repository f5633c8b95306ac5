"""Peak clamp current plots from a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import tables  # noqa: E402
from tables import ROOT, fail, read_specs, read_values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
EDGES = {"ramp": "20 ns ramp", "ramp_fast": "10 ns ramp", "powergate": "power-gate edges"}
MISMATCH = "powergate_mismatch"


def common_limit(specs, rows):
    """The one upper limit, in mA, shared by the plotted rows."""
    limits = set()
    for row in rows:
        spec = specs.get(row)
        if spec is None or "max" not in spec or spec["unit"] != "mA":
            fail(f"row {row} has no upper limit in mA")
        limits.add(spec["max"])
    if len(limits) != 1:
        fail(f"rows {', '.join(rows)} have different limits {sorted(limits)}")
    return limits.pop()


def corner_figures(values):
    """Peak current of each edge row at each corner."""
    figures = {}
    for row in EDGES:
        points = {point[0]: point[3] for point in values.get(row, []) if point[1] is None and point[2] is None}
        missing = [corner for corner in CORNERS if corner not in points]
        if missing:
            fail(f"row {row} has no figure at {', '.join(missing)}")
        figures[row] = [points[corner] for corner in CORNERS]
    return figures


def sample_figures(values):
    """Peak current of each mismatch sample, in sample order."""
    samples = sorted((int(point[1]), point[3]) for point in values.get(MISMATCH, []) if point[1] is not None)
    if not samples:
        fail(f"row {MISMATCH} has no mismatch samples")
    return samples


def plot_corners(figures, limit, run, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        positions = [row + (index - (len(CORNERS) - 1) / 2) * width for row in range(len(EDGES))]
        axes.bar(positions, [figures[row][index] for row in EDGES], width, label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(len(EDGES) - 0.5, limit, f"limit {limit:g} mA", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(len(EDGES)), [EDGES[row] for row in EDGES])
    axes.set_ylim(0, limit * 1.15)
    axes.set_ylabel("Peak clamp current (mA)")
    axes.set_title(f"Peak clamp current on supply edges\n{run}", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_samples(samples, nominal, limit, run, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([sample for sample, _ in samples], [value for _, value in samples], "o", markersize=4,
              label="mismatch samples at tt")
    axes.axhline(nominal, color="grey", linestyle=":", linewidth=1, label="tt without mismatch")
    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(len(samples), limit, f"limit {limit:g} mA", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(1, len(samples) + 1, 2))
    axes.set_ylim(0, limit * 1.15)
    axes.set_xlabel("Sample")
    axes.set_ylabel("Peak clamp current (mA)")
    axes.set_title(f"Peak clamp current over ten power-gate edges, mismatch\n{run}", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots", description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("folder", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", default="CI run on a clean clone", help="name of the run, for the titles")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/arlclamp.toml")
    args = parser.parse_args(argv)
    tables.PROG = "plots"
    if not args.folder.is_dir():
        fail(f"{args.folder} is not a folder")

    # Read the figures and the shared limit
    values = read_values(args.values)
    limit = common_limit(read_specs(args.config), list(EDGES) + [MISMATCH])
    figures = corner_figures(values)
    samples = sample_figures(values)

    # Draw both plots
    corners_path = args.folder / "peak_current_corners.png"
    plot_corners(figures, limit, args.run, corners_path)
    print(f"plots: wrote {corners_path}")
    samples_path = args.folder / "peak_current_mismatch.png"
    plot_samples(samples, figures["powergate"][0], limit, args.run, samples_path)
    print(f"plots: wrote {samples_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
