"""Model records: TLP I-V, edge threshold and leakage."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import sys
import tomllib

import numpy as np

from model.characterise import deck
from simulation.ngspice import SimulationError, measures, read_table, run
from strap.bench import INSTANCE, TOP, strapped_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NS = 1e-9

TLP_LEVELS = list(range(2, 16)) + list(range(-2, -16, -1))
TLP_RISE = 2 * NS
TLP_FLAT = 100 * NS
TLP_WINDOW = (0.7, 0.9)
RISE_TIMES = [2, 3, 4, 5, 7, 10, 14, 20, 28, 40]
TEMPERATURES = sorted(set(range(-40, 90, 5)) | {27})
SUPPLIES = [1.62, 1.8, 1.98]

LEVEL_BENCH = os.path.join(ROOT, "benches", "level.sp")
LEVEL_FIGURES = ["level_v", "vdd_max_v"]

TLP_CHECKS = [4, 13, -13]
EDGE_CHECKS = [2, 10, 40]
LEAKAGE_CHECKS = [(-40, 1.62), (27, 1.8), (85, 1.98)]

# Names and subsets for the document
RECORD_NAMES = {"tlp": "TLP", "edge": "Edge", "leakage": "Leakage", "hold": "Hold", "level": "Level"}
TLP_SHOWN = [2, 4, 6, 9, 13, 15, -2, -4, -9, -13, -15]
TEMPERATURES_SHOWN = [-40, 0, 27, 55, 85]


def window_mean(time, values, start, stop):
    """Time average of a sampled signal from start to stop, trapezoidal on the samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise SimulationError(f"empty window {start:g} to {stop:g} s")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise SimulationError(f"the table does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def tlp_window(rise=TLP_RISE, flat=TLP_FLAT, fractions=TLP_WINDOW):
    """Start and stop of the averaging window on a pulse's flat top."""
    return rise + fractions[0] * flat, rise + fractions[1] * flat


def tlp_point(path, window=None):
    """Mean clamp voltage and current of one pulse's table in the TLP window."""
    start, stop = window or tlp_window()
    time, voltage, current = read_table(path, ["time", "v(vdd)", "i(vsense)"])
    return window_mean(time, voltage, start, stop), window_mean(time, current, start, stop)


def threshold(rise_times, peaks, limit):
    """Slowest rise time whose peak current exceeds limit, or None when none does."""
    if len(rise_times) != len(peaks):
        raise ValueError("one peak current per rise time")
    conducting = [rise for rise, peak in zip(rise_times, peaks) if peak > limit]
    return max(conducting) if conducting else None


def difference_pct(model, extracted):
    """Model against extracted, in % of the extracted figure, or nan where either is missing."""
    if model is None or extracted is None or extracted == 0:
        return float("nan")
    return 100 * (model - extracted) / abs(extracted)


def ramp_limit(path):
    """The ramp row's upper limit on peak clamp current, in A."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: cannot read ({error})") from None
    for spec in data.get("spec", []):
        if spec.get("name") == "ramp":
            if spec.get("unit") != "mA" or "max" not in spec:
                raise SimulationError(f"{path}: the ramp row has no upper limit in mA")
            return spec["max"] * 1e-3
    raise SimulationError(f"{path}: no ramp row")


def model_deck(path, header, parameters, osdi):
    """A bench deck on the Verilog-A model: the fitted card in place of the top level, the model in place of the clamp."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error})") from None
    include = re.compile(rf"^\.include\s+{re.escape(TOP)}\s*$", re.IGNORECASE)
    includes = [index for index, line in enumerate(lines) if include.match(line.strip())]
    instances = [index for index, line in enumerate(lines) if INSTANCE.match(line.strip())]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(includes) != 1 or len(instances) != 1 or len(ends) != 1:
        raise SimulationError(f"{path}: needs one '.include {TOP}', one instance of arlclamp and one .end")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise SimulationError(f"{path}: has a .control block of its own")

    # Load the model before the netlist is read, then run the deck's own analysis and measures
    nodes = INSTANCE.match(lines[instances[0]].strip()).group(1).split()[1:]
    lines[instances[0]] = f"Nmodel {' '.join(nodes)} arlclamp_fit"
    lines[ends[0]:ends[0] + 1] = [".control", f"pre_osdi {osdi}", "run", ".endc", ".end"]
    lines[includes[0]:includes[0] + 1] = [f".include {header}", f".include {parameters}"]
    return "\n".join(lines) + "\n"


