"""Tests of the model's fits and simulator tables."""

import math
import os
import re

import numpy as np
import pytest

from model import fit
from model.characterise import (ARLCLAMP, Characterisation, body_loads, mean_load, model_card, read_tub, strapped,
                                 thermal_voltage, wire_capacitance, wire_coupling)
from simulation.ngspice import SimulationError, measures, read_table

THERMAL = 0.025852


# Curves with known answers
def test_diode_fit_recovers_saturation_ideality_and_resistance():
    current = np.logspace(-6, -1, 40)
    voltage = 1.3 * THERMAL * np.log(current / 2e-14) + current * 12.0
    saturation, ideality, resistance = fit.diode(current, voltage, THERMAL)
    assert saturation == pytest.approx(2e-14, rel=1e-3)
    assert ideality == pytest.approx(1.3, rel=1e-4)
    assert resistance == pytest.approx(12.0, rel=1e-3)


def test_diode_fit_rejects_a_falling_curve():
    current = np.logspace(-6, -2, 10)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.diode(current, -np.log(current), THERMAL)


def test_logistic_midpoint_and_slope():
    body = np.linspace(0, 1.2, 481)
    gate = 2.4 / (1 + np.exp(-(body - 0.64) / 0.011))
    middle, slope = fit.logistic(body, gate, 2.4)
    assert middle == pytest.approx(0.64, abs=1e-3)
    assert slope == pytest.approx(0.011, rel=0.05)


def test_logistic_of_a_falling_step_fails():
    body = np.linspace(0, 1.2, 121)
    gate = 2.4 / (1 + np.exp((body - 0.64) / 0.011))
    with pytest.raises(fit.FitError):
        fit.logistic(body, gate, 2.4)


def test_crossing_finds_the_first_rising_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert fit.crossing(time, level, 0.5) == pytest.approx(0.5)
    assert fit.crossing(-time[::-1], level[::-1], 0.5) == pytest.approx(-3.75)


def test_least_squares_fits_an_exponential():
    x = np.linspace(1.5, 3.6, 30)
    y = 32.0 * np.exp(-25.5 / x)
    p, cost = fit.least_squares(lambda p: np.log(p[0] * np.exp(-p[1] / x)) - np.log(y), [10.0, 15.0])
    assert p[0] == pytest.approx(32.0, rel=1e-6)
    assert p[1] == pytest.approx(25.5, rel=1e-6)
    assert cost < 1e-20


def test_least_squares_gives_the_sum_of_squares():
    p, cost = fit.least_squares(lambda p: p[0] - np.array([1.0, 2.0, 6.0]), [0.0])
    assert p[0] == pytest.approx(3.0, rel=1e-9)
    assert cost == pytest.approx(4.0 + 1.0 + 9.0, rel=1e-9)


def test_least_squares_stops_at_its_bound():
    # The free minimum is at 2; the upper bound holds the fit at 1.5
    p, _ = fit.least_squares(lambda p: np.array([p[0] - 2.0, 0.5 * (p[0] - 2.0)]), [1.0], lower=[0.0], upper=[1.5])
    assert p[0] == pytest.approx(1.5, abs=1e-6)


def test_least_squares_with_a_start_outside_its_bounds_fails():
    with pytest.raises(fit.FitError, match="not inside the bounds"):
        fit.least_squares(lambda p: p - 1.0, [2.0], lower=[0.0], upper=[1.5])


def test_least_squares_with_no_finite_start_fails():
    with pytest.raises(fit.FitError, match="not finite at the start"):
        fit.least_squares(lambda p: np.array([np.nan]), [-1.0])


def test_line_through_ratio_gives_the_body_current_law():
    drain = np.array([1.8, 2.1, 2.4, 2.7, 3.0])
    ratio = 30.0 * np.exp(-25.0 / drain)
    slope, intercept = fit.line(1 / drain, np.log(ratio))
    assert -slope == pytest.approx(25.0, rel=1e-9)
    assert math.exp(intercept) == pytest.approx(30.0, rel=1e-9)


def test_fit_rejects_values_that_are_not_finite():
    with pytest.raises(fit.FitError, match="not finite"):
        fit.line([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0])


