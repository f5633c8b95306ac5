"""Waveform files from ngspice wrdata."""

import argparse
import math
import os
import re
import sys

CURRENT = "i(vsense)"

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: error: {message} (see --help)", file=sys.stderr)
        sys.exit(2)


def locate(name):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(name):
        return os.path.join(base, name)
    return name


def read(name, columns):
    path = locate(name)

    # Load the whole file as text
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header of vector names
    header = lines[0][1]
    if NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{path}: line 1 holds numbers, not vector names (set wr_vecnames before wrdata)")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {header[0]}, not time")

    # Find the requested columns by name
    names = [name.lower() for name in header]
    indexes = []
    for column in columns:
        matches = [index for index, name in enumerate(names) if name == column.lower()]
        if not matches:
            raise MeasureError(f"{path}: no column {column} (columns: {' '.join(header)})")
        if len(matches) > 1:
            raise MeasureError(f"{path}: column {column} appears {len(matches)} times")
        indexes.append(matches[0])

    # Parse the data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number}: {len(fields)} values where the header names {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number}: not a number: {field!r}")
        rows.append((number, [float(field) for field in fields]))
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if len(rows) < 2:
        raise MeasureError(f"{path}: only one data row")

    # Merge repeated times, keeping the later sample. ngspice writes a time twice
    # where it lands on a source breakpoint; a time that goes back is an error.
    kept = [rows[0]]
    for number, row in rows[1:]:
        previous = kept[-1][1]
        if row[0] < previous[0]:
            raise MeasureError(f"{path}: line {number}: time {row[0]:g} s goes back from {previous[0]:g} s")
        if row[0] == previous[0]:
            kept[-1] = (number, row)
        else:
            kept.append((number, row))
    rows = kept
    if len(rows) < 2:
        raise MeasureError(f"{path}: only one distinct time")

    time = [row[0] for _, row in rows]
    return time, [[row[index] for _, row in rows] for index in indexes]


def require_span(time, start, stop):
    # Allow a shortfall of 1 ppm of the span, because a record that ends at
    # the .tran stop time can miss a stop written as a product by one ulp.
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def note(program, text):
    print(f"{program}: note: {text}", file=sys.stderr)


def run(program, measure, args):
    try:
        figures = measure(args)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
