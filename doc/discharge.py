"""HBM discharge waveform and its plot."""

import argparse
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy

SAVES = "v(vdd) i(vsense)"


def fail(message):
    print(f"discharge: {message}", file=sys.stderr)
    sys.exit(1)


def write_wave(bench, out):
    """Run the hbm deck of a sign-off bench folder again and write VDD and the clamp current."""
    bench = Path(bench).resolve()
    deck = bench / "hbm.sp"
    if not deck.is_file():
        fail(f"{deck} is missing; run signoff sim signoff/arlclamp.toml hbm first")
    text = deck.read_text()
    if "\n.end" not in text:
        fail(f"{deck} has no .end line")

    # Append a write-out ahead of .end, so the deck's own measures still run
    out = Path(out).resolve()
    control = f".control\nrun\nwrdata {out} {SAVES}\n.endc\n.end"
    body, _, _ = text.rpartition("\n.end")
    rerun = bench / "hbm_wave.sp"
    rerun.write_text(body + "\n" + control + "\n")

    print(f"discharge: running {rerun}", flush=True)
    result = subprocess.run(["ngspice", "-b", rerun.name], cwd=bench, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        fail(f"ngspice failed on {rerun}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"discharge: wrote {out}", flush=True)


def read_wave(path):
    """Time in us, VDD in V and clamp current in mA from a wrdata file of two vectors."""
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2:
        fail(f"{path} is not a wrdata file of two vectors")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        fail(f"{path} has a time that goes back")
    return data[:, 0] * 1e6, data[:, 1], data[:, 3] * 1e3


def plot(before, after, labels, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (rail, current) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for path, label, style in zip((before, after), labels, ("--", "-")):
        time, vdd, clamp = read_wave(path)
        rail.plot(time, vdd, style, label=label)
        current.plot(time, clamp, style, label=label)

    # Mark the binding ceiling and the specification's clamp level
    rail.axhline(4.0, color="red", linewidth=0.8)
    rail.axhline(3.0, color="grey", linewidth=0.8, linestyle=":")
    rail.set_ylabel("VDD (V)")
    rail.legend(loc="upper right", fontsize=8)
    rail.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    current.set_ylabel("Clamp current (mA)")
    current.set_xlabel("Time (us)")
    current.set_xlim(0, 1.5)
    for axis in (rail, current):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"discharge: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="discharge", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    wave = commands.add_parser("wave", help="rerun an hbm bench folder and write its waveform")
    wave.add_argument("bench")
    wave.add_argument("out")
    figure = commands.add_parser("plot", help="plot two waveforms, before and after")
    figure.add_argument("before")
    figure.add_argument("after")
    figure.add_argument("out")
    figure.add_argument("--labels", nargs=2, required=True)
    figure.add_argument("--title", required=True)
    args = parser.parse_args(argv)

    if args.command == "wave":
        write_wave(args.bench, args.out)
    else:
        plot(args.before, args.after, args.labels, args.out, args.title)


if __name__ == "__main__":
    main()
