"""Bench on the extracted clamp with its drawn straps."""

import argparse
import os
import re
import shlex
import subprocess
import sys

from simulation.ngspice import NUMBER, SimulationError, run
from strap.split import SplitError, read_straps, split

TOP = os.path.join("spice", "arlclamp.spice")
# Clamps that a deck written for arlclamp can run on, each by its top level
# and the straps measured from its drawing
CLAMPS = {"arlclamp": TOP, "arlclamp5v": os.path.join("spice", "arlclamp5v.spice")}
STRAPS = {"arlclamp": os.path.join("build", "layout", "straps.spice"),
          "arlclamp5v": os.path.join("build", "layout", "straps5v.spice")}
INSTANCE = re.compile(r"^(x\S*(?:\s+\S+)+\s+)arlclamp\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$", re.IGNORECASE)
MEASURE = re.compile(r"^\.meas(?:ure)?\s+tran\s+(\w+)", re.MULTILINE | re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set (run this under signoff)")
    return value


def inline(path):
    """A netlist with its .include lines replaced by the files they name."""
    with open(path, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    out = []
    for line in lines:
        match = re.match(r"^\.include\s+\"?([^\"]+)\"?\s*$", line.strip(), re.IGNORECASE)
        out.append(inline(os.path.join(os.path.dirname(path), match.group(1))) if match else line)
    return "\n".join(out)


def strapped_deck(deck, header, cells, root, overrides=None, clamp="arlclamp"):
    """The deck with the signoff models and the strapped cell in place of its top-level include.

    A parameter that the header sets (the corner's supply, a level of the row) replaces the
    deck's own default of it, and so does one of the bench's overrides. For another clamp,
    its top level replaces arlclamp's and its name the subcircuit of arlclamp's instances,
    unless the deck is written for that clamp and includes its top level already."""
    overrides = {name.lower(): value for name, value in (overrides or {}).items()}
    with open(deck, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    with open(header, encoding="utf-8") as stream:
        given = {name.lower() for name in
                 re.findall(r"^\.param\s+(\w+)\s*=", stream.read(), re.MULTILINE | re.IGNORECASE)}
    if both := sorted(given & set(overrides)):
        raise SimulationError(f"{deck}: {', '.join(both)} is set both by the bench and by the header")
    tops = sorted({TOP, CLAMPS[clamp]})
    include = re.compile(rf"^\.include\s+({'|'.join(re.escape(top) for top in tops)})\s*$", re.IGNORECASE)
    found = [index for index, line in enumerate(lines) if include.match(line.strip())]
    if len(found) != 1:
        raise SimulationError(f"{deck}: needs exactly one '.include' of {' or '.join(tops)}")
    written_for = include.match(lines[found[0]].strip()).group(1)
    lines[found[0]:found[0] + 1] = [f".include {header}", f".include {cells}",
                                    f".include {os.path.join(root, CLAMPS[clamp])}"]
    if written_for == TOP and clamp != "arlclamp":
        instances = [index for index, line in enumerate(lines) if INSTANCE.match(line.strip())]
        if not instances:
            raise SimulationError(f"{deck}: has no instance of arlclamp to put {clamp} in")
        for index in instances:
            lines[index] = INSTANCE.sub(lambda match: match.group(1) + clamp, lines[index].strip())

    # Drop the deck's defaults of the header's parameters, and replace those of the overrides
    out, replaced = [], set()
    for line in lines:
        if re.match(r"^\.param\s", line, re.IGNORECASE):
            kept = []
            for item in re.findall(r"(\w+\s*=\s*\S+)", line[6:]):
                name = item.split("=")[0].strip().lower()
                if name in overrides:
                    kept.append(f"{name}={overrides[name]}")
                    replaced.add(name)
                elif name not in given:
                    kept.append(item)
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        out.append(line)
    if unknown := sorted(set(overrides) - replaced):
        raise SimulationError(f"{deck}: has no .param default of {', '.join(unknown)} to replace")
    return "\n".join(out) + "\n"


def overrides_of(words):
    """NAME=VALUE words as a dictionary of parameters."""
    found = {}
    for word in words:
        name, sign, value = word.partition("=")
        if not sign or not re.fullmatch(r"[a-z]\w*", name, re.IGNORECASE) or not re.fullmatch(r"\S+", value):
            raise SimulationError(f"--param takes NAME=VALUE, not {word!r}")
        if name.lower() in found:
            raise SimulationError(f"--param sets {name} twice")
        found[name.lower()] = value
    return found


def results(log, names):
    """Measured figures of a run. A failed measure is left out, so a row that needs it fails."""
    with open(log, encoding="utf-8") as stream:
        text = stream.read()
    figures = []
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if found and NUMBER.fullmatch(found[-1]):
            figures.append((name, f"{float(found[-1]):.6g}"))
        else:
            print(f"{name}: not measured in {log}", file=sys.stderr)
    if not figures:
        raise SimulationError(f"no measure of {log} gave a value")
    return figures


def post(command, directory):
    """Figures that a measurement module prints for this run."""
    words = shlex.split(command)
    print(f"{words[0]}: measuring", flush=True)
    result = subprocess.run([sys.executable, "-m", *words], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=directory))
    if result.returncode != 0:
        raise SimulationError(f"{words[0]} exited with {result.returncode}: {result.stderr.strip()}")
    figures = [FIGURE.match(line.strip()) for line in result.stdout.splitlines() if line.strip()]
    if not figures or not all(figures):
        raise SimulationError(f"{words[0]} printed a line that is no figure: {result.stdout.strip()}")
    return [match.groups() for match in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="strap.bench", description=__doc__)
    parser.add_argument("deck", help="plain deck that includes spice/arlclamp.spice or the clamp's own top level")
    parser.add_argument("--post", metavar="MODULE ARGS", help="measurement module run on what the deck wrote")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="replace the deck's default of a parameter")
    parser.add_argument("--clamp", choices=sorted(CLAMPS), default="arlclamp",
                        help="clamp that the deck runs on (default arlclamp)")
    args = parser.parse_args(argv)
    name = os.path.splitext(os.path.basename(args.deck))[0]
    try:
        overrides = overrides_of(args.param)
        directory = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        root = os.getcwd()

        # Split the extracted rails at the drawn straps
        cells = os.path.join(directory, "cells_strapped.spice")
        straps = read_straps(os.path.join(root, STRAPS[args.clamp]))
        text, fingers, diodes = split(inline(netlist), straps, args.clamp)
        print(f"{name}: {args.clamp}, {fingers} fingers behind {straps['strap_drain']:.4g} and "
              f"{straps['strap_source']:.4g} ohm, {diodes} reverse diodes behind "
              f"{straps['strap_anode']:.4g} and {straps['strap_cathode']:.4g} ohm and "
              f"{straps['strap_well']:.4g} ohm of n-well", flush=True)
        with open(cells, "w", encoding="utf-8") as stream:
            stream.write(text)

        # Run the deck and read its figures
        text = strapped_deck(args.deck, header, cells, root, overrides, args.clamp)
        names = MEASURE.findall(text)
        if not names and not args.post:
            raise SimulationError(f"{args.deck}: no .meas line and no --post")
        log = run(directory, name, text)
        figures = results(log, names) if names else []
        if args.post:
            figures += post(args.post, directory)
    except (SimulationError, SplitError, OSError) as error:
        print(f"strap.bench: error: {error}", file=sys.stderr)
        return 1

    for key, value in figures:
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