def figure_text(value, unit):
    return "not reached" if value is None else quantity(value, unit)


def difference_text(difference):
    return "n/a" if math.isnan(difference) else f"{difference:+.1f} %"


def label(level):
    return f"p{level}" if level >= 0 else f"m{-level}"


class Records:
    def __init__(self, bench, directory, osdi):
        self.directory = directory
        self.tokens = {"HEADER": os.path.join(bench, "header.spice"),
                       "PARAMETERS": os.path.join(bench, "arlclamp_fit.spice"),
                       "NETLIST": os.path.join(bench, "cells_strapped.spice"),
                       "OSDI": osdi}
        for path in self.tokens.values():
            if not os.path.isfile(path):
                raise SimulationError(f"{path} is missing")
        self.tokens["ROOT"] = ROOT

    def simulate(self, name, template, tokens):
        return run(self.directory, name, deck(template, {**self.tokens, **tokens}))

    # TLP point at one source level
    def tlp(self, kind, level):
        name = f"tlp_{kind}_{label(level)}"
        self.simulate(name, f"record_tlp_{kind}", {"LEVEL": level, "TABLE": f"{name}.dat"})
        return tlp_point(os.path.join(self.directory, f"{name}.dat"))

    # Peak clamp current on one supply ramp
    def edge(self, kind, rise):
        name = f"edge_{kind}_{rise}"
        log = self.simulate(name, f"record_edge_{kind}", {"RISE": rise})
        return measures(log, ["i_peak"])["i_peak"]

    # On-voltage and release voltage on a stiff falling rail
    def hold(self, kind):
        log = self.simulate(f"hold_{kind}", f"record_hold_{kind}", {})
        return measures(log, ["v_on", "v_release", "i_release"])

    # Level bench: VDD where the clamp first passes 1 mA on a slow rise, and the highest VDD
    def level(self, kind):
        if kind == "model":
            text = model_deck(LEVEL_BENCH, self.tokens["HEADER"], self.tokens["PARAMETERS"], self.tokens["OSDI"])
        else:
            text = strapped_deck(LEVEL_BENCH, self.tokens["HEADER"], self.tokens["NETLIST"], ROOT)
        return measures(run(self.directory, f"level_{kind}", text), LEVEL_FIGURES, may_fail=True)

    # Standby current of the model at every supply, one temperature
    def leakage_model(self, temperature):
        clamps, saves, lines = [], [], []
        for index, supply in enumerate(SUPPLIES):
            clamps += [f"Vsource{index} source{index} 0 PWL(0 0 1u {supply} 5u {supply})",
                       f"Rsource{index} source{index} vdd{index} 1",
                       f"Cdomain{index} vdd{index} 0 200p",
                       f"Vsense{index} vdd{index} clamp{index} 0",
                       f"Nmodel{index} clamp{index} 0 arlclamp_fit", ""]
            saves.append(f"i(vsense{index})")
            lines.append(f"meas tran leak{index} avg i(vsense{index}) from=4u to=5u")
        log = self.simulate(f"leakage_model_{temperature + 100}", "record_leakage_model",
                            {"TEMP": temperature, "CLAMPS": "\n".join(clamps).strip(),
                             "SAVES": " ".join(saves), "MEASURES": "\n".join(lines)})
        values = measures(log, [f"leak{index}" for index in range(len(SUPPLIES))])
        return [values[f"leak{index}"] for index in range(len(SUPPLIES))]

    # Standby current of the extracted clamp at one point
    def leakage_extracted(self, temperature, supply):
        name = f"leakage_extracted_{temperature + 100}_{round(supply * 100)}"
        log = self.simulate(name, "record_leakage_extracted", {"TEMP": temperature, "SUPPLY": supply})
        return measures(log, ["leak"])["leak"]