# Body load
def test_mean_load_of_a_capacitance_that_rises_with_bias():
    # 200 fF at 0 V rising by 100 fF/V gives 225 fF over 0 to 0.5 V, as the charge 112.5 fC over 0.5 V
    levels = np.linspace(0, 0.5, 11)
    assert mean_load(levels, 2e-13 + 1e-13 * levels) == pytest.approx(2.25e-13, rel=1e-9)


def test_body_loads_read_from_the_echoed_lines(tmp_path):
    log = write(tmp_path / "body.log", "Note: x\nbody_load 0 2.44256E-13\nbody_load 0.05 2.58363E-13\n"
                                       "ac1.imag = 3\nbody_load 0.1 2.66265E-13\n")
    levels, loads = body_loads(log)
    assert levels.tolist() == [0.0, 0.05, 0.1]
    assert loads.tolist() == [2.44256e-13, 2.58363e-13, 2.66265e-13]


@pytest.mark.parametrize("text, message", [
    ("body_load 0 2.4E-13\n", "fewer than two"),
    ("body_load 0 2.4E-13\nbody_load 0.05 2.x5E-13\n", "not a number"),
    ("body_load 0.05 2.4E-13\nbody_load 0 2.5E-13\n", "rising voltages"),
    ("", "fewer than two"),
])
def test_garbled_body_loads_fail(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        body_loads(write(tmp_path / "body.log", text))


def test_missing_body_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        body_loads(str(tmp_path / "absent.log"))


def test_junction_current_solves_through_its_series_resistance(tmp_path):
    study = Characterisation(str(tmp_path), "header.spice", str(tmp_path), 27.0)
    study.parameters.update(isj=1e-14, nj=1.2, rsj=30.0)
    current = np.array([1e-9, 1e-6, 1e-3])
    bias = 1.2 * study.thermal * np.log1p(current / 1e-14) + current * 30.0
    assert study.junction_current(bias) == pytest.approx(current, rel=1e-6)


def test_wire_capacitance_sums_pairs_inside_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\nC1 A B 1e-12\n.ends\n"
                       ".subckt arlclamp_core VDD VSS BODY\nCw0 VDD BODY 1e-13\nCw1 BODY VDD 2e-14\nCw2 VSS BODY 3e-15\n"
                       ".ends arlclamp_core\n"
                       ".subckt arlclamp VDD VSS\nxcore VDD VSS body arlclamp_core\nCtop VDD body 5e-12\n.ends arlclamp\n")
    pairs = wire_capacitance(str(netlist))
    assert pairs[frozenset({"vdd", "body"})] == pytest.approx(1.2e-13)
    assert pairs[frozenset({"vss", "body"})] == pytest.approx(3e-15)
    assert len(pairs) == 2


def test_wire_capacitance_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(SimulationError, match="no .subckt arlclamp_core"):
        wire_capacitance(str(netlist))


# Tub junction
def test_read_tub_gives_area_and_edge(tmp_path):
    path = write(tmp_path / "tub.spice", "* tub of arlclamp_core\n.param tub_area=801.229 tub_perim=117.260\n")
    assert read_tub(path) == (pytest.approx(801.229), pytest.approx(117.26))


def test_read_tub_takes_the_5v_clamps_own_names(tmp_path):
    from model.characterise import ARLCLAMP5V
    path = write(tmp_path / "tub5v.spice", "* tub of arlclamp5v_core\n.param tub5v_area=841.618 tub5v_perim=138.420\n")
    assert read_tub(path, ARLCLAMP5V.tub_name) == (pytest.approx(841.618), pytest.approx(138.42))
    with pytest.raises(SimulationError, match="one value for tub_area"):
        read_tub(path)


@pytest.mark.parametrize("text, message", [
    (".param tub_area=801.229\n", "one value for tub_perim"),
    (".param tub_area=0 tub_perim=117.26\n", "tub_area must be above zero"),
    (".param tub_area=8o1 tub_perim=117.26\n", "tub_area is not a number"),
])
def test_garbled_tub_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        read_tub(write(tmp_path / "tub.spice", text))


def test_wire_coupling_takes_out_magics_tub_share():
    # 120.3 fF extracted from VDD to body, of which 0.12 fF/um2 over 801.229 um2 is the tub's
    wires = {frozenset({"vdd", "body"}): 1.203e-13, frozenset({"vss", "body"}): 1.5e-14}
    assert wire_coupling(wires, 801.229) == pytest.approx(2.415252e-14, rel=1e-6)


