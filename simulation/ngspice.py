"""ngspice runs and their tables."""

import os
import re
import subprocess

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class SimulationError(Exception):
    pass


def read_table(path, columns):
    """Columns of a wrdata file (wr_vecnames, wr_singlescale) as arrays, by vector name."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise SimulationError(f"{path}: empty file")

    # Match the header's names
    header = [name.lower() for name in lines[0]]
    if NUMBER.fullmatch(header[0]):
        raise SimulationError(f"{path}: line 1 holds numbers, not vector names")
    indexes = []
    for column in columns:
        if header.count(column.lower()) != 1:
            raise SimulationError(f"{path}: no single column {column} (columns: {' '.join(lines[0])})")
        indexes.append(header.index(column.lower()))

    # Parse every row
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise SimulationError(f"{path}: line {number}: {len(fields)} values where the header names {len(header)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise SimulationError(f"{path}: line {number}: a value is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    return [table[:, index] for index in indexes]


def run(directory, name, text, minutes=10):
    """Write a deck into directory and run ngspice on it; fail on any error."""
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(deck, "w", encoding="utf-8") as stream:
        stream.write(text)
    init = os.path.join(directory, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w", encoding="utf-8") as stream:
            stream.write(SPICEINIT)
    print(f"{name}: running ngspice", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True,
                                timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    with open(log, "w", encoding="utf-8") as stream:
        stream.write(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log})")

    # Leave out failed measures, which the reader of each figure refuses on its own
    output = "\n".join(line for line in output.lower().splitlines() if not line.startswith("error: measure"))
    for pattern in ("simulation interrupted", "error:", "error on line", "timestep too small",
                    "doanalyses:", "singular matrix", "can't find model"):
        if pattern in output:
            raise SimulationError(f"{name}: ngspice reported '{pattern}' (see {log})")
    return log


def measures(log, names, may_fail=False):
    """Values of .meas results in a log, by name.

    With may_fail, a measure that ngspice reports failed (a level never crossed) gives None."""
    try:
        with open(log, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise SimulationError(f"{log}: cannot read ({error})") from None
    values = {}
    for name in names:
        failed = rf"^\s*\.meas\w*\s+tran\s+{re.escape(name)}\s.*\bfailed!\s*$"
        if may_fail and re.search(failed, text, re.MULTILINE | re.IGNORECASE):
            values[name] = None
            continue
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"{log}: no measure {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{log}: measure {name} is not a number: {found[-1]}") from None
    return values