def write_csv(path, header, rows):
    with open(path, "w", encoding="utf-8", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: wrote {path}", flush=True)


def pulse_tables(bench):
    """The bench's 13 V pulse on the model and on the extracted clamp."""
    model = read_table(os.path.join(bench, "pulse_model.dat"),
                       ["time", "v(vdd)", "v(nmodel#gate)", "v(nmodel#body)", "i(vsense)"])
    extracted = read_table(os.path.join(bench, "pulse_extracted.dat"),
                           ["time", "v(vdd)", "v(xdut.xcore.gate)", "v(xdut.body)", "i(vsense)"])
    return model, extracted


def plot_tlp(tlp, checks, run_name, path, plt):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    # Join the points in order of source level, as a TLP curve is drawn
    for sign in (1, -1):
        points = [(row[1], row[2]) for row in sorted(tlp, key=lambda row: abs(row[0])) if sign * row[0] > 0]
        axes.plot([v for v, _ in points], [i * 1e3 for _, i in points], "-o", color="tab:blue", markersize=3,
                  label="model" if sign > 0 else None)
    axes.plot([row["extracted_v"] for row in checks], [row["extracted_a"] * 1e3 for row in checks], "s",
              color="tab:red", markersize=6, fillstyle="none", label="extracted")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.axvline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("Clamp voltage (V)")
    axes.set_ylabel("Clamp current (mA)")
    axes.set_title(f"TLP I-V, 100 ns pulses, mean of 70 to 90 % of the flat top\n{run_name}", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_leakage(leakage, checks, run_name, path, plt, ticker):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = dict(zip(SUPPLIES, ("tab:blue", "tab:orange", "tab:green")))
    for supply in SUPPLIES:
        points = [(t, i) for t, v, i in leakage if v == supply]
        axes.semilogy([t for t, _ in points], [i * 1e9 for _, i in points], "-", color=colours[supply],
                      label=f"model, {supply:g} V")
    for temperature, supply, value in checks:
        axes.semilogy([temperature], [value * 1e9], "s", color=colours[supply], markersize=6, fillstyle="none")
    axes.plot([], [], "s", color="black", fillstyle="none", label="extracted")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Standby current (nA)")
    axes.set_title(f"Standby leakage\n{run_name}", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_pulse(model, extracted, run_name, path, plt):
    figure, (voltages, currents) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                                gridspec_kw={"height_ratios": [2, 1]})
    colours = ("tab:blue", "tab:green", "tab:orange")
    for table, style, kind in ((extracted, "-", "extracted"), (model, "--", "model")):
        time = table[0] * 1e9
        for values, colour, name in zip(table[1:4], colours, ("VDD", "gate", "body")):
            voltages.plot(time, values, style, color=colour, linewidth=1, label=f"{name}, {kind}")
        currents.plot(time, table[4] * 1e3, style, color="tab:red", linewidth=1, label=f"current, {kind}")
    voltages.set_ylabel("Voltage (V)")
    voltages.legend(fontsize=7, ncol=2, loc="upper right")
    currents.set_ylabel("Current (mA)")
    currents.set_xlabel("Time (ns)")
    currents.legend(fontsize=7, loc="upper right")
    voltages.set_title(f"13 V pulse through 50 ohm, model dashed, extracted solid\n{run_name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def quantity(value, unit):
    """A figure with an engineering prefix, four significant digits."""
    prefixes = [(1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value / 1e-12:.4g} p{unit}"


def listing(values, unit):
    """Numbers as running text, 2, 10 and 40 ns."""
    words = [f"{value:g}" for value in values]
    if not words:
        return None
    if len(words) == 1:
        return f"{words[0]} {unit}"
    return f"{', '.join(words[:-1])} and {words[-1]} {unit}"


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def document(results, run_name, corner, path):
    tlp = {row[0]: row for row in results["tlp"]}
    leakage = {(t, v): i for t, v, i in results["leakage"]}
    edge_threshold = results["threshold"]
    limit = results["limit"]
    lines = [f".. Generated by model/records.py from {run_name}, corner {corner}. Do not edit by hand.", ""]

    lines += ["The records below are too long for CI, so they are run on the Verilog-A model with",
              f"``make records``. The model's parameters and the kit's models are those of the model",
              f"bench at {corner} (``signoff sim signoff/arlclamp.toml model --corner {corner}``),",
              "and each record is checked at three points against the extracted clamp of the same",
              "bench run. Both carry the drawn straps and the kit's tub junction.", ""]

    lines += ["TLP I-V", "~~~~~~~", "",
              "Each pulse has 2 ns edges and a 100 ns flat top from a 50 ohm source into the clamp",
              "with the 200 pF domain capacitance. The clamp voltage and current are averaged from",
              "70 to 90 % of the flat top.", ""]
    lines += table(["Source (V)", "Clamp voltage (V)", "Clamp current"],
                   [[f"{level:+d}", f"{tlp[level][1]:.3f}", quantity(tlp[level][2], "A")]
                    for level in TLP_SHOWN], [30, 35, 35])
    lines += [".. figure:: record_tlp_iv.png", "   :width: 600", "",
              f"   TLP I-V of the model with the extracted points ({run_name}, {corner}).", ""]

    lines += ["Mis-trigger threshold", "~~~~~~~~~~~~~~~~~~~~~", "",
              "The supply is ramped from 0 to 1.98 V through 1 ohm and held. The clamp conducts",
              f"when its peak current exceeds {limit * 1e3:g} mA, the limit of the ramp row.", ""]
    lines += table(["Rise time (ns)", "Peak current (mA)", "Conducts"],
                   [[f"{rise}", f"{peak * 1e3:.3g}", "yes" if peak > limit else "no"]
                    for rise, peak in results["edge"]], [30, 35, 35])
    if edge_threshold is None:
        lines += [f"The model conducts at no rise time from {RISE_TIMES[0]} to {RISE_TIMES[-1]} ns, so",
                  f"its mis-trigger threshold is faster than {RISE_TIMES[0]} ns.", ""]
    else:
        lines += [f"The slowest rise time at which the model conducts is {edge_threshold} ns.", ""]
    extracted = dict(results["edge_extracted"])
    conducting = listing([rise for rise in EDGE_CHECKS if extracted[rise] > limit], "ns")
    quiet = listing([rise for rise in EDGE_CHECKS if extracted[rise] <= limit], "ns")
    lines += [f"Of the checked rise times, the extracted clamp conducts at {conducting or 'none'} and stays",
              f"below {limit * 1e3:g} mA at {quiet or 'none'}.", ""]

    lines += ["Leakage", "~~~~~~~", "",
              "The rail is raised over 1 us and the current is averaged from 4 to 5 us.", ""]
    lines += table(["Temperature (C)"] + [f"{supply:g} V (nA)" for supply in SUPPLIES],
                   [[f"{t}"] + [f"{leakage[(t, v)] * 1e9:.3g}" for v in SUPPLIES] for t in TEMPERATURES_SHOWN],
                   [25, 25, 25, 25])
    lines += [".. figure:: record_leakage.png", "   :width: 600", "",
              f"   Standby leakage of the model with the extracted points ({run_name}, {corner}).", ""]

    lines += ["Hold and release", "~~~~~~~~~~~~~~~~", "",
              "The clamp is triggered by a fast edge to 3 V on a rail fed through 0.1 ohm, which then",
              "falls slowly to 1.5 V, as in the hold bench. The on-voltage is taken where the current",
              "falls through 200 mA and the release voltage where the gate falls through 0.9 V. Both",
              "runs are checks, listed below.", ""]

    lines += ["Level", "~~~~~", "",
              "The rail is raised from 0 to 6 V in 10 us through 1 kohm into 200 pF, as in",
              "``benches/level.sp``, which both runs take as written. The level is VDD where the",
              "clamp current first passes 1 mA, and a clamp that never passes it is listed as not",
              "reached. Both figures are checks, listed below.", ""]

    lines += ["Checks against the extracted clamp", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
              "The difference is the model's figure less the extracted one, in % of the extracted",
              "figure. A point that misses is kept in the table.", ""]
    lines += table(["Record", "Point", "Figure", "Model", "Extracted", "Difference (%)"],
                   [[RECORD_NAMES[row[0]], row[1], row[2], figure_text(row[4], row[3]), figure_text(row[5], row[3]),
                     difference_text(row[6]).removesuffix(" %")] for row in results["checks"]],
                   [12, 20, 20, 16, 16, 16])
    lines += [".. figure:: record_pulse.png", "   :width: 600", "",
              f"   The model bench's 13 V pulse on the model and on the extracted clamp ({run_name}, {corner}).", ""]

    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines))
    print(f"records: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records", description=__doc__)
    parser.add_argument("bench", help="folder of a model bench run, spec/model/CORNER")
    parser.add_argument("directory", help="folder for the decks and tables")
    parser.add_argument("doc", help="folder for records.rst and the PNG files")
    parser.add_argument("--run", default="make records", help="name of the run, for the titles")
    parser.add_argument("--osdi", default=os.path.join(ROOT, "build", "model", "arlclamp.osdi"))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "arlclamp.limits.toml"))
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib import ticker

        bench = os.path.abspath(args.bench)
        try:
            with open(os.path.join(bench, "arlclamp_fit.json"), encoding="utf-8") as stream:
                corner = json.load(stream)["corner"]
        except (OSError, ValueError, KeyError) as error:
            raise SimulationError(f"{bench}/arlclamp_fit.json: cannot read the corner ({error})") from None
        limit = ramp_limit(args.limits)

        # Start from an empty folder
        directory = os.path.abspath(args.directory)
        shutil.rmtree(directory, ignore_errors=True)
        os.makedirs(directory)
        records = Records(bench, directory, os.path.abspath(args.osdi))
        print(f"records: {args.run}, model bench at {corner}", flush=True)

        # TLP I-V
        tlp = []
        for level in TLP_LEVELS:
            voltage, current = records.tlp("model", level)
            tlp.append((level, voltage, current))
            print(f"tlp model {level:+d} V: clamp {voltage:.4f} V, {quantity(current, 'A')}", flush=True)
        write_csv(os.path.join(directory, "tlp_iv.csv"), ["source_v", "clamp_v", "clamp_a"],
                  [(level, f"{v:.6g}", f"{i:.6g}") for level, v, i in tlp])

        # Edge threshold
        edge = []
        for rise in RISE_TIMES:
            peak = records.edge("model", rise)
            edge.append((rise, peak))
            print(f"edge model {rise} ns: peak {peak * 1e3:.4g} mA", flush=True)
        edge_threshold = threshold([rise for rise, _ in edge], [peak for _, peak in edge], limit)
        if edge_threshold is None:
            print(f"edge model threshold: no rise time from {RISE_TIMES[0]} to {RISE_TIMES[-1]} ns "
                  f"exceeds {limit * 1e3:g} mA", flush=True)
        else:
            print(f"edge model threshold: {edge_threshold} ns", flush=True)
        write_csv(os.path.join(directory, "edge.csv"), ["rise_ns", "peak_a", "conducts"],
                  [(rise, f"{peak:.6g}", int(peak > limit)) for rise, peak in edge])

        # Leakage against temperature
        leakage = []
        for temperature in TEMPERATURES:
            currents = records.leakage_model(temperature)
            for supply, current in zip(SUPPLIES, currents):
                leakage.append((temperature, supply, current))
            print(f"leakage model {temperature} C: "
                  + ", ".join(f"{current * 1e9:.4g} nA at {supply:g} V" for supply, current in zip(SUPPLIES, currents)),
                  flush=True)
        write_csv(os.path.join(directory, "leakage.csv"), ["temperature_c", "supply_v", "leakage_a"],
                  [(t, v, f"{i:.6g}") for t, v, i in leakage])

        # Check each record against the extracted clamp
        checks, tlp_points, leakage_points = [], [], []
        tlp_by_level = {level: (v, i) for level, v, i in tlp}
        for level in TLP_CHECKS:
            voltage, current = records.tlp("extracted", level)
            tlp_points.append({"extracted_v": voltage, "extracted_a": current})
            checks.append(("tlp", f"{level:+d} V", "clamp voltage", "V", tlp_by_level[level][0], voltage))
            checks.append(("tlp", f"{level:+d} V", "clamp current", "A", tlp_by_level[level][1], current))
        edge_by_rise = dict(edge)
        edge_extracted = [(rise, records.edge("extracted", rise)) for rise in EDGE_CHECKS]
        for rise, peak in edge_extracted:
            checks.append(("edge", f"{rise} ns", "peak current", "A", edge_by_rise[rise], peak))
        leakage_by_point = {(t, v): i for t, v, i in leakage}
        for temperature, supply in LEAKAGE_CHECKS:
            current = records.leakage_extracted(temperature, supply)
            leakage_points.append((temperature, supply, current))
            checks.append(("leakage", f"{temperature} C, {supply:g} V", "standby current", "A",
                           leakage_by_point[(temperature, supply)], current))
        hold = {kind: records.hold(kind) for kind in ("model", "extracted")}
        checks.append(("hold", "falling rail", "on-voltage at 200 mA", "V", hold["model"]["v_on"],
                       hold["extracted"]["v_on"]))
        checks.append(("hold", "falling rail", "release voltage", "V", hold["model"]["v_release"],
                       hold["extracted"]["v_release"]))
        checks.append(("hold", "falling rail", "current at release", "A", hold["model"]["i_release"],
                       hold["extracted"]["i_release"]))
        level = {kind: records.level(kind) for kind in ("model", "extracted")}
        checks.append(("level", "0 to 6 V in 10 us", "VDD at 1 mA", "V", level["model"]["level_v"],
                       level["extracted"]["level_v"]))
        checks.append(("level", "0 to 6 V in 10 us", "highest VDD", "V", level["model"]["vdd_max_v"],
                       level["extracted"]["vdd_max_v"]))
        checks = [row + (difference_pct(row[4], row[5]),) for row in checks]
        for record, point, figure, unit, model, extracted, difference in checks:
            print(f"check {record} {point} {figure}: model {figure_text(model, unit)}, "
                  f"extracted {figure_text(extracted, unit)}, difference {difference_text(difference)}", flush=True)
        write_csv(os.path.join(directory, "checks.csv"),
                  ["record", "point", "figure", "unit", "model", "extracted", "difference_pct"],
                  [(*row[:4], *("" if value is None else f"{value:.6g}" for value in row[4:6]), f"{row[6]:.3g}")
                   for row in checks])

        # Draw the figures and write the document
        run_name = f"{args.run}, {corner}"
        plot_tlp(tlp, tlp_points, run_name, os.path.join(args.doc, "record_tlp_iv.png"), plt)
        plot_leakage(leakage, leakage_points, run_name, os.path.join(args.doc, "record_leakage.png"), plt, ticker)
        model, extracted = pulse_tables(bench)
        plot_pulse(model, extracted, run_name, os.path.join(args.doc, "record_pulse.png"), plt)
        for name in ("record_tlp_iv.png", "record_leakage.png", "record_pulse.png"):
            print(f"records: wrote {os.path.join(args.doc, name)}", flush=True)
        document({"tlp": tlp, "edge": edge, "threshold": edge_threshold, "limit": limit, "edge_extracted": edge_extracted,
                  "leakage": leakage, "checks": checks}, args.run, corner, os.path.join(args.doc, "records.rst"))
    except (SimulationError, OSError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