def test_wire_coupling_below_the_tub_share_fails():
    with pytest.raises(fit.FitError, match="below Magic's tub share"):
        wire_coupling({frozenset({"vdd", "body"}): 5e-14}, 801.229)


# Straps
def test_straps_go_to_the_bigfet_and_the_reverse_diode():
    straps = {"strap_drain": 0.6606, "strap_source": 0.6153, "strap_anode": 0.3629, "strap_cathode": 0.6393,
              "strap_well": 0.8163}
    fitted = {"rrev": 0.25, "rbody": 3950.0}
    parameters = strapped(fitted, straps)
    assert parameters["rdrain"] == pytest.approx(0.6606)
    assert parameters["rsource"] == pytest.approx(0.6153)
    assert parameters["rrev"] == pytest.approx(2.0685)
    assert parameters["rbody"] == 3950.0
    assert fitted["rrev"] == 0.25


def test_model_card_names_the_module():
    card = model_card({"cc": 5.5e-13, "rbody": 3950.0})
    assert card.startswith(".model arlclamp_fit arlclamp_model ")
    assert "cc=5.500000e-13" in card and "rbody=3.950000e+03" in card


# Simulator output
def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_table_by_name(tmp_path):
    path = write(tmp_path / "a.dat", " v-sweep i(vbody) v(body)\n 0 -1e-9 0\n 0.1 -2e-9 0.1\n")
    body, current = read_table(path, ["v(body)", "I(VBODY)"])
    assert body.tolist() == [0.0, 0.1]
    assert current.tolist() == [-1e-9, -2e-9]


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" 0 1\n 1 2\n", "numbers, not vector names"),
    (" time v(vdd)\n 0 1\n", "fewer than two data rows"),
    (" time v(vdd)\n 0 1\n 1\n", "values where the header names"),
    (" time v(vdd)\n 0 1\n 1 nan\n", "not a number"),
    (" time v(gate)\n 0 1\n 1 2\n", "no single column v\\(vdd\\)"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        read_table(write(tmp_path / "a.dat", text), ["time", "v(vdd)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        read_table(str(tmp_path / "missing.dat"), ["time"])


def test_measures_read_the_last_value(tmp_path):
    log = write(tmp_path / "run.log", "vdd_max = 2.5 at= 1e-9\nvdd_max             =  2.638e+00 at=  5e-08\n")
    assert measures(log, ["vdd_max"]) == {"vdd_max": 2.638}


def test_missing_or_failed_measure_fails(tmp_path):
    log = write(tmp_path / "run.log", "vdd_max = failed\n")
    with pytest.raises(SimulationError, match="not a number"):
        measures(log, ["vdd_max"])
    with pytest.raises(SimulationError, match="no measure vdd_peak"):
        measures(log, ["vdd_peak"])


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    from model import bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    from simulation.ngspice import run
    text = "broken deck\nR1 a 0 1k\nXmissing a 0 nosuchcell\n.tran 1n 10n\n.end\n"
    with pytest.raises(SimulationError, match="broken"):
        run(str(tmp_path), "broken", text)


# Agreement table
def write_log(folder, corner, error="3.3395", extra=""):
    path = folder / corner
    path.mkdir()
    (path / "command.log").write_text(
        "model: running coupling\nbigfet_fit_rms_pct = 5.1\nbody_current_fit_max_pct = 8.9\n"
        f"leakage_fit_max_pct = 6.0\nvdd_peak_extracted_v = 2.6379\nvdd_peak_model_v = 2.726\n"
        f"vdd_peak_error_pct = {error}\n{extra}")


def test_agreement_table_gives_each_corner(tmp_path):
    from model.agreement import table
    for corner, error in [("tt", "3.3395"), ("ss_cold", "1.78"), ("ss_hot", "1.4778"), ("ff_cold", "7.6226"),
                          ("ff_hot", "12.5")]:
        write_log(tmp_path, corner, error)
    text = table(str(tmp_path), "CI run")
    assert text.startswith(".. Generated by model/agreement.py")
    assert "3.34 %" in text and "1.78 %" in text and "1.48 %" in text and "7.62 %" in text and "12.50 %" in text
    assert text.index("ss_cold") < text.index("ss_hot") < text.index("ff_cold") < text.index("ff_hot")


def test_agreement_without_a_figure_fails(tmp_path):
    from model.agreement import AgreementError, table
    write_log(tmp_path, "tt", "garbled")
    with pytest.raises(AgreementError, match="not a number"):
        table(str(tmp_path), "CI run")
    with pytest.raises(AgreementError, match="cannot read"):
        table(str(tmp_path / "missing"), "CI run")


def test_junction_fit_recovers_a_graded_junction():
    from model.characterise import junction_charge, junction_fit
    voltage = np.linspace(0, 3, 61)
    c0, vj, m = junction_fit(voltage, junction_charge(voltage, 6.5e-13, 0.73, 0.45))
    assert c0 == pytest.approx(6.5e-13, rel=1e-3)
    assert vj == pytest.approx(0.73, rel=1e-2)
    assert m == pytest.approx(0.45, rel=1e-2)


def test_junction_fit_rejects_a_falling_charge():
    from model.characterise import junction_fit
    voltage = np.linspace(0, 3, 31)
    with pytest.raises(fit.FitError):
        junction_fit(voltage, -1e-13 * voltage)


@pytest.mark.parametrize("rdrain, rsource", [(0.6, 0.4), (0.25, 0.0)])
def test_model_channel_sits_behind_its_straps(tmp_path, rdrain, rsource):
    from simulation.ngspice import run
    osdi = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "model", "arlclamp.osdi")
    if not os.path.isfile(osdi):
        pytest.skip("no compiled model (make osdi)")

    # Open the channel wide and switch the body current and leakage off, so that the straps alone set the current
    card = (".model stiff arlclamp_model kfet=1e6 vt0=-5 vth=-5 aimp=0 gleak=0 ileak=0 "
            f"rdrain={rdrain} rsource={rsource}")
    text = (f"model straps\n{card}\nVdd vdd 0 1\nNclamp vdd 0 stiff\n.control\npre_osdi {osdi}\n"
            "set wr_singlescale\nset wr_vecnames\ndc Vdd 0.5 1 0.5\nwrdata straps.dat v(vdd) i(vdd)\n.endc\n.end\n")
    run(str(tmp_path), "straps", text)
    vdd, current = read_table(str(tmp_path / "straps.dat"), ["v(vdd)", "i(vdd)"])
    assert -current == pytest.approx(vdd / (rdrain + rsource), rel=1e-4)


# Decks
def test_coupling_deck_carries_the_tub_junction():
    from model.characterise import deck
    text = deck("coupling", {"HEADER": "header.spice", "ROOT": "/root", "TOP": 3.0, **ARLCLAMP.tokens("/root")})
    assert ".include /root/build/layout/tub.spice" in text
    assert "xtub body vdd arlclamp_pw2dn area={tub_area} perim={tub_perim}" in text


def test_5v_coupling_deck_carries_the_5v_tub_by_its_own_names():
    from model.characterise import ARLCLAMP5V, deck
    text = deck("coupling", {"HEADER": "header.spice", "ROOT": "/root", "TOP": 9, **ARLCLAMP5V.tokens("/root")})
    assert ".include /root/build/layout/tub5v.spice" in text
    assert "xtub body vdd arlclamp_pw2dn area={tub5v_area} perim={tub5v_perim}" in text


@pytest.mark.parametrize("name", ["pulse_extracted", "record_edge_extracted", "record_hold_extracted",
                                  "record_leakage_extracted", "record_tlp_extracted"])
def test_extracted_decks_add_the_top_level_after_the_netlist(name):
    from model.characterise import deck
    tokens = {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": "/root", "RISE": 2, "SUPPLY": 1.8,
              "TEMP": 27, "LEVEL": 13, "TABLE": "t.dat", "CLAMP": "arlclamp"}
    lines = deck(name, tokens).splitlines()
    assert lines.index(".include /root/spice/arlclamp.spice") == lines.index(".include cells.spice") + 1


# Stage and guard fits on curves with known answers
def logistic_gate(x, middle, slope, high):
    return high / (1 + np.exp(-(x - middle) / slope))


class Curves(Characterisation):
    """A characterisation that reads prepared curves by run name in place of simulating."""

    def __init__(self, tmp_path, curves):
        super().__init__(str(tmp_path), "header.spice", str(tmp_path), 27.0)
        self.curves = curves
        self.figures = {}

    def simulate(self, name, output_columns, tokens=None, deck_name=None, output=None):
        return self.curves[name]


def stage_curves(change):
    body = np.linspace(0, 1.2, 241)
    curves = {}
    for supply in (1.5, 2.0, 2.5, 3.0):
        threshold = 0.63 + change * (supply - 2.5)
        curves[f"stage_{supply:g}"] = (body, logistic_gate(body, threshold, 0.01, 0.98 * supply))
    time = np.linspace(0, 12e-9, 2401)
    step = np.where(time < 1e-9, 0.0, 1.03)
    gate = np.where(time < 1.2e-9, 0.0, 0.98 * 2.5 * (1 - np.exp(-(time - 1.2e-9) / 0.3e-9)))
    curves["stage_step"] = (time, step, gate)
    return curves


def test_stage_threshold_moves_with_the_supply(tmp_path):
    study = Curves(tmp_path, stage_curves(-0.033))
    study.stage()
    assert study.parameters["vth"] == pytest.approx(0.63, abs=1e-3)
    assert study.parameters["kvth"] == pytest.approx(-0.033, rel=0.02)
    assert study.parameters["vthsupply"] == 2.5
    assert study.parameters["vslope"] == pytest.approx(0.01, rel=0.05)
    assert study.parameters["ghigh"] == pytest.approx(0.98, rel=1e-3)


def test_stage_threshold_that_rises_with_the_supply_keeps_its_sign(tmp_path):
    study = Curves(tmp_path, stage_curves(0.02))
    study.stage()
    assert study.parameters["kvth"] == pytest.approx(0.02, rel=0.02)


def test_guard_level_and_slope(tmp_path):
    vdd = np.linspace(0, 5, 1001)
    study = Curves(tmp_path, {"guard": (vdd, vdd * logistic_gate(vdd, 3.2, 0.04, 0.98))})
    study.parameters["ghigh"] = 0.98
    study.guard()
    assert study.parameters["vguard"] == pytest.approx(3.2, abs=1e-4)
    assert study.parameters["vguardslope"] == pytest.approx(0.04, rel=1e-3)
    assert study.figures["guard_fit_max_pct"] < 0.1


def test_guard_that_never_fires_fails(tmp_path):
    vdd = np.linspace(0, 5, 1001)
    study = Curves(tmp_path, {"guard": (vdd, np.zeros_like(vdd))})
    study.parameters["ghigh"] = 0.98
    with pytest.raises(fit.FitError, match="never crosses"):
        study.guard()


GUARD_LEAKAGE = {"iguard": 2.3e-9, "nguard": 4.3, "kguard1": 0.03, "kguard2": -1e-4, "isink": 2.2e-8,
                 "ksink1": 0.027, "ksink2": -1.4e-4}


def guard_leakage_curves(parameters, floor=0.0):
    curves = {}
    vdd = np.arange(1.5, 2.601, 0.01)
    for temperature in (-40.0, 27.0, 85.0):
        dt = temperature - 27.0
        stack = parameters["iguard"] * np.exp((vdd - 1.8) / (parameters["nguard"] * thermal_voltage(temperature))
                                              + parameters["kguard1"] * dt + parameters["kguard2"] * dt * dt)
        sink = parameters["isink"] * np.exp(parameters["ksink1"] * dt + parameters["ksink2"] * dt * dt)
        curves[f"guard_leakage_{int(temperature + 100)}"] = (vdd, -(stack * sink / (stack + sink) + floor))
    return curves


def test_guard_leakage_recovers_stack_and_sink(tmp_path):
    study = Curves(tmp_path, guard_leakage_curves(GUARD_LEAKAGE))
    study.guard_leakage()
    for name, value in GUARD_LEAKAGE.items():
        assert study.parameters[name] == pytest.approx(value, rel=1e-3, abs=1e-7), name
    assert study.figures["guard_leakage_fit_max_pct"] < 0.01


def test_guard_leakage_below_the_floor_fails(tmp_path):
    quiet = dict(GUARD_LEAKAGE, iguard=1e-15, isink=1e-14)
    study = Curves(tmp_path, guard_leakage_curves(quiet))
    with pytest.raises(fit.FitError, match="fewer than three supplies"):
        study.guard_leakage()


# The compiled model's guard
def osdi_path():
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "model", "arlclamp.osdi")
    if not os.path.isfile(path):
        pytest.skip("no compiled model (make osdi)")
    return path


def model_sweep(tmp_path, card, saves):
    from simulation.ngspice import run
    text = (f"model guard\n{card}\nVdd vdd 0 0\nNclamp vdd 0 quiet\n.control\npre_osdi {osdi_path()}\n"
            f"set wr_singlescale\nset wr_vecnames\ndc Vdd 0 5 0.01\nwrdata sweep.dat {saves}\n.endc\n.end\n")
    run(str(tmp_path), "sweep", text)
    return read_table(str(tmp_path / "sweep.dat"), saves.split())


# A card with the BigFET, body current and the other leakage switched off
QUIET = ".model quiet arlclamp_model kfet=1e-12 aimp=0 gleak=0 ileak=0 isr=1e-30 ghigh=0.9 vth=5"


def test_model_guard_lifts_the_gate_to_half_at_its_level(tmp_path):
    vdd, gate = model_sweep(tmp_path, f"{QUIET} vguard=3.1 vguardslope=0.05", "v(vdd) v(nclamp#gate)")
    assert np.interp(3.1, vdd, gate) == pytest.approx(0.5 * 0.9 * 3.1, rel=1e-3)
    assert np.interp(2.6, vdd, gate) < 1e-3
    assert np.interp(3.6, vdd, gate) == pytest.approx(0.9 * 3.6, rel=1e-3)


def test_model_guard_leakage_is_its_stack_limited_by_its_sink(tmp_path):
    card = f"{QUIET} vguard=10 iguard=1e-9 nguard=4 isink=1e-8"
    vdd, current = model_sweep(tmp_path, card, "v(vdd) i(vdd)")
    stack = 1e-9 * np.exp((vdd - 1.8) / (4 * 0.025865))
    expected = stack * 1e-8 / (stack + 1e-8)
    window = (vdd >= 1.0) & (vdd <= 5.0)
    assert -current[window] == pytest.approx(expected[window], rel=2e-3)


def test_guard_leakage_deck_takes_its_temperature_and_sweep():
    from model.characterise import deck
    text = deck("guard_leakage", {"HEADER": "header.spice", "ROOT": "/root", "TEMP": -40.0, "LOW": 1.5, "HIGH": 2.6,
                                  "TABLE": "guard_leakage_60.dat"})
    assert ".temp -40.0" in text and "dc Vdd 1.5 2.6 0.01" in text and "wrdata guard_leakage_60.dat" in text
    assert "xguard vdd pgate 0 guard" in text and "Epgate pgate 0 vdd 0 1" in text


def test_body_deck_moves_vdd_with_the_body_in_signal():
    from model.characterise import deck
    text = deck("body", {"HEADER": "header.spice", "ROOT": "/root", "TOP": 0.5, "STEP": 0.05,
                         **ARLCLAMP.tokens("/root")})
    assert "Vdd vdd 0 dc 0 ac 1" in text and "Vbody body 0 dc 0 ac 1" in text
    assert "while level < 0.5 + 1e-6" in text and "let level = level + 0.05" in text


# The 5 V clamp
def test_arlclamp_leaves_keep_their_nets():
    from model.characterise import deck
    tokens = {"HEADER": "header.spice", "ROOT": "/root", "TOP": 2.0, **ARLCLAMP.tokens("/root")}
    text = deck("supply", tokens)
    assert "xcontrol vdd body gate 0 pgate control\n" in text and "xdischarge body 0 discharge\n" in text
    assert ".include /root/build/guard.spice\nxguard vdd pgate 0 guard" in text
    assert ".include /root/build/bigfet.spice" in text and "5v" not in text


@pytest.mark.parametrize("name", ["bigfet", "body", "coupling", "discharge", "gate_ramp", "hold", "junction",
                                  "leakage", "reverse", "stage", "stage_step", "supply"])
def test_5v_decks_take_the_5v_leaves(name):
    from model.characterise import ARLCLAMP5V, deck
    tokens = {"HEADER": "header.spice", "ROOT": "/root", "TOP": 9, "STEP": 0.25, "GATESTEP": 0.75, "BODY": 0.5,
              "INDEX": 0, "VDD": 6, "TABLE": "t.dat", "END": 7e-9, "TEMP": 27, "CLAMPS": "", "MEASURES": "",
              **ARLCLAMP5V.tokens("/root")}
    text = deck(name, tokens)
    leaves = [line for line in text.splitlines() if re.match(r"\.include /root/build/\w+\.spice$", line)]
    assert leaves and all(line.endswith("5v.spice") for line in leaves)
    assert "layout/tub.spice" not in text
    assert "guard" not in text and "pgate" not in text.replace("xcontrol.pgate", "")


def test_5v_hold_shunt_sits_on_the_body_in_the_body_deck():
    from model.characterise import ARLCLAMP5V, deck
    text = deck("body", {"HEADER": "header.spice", "ROOT": "/root", "TOP": 0.5, "STEP": 0.05,
                         **ARLCLAMP5V.tokens("/root")})
    assert "xdischarge body 0 held discharge5v" in text and "Vgate held 0 0" in text


def hold_sweep(khold=4.9e-3, vthold=0.9, vholdslope=0.08, start=0.0):
    from model.characterise import hold_conductance
    gate = np.tile(np.arange(start, 9.001, 0.05), 4)
    body = np.repeat([0.5, 0.6, 0.7, 0.8], gate.size // 4)
    current = body / 940.0 + body * hold_conductance(gate, khold, vthold, vholdslope)
    return gate, body, current


def test_hold_fit_recovers_slope_threshold_and_smoothing():
    from model.characterise import hold_fit
    khold, vthold, vholdslope, worst = hold_fit(*hold_sweep())
    assert khold == pytest.approx(4.9e-3, rel=1e-4)
    assert vthold == pytest.approx(0.9, abs=1e-4)
    assert vholdslope == pytest.approx(0.08, rel=1e-3)
    assert worst < 1e-4


@pytest.mark.parametrize("sweep, message", [
    (hold_sweep(start=0.5), "does not start from the gate at VSS"),
    (hold_sweep(khold=0.0), "does not conduct"),
    ((np.array([0.0, 1.0, np.nan]), np.array([0.5, 0.5, 0.5]), np.array([0.0, 1e-3, 2e-3])), "not finite"),
])
def test_garbled_hold_sweep_fails(sweep, message):
    from model.characterise import hold_fit
    with pytest.raises(fit.FitError, match=message):
        hold_fit(*sweep)


def gate_ramp_curves(tgate):
    curves = {}
    for rise in (6e-9, 12e-9, 24e-9):
        time = np.linspace(0, 1e-9 + rise, 400)
        vdd = np.clip((time - 1e-9) / rise, 0, 1) * 9.0
        curves[f"gate_ramp_{rise * 1e9:g}"] = (time, vdd, np.where(time > 1e-9, tgate * 9.0 / rise, 0.0))
    return curves


def test_gate_ramp_gives_the_lift_per_slope(tmp_path):
    from model.characterise import ARLCLAMP5V
    study = Curves(tmp_path, gate_ramp_curves(0.57e-9))
    study.clamp = ARLCLAMP5V
    study.gate_ramp()
    assert study.parameters["tgate"] == pytest.approx(0.57e-9, rel=1e-9)
    assert study.figures["gate_ramp_fit_max_pct"] < 1e-6


def test_gate_ramp_that_lowers_the_gate_fails(tmp_path):
    from model.characterise import ARLCLAMP5V
    study = Curves(tmp_path, gate_ramp_curves(-0.2e-9))
    study.clamp = ARLCLAMP5V
    with pytest.raises(fit.FitError, match="lowers the gate"):
        study.gate_ramp()


def test_model_card_writes_a_switch_as_an_integer():
    card = model_card({"guard": 0, "khold": 4.9e-3}, "arlclamp5v_fit")
    assert card == ".model arlclamp5v_fit arlclamp_model guard=0 khold=4.900000e-03\n"


def test_the_bench_refuses_an_unknown_clamp(capsys):
    from model import bench
    with pytest.raises(SystemExit):
        bench.main(["--clamp", "arlclamp3v"])
    assert "invalid choice" in capsys.readouterr().err
