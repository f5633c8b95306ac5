"""Block characterisation and the model's parameters."""

import math
import os
import re
from dataclasses import dataclass

import numpy as np
from scipy.special import expit

from model import fit
from simulation.ngspice import SimulationError, read_table, run
from simulation.ngspice import measures as measures_of
from strap.split import SplitError, read_parameters

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
BOLTZMANN_OVER_Q = 8.617333262e-5
BODY_LEVELS = [0.0, 0.3, 0.5, 0.6, 0.7, 0.8]
LEAKAGE_TEMPERATURES = [-40.0, 27.0, 85.0]
GUARD_LEAKAGE_SUPPLIES = (1.5, 2.6)
GUARD_LEAKAGE_FLOOR = 50e-12
BODY_TOP = 0.5
BODY_STEP = 0.05
VSMOOTH = 0.02
IMPACT_SMOOTH = 0.05
HOLD_FLOOR = 0.02
HOLD_GATE = 5.0

# Magic's plain capacitance for the tub, as spice/arlclamp.spice takes it back out
MAGIC_TUB_FARAD_PER_UM2 = 0.12e-15


@dataclass(frozen=True)
class Clamp:
    """A clamp that the model serves: its leaves, its drawing and the voltages of its decks."""
    name: str
    suffix: str
    guard: bool
    hold: bool
    gate_ramps: tuple
    pulse_level: float
    nominal: float
    leakage_supplies: tuple
    stage_supply: float
    stage_supplies: tuple
    sweep_top: float
    channel_top: float
    impact_floor: float
    drain_step: float
    gate_step: float
    coupling_top: float
    supply_top: float

    @property
    def cell(self):
        return f"{self.name}_core"

    @property
    def straps(self):
        return os.path.join("build", "layout", f"straps{self.suffix}.spice")

    @property
    def tub(self):
        return os.path.join("build", "layout", f"tub{self.suffix}.spice")

    @property
    def tub_name(self):
        """Prefix of the parameters in the tub file, as layout/tub.py --name writes them."""
        return f"tub{self.suffix}"

    def control(self, vdd="vdd", body="body", gate="gate", vss="0", pgate="pgate"):
        """Nets and subcircuit of a control instance; only a guarded clamp brings pgate out."""
        if self.guard:
            return f"{vdd} {body} {gate} {vss} {pgate} control{self.suffix}"
        return f"{vdd} {body} {gate} {vss} control{self.suffix}"

    def discharge(self, body="body", vss="0", gate="gate"):
        """Nets and subcircuit of a discharge instance; the hold shunt's gate is a pin of it."""
        if self.hold:
            return f"{body} {vss} {gate} discharge{self.suffix}"
        return f"{body} {vss} discharge{self.suffix}"

    def tokens(self, root):
        """Deck tokens of the leaves at their usual nets."""
        guard = (f".include {root}/build/guard.spice\nxguard vdd pgate 0 guard" if self.guard else "")
        return {"SUFFIX": self.suffix, "CONTROL": self.control(), "DISCHARGE": self.discharge(), "GUARD": guard,
                "HOLD": (f".include {root}/build/discharge{self.suffix}.spice\n"
                         f"xdischarge {self.discharge(gate='held')}" if self.hold else "")}


ARLCLAMP = Clamp(name="arlclamp", suffix="", guard=True, hold=False, gate_ramps=(), pulse_level=13.0, nominal=1.8,
                 leakage_supplies=(1.62, 1.8, 1.98), stage_supply=2.5, stage_supplies=(1.5, 2.0, 2.5, 3.0),
                 sweep_top=3.6, channel_top=3.6, impact_floor=0.0, drain_step=0.1, gate_step=0.3,
                 coupling_top=3.0, supply_top=2.0)

# The 5 V BigFET's body current reaches a tenth of its drain current by 5 V, so its channel
# is fitted below that and its body current only where it stands clear of the junction's noise
ARLCLAMP5V = Clamp(name="arlclamp5v", suffix="5v", guard=False, hold=True, gate_ramps=(6e-9, 12e-9, 24e-9),
                   pulse_level=18.0, nominal=5.0, leakage_supplies=(4.5, 5.0, 5.5), stage_supply=6.0,
                   stage_supplies=(4.0, 5.0, 6.0, 7.0), sweep_top=9.0, channel_top=5.0, impact_floor=1e-4,
                   drain_step=0.25, gate_step=0.75, coupling_top=8.0, supply_top=6.0)
CLAMPS = {clamp.name: clamp for clamp in (ARLCLAMP, ARLCLAMP5V)}


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def deck(name, tokens):
    with open(os.path.join(DECKS, f"{name}.sp"), encoding="utf-8") as stream:
        text = stream.read()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise SimulationError(f"deck {name}: no value for {' '.join(sorted(set(left)))}")
    return text


def wire_capacitance(netlist, cell="arlclamp_core"):
    """Extracted capacitors of a cell, summed by the pair of nets they join."""
    try:
        with open(netlist, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise SimulationError(f"{netlist}: cannot read ({error})") from None
    inside = False
    found = False
    pairs = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "cC" and len(fields) >= 4:
            try:
                value = float(fields[3])
            except ValueError:
                raise SimulationError(f"{netlist}: capacitor value not a number: {line}") from None
            key = frozenset(name.lower() for name in fields[1:3])
            pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise SimulationError(f"{netlist}: no .subckt {cell}")
    return pairs


def read_tub(path, name="tub"):
    """Area in um2 and edge in um of the drawn tub, from the parameter file that layout/tub.py writes
    (parameters name_area and name_perim)."""
    try:
        values = read_parameters(path, (f"{name}_area", f"{name}_perim"))
    except SplitError as error:
        raise SimulationError(str(error)) from None
    return values[f"{name}_area"], values[f"{name}_perim"]


def wire_coupling(wires, tub_area):
    """Extracted VDD to body capacitance less Magic's share of the tub, which the kit's junction replaces."""
    coupling = wires.get(frozenset({"vdd", "body"}), 0.0) - MAGIC_TUB_FARAD_PER_UM2 * tub_area
    if coupling < 0:
        raise fit.FitError(f"the extracted VDD to body capacitance is below Magic's tub share by {-coupling:g} F")
    return coupling


def accumulate(time, current):
    """Charge delivered by a current from the start of a record."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])


def junction_charge(voltage, c0, vj, m):
    return c0 * vj / (1 - m) * ((1 + voltage / vj) ** (1 - m) - 1)


def junction_fit(voltage, charge_curve):
    """Zero-bias capacitance, built-in voltage and grading of a charge curve."""
    voltage, charge_curve = np.asarray(voltage, dtype=float), np.asarray(charge_curve, dtype=float)
    if voltage.max() <= 0.5 or charge_curve[-1] <= 0:
        raise fit.FitError("the charge curve does not rise over half a volt")
    scale = float(np.max(np.abs(charge_curve)))

    def residual(p):
        return (junction_charge(voltage, math.exp(p[0]), math.exp(p[1]), p[2]) - charge_curve) / scale

    start = [math.log(charge_curve[-1] / voltage.max()), math.log(0.7), 0.4]
    p, _ = fit.least_squares(residual, start, lower=[-np.inf, -np.inf, 0.0], upper=[np.inf, np.inf, 0.95])
    worst = float(np.max(np.abs(residual(p))))
    if worst > 0.05:
        raise fit.FitError(f"the junction charge fits only within {100 * worst:.1f} %")
    return math.exp(p[0]), math.exp(p[1]), p[2]


def body_loads(log):
    """Body voltages and the capacitance from the body to VSS at each, as the body deck echoes them."""
    try:
        with open(log, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise SimulationError(f"{log}: cannot read ({error})") from None
    rows = re.findall(r"^body_load\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    try:
        levels, loads = np.array(rows, dtype=float).reshape(-1, 2).T
    except ValueError:
        raise SimulationError(f"{log}: a body load is not a number") from None
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise SimulationError(f"{log}: fewer than two body loads at rising voltages")
    return levels, loads


def mean_load(levels, loads):
    """Charge that the loads take from the first level to the last, over that span: the mean capacitance."""
    levels, loads = np.asarray(levels, dtype=float), np.asarray(loads, dtype=float)
    return float(np.sum(0.5 * (loads[1:] + loads[:-1]) * np.diff(levels)) / (levels[-1] - levels[0]))


def hold_conductance(gate, khold, vthold, vholdslope):
    """Hold shunt's conductance, rising with the gate's smoothed overdrive."""
    return khold * vholdslope * softplus((np.asarray(gate, dtype=float) - vthold) / vholdslope)


def hold_fit(gate, body, current):
    """Slope, threshold and smoothing of the hold shunt's conductance from its body current.

    The current at each body level less that with the gate at VSS is the shunt's alone."""
    gate, body, current = fit._checked(gate, body, current)
    levels = np.unique(body)
    if levels.size == 0 or np.any(levels <= 0):
        raise fit.FitError("the hold shunt needs body levels above zero")
    conductance = np.empty_like(current)
    for level in levels:
        rows = body == level
        if gate[rows].min() > 0 or np.count_nonzero(rows) < 4:
            raise fit.FitError(f"the hold sweep at {level:g} V does not start from the gate at VSS")
        off = current[rows & (gate == gate[rows].min())][0]
        conductance[rows] = (current[rows] - off) / level
    top = float(conductance.max())
    strong = conductance > 0.3 * top
    if top <= 0 or np.count_nonzero(strong) < 3:
        raise fit.FitError("the hold shunt does not conduct")
    slope, intercept = fit.line(gate[strong], conductance[strong])
    if slope <= 0:
        raise fit.FitError("the hold shunt's conductance does not rise with the gate")

    def residual(p):
        return (hold_conductance(gate, *p) - conductance) / (np.abs(conductance) + HOLD_FLOOR * top)

    p, _ = fit.least_squares(residual, [slope, -intercept / slope, 0.1], lower=[0.0, -np.inf, 1e-3])
    worst = float(np.max(np.abs(residual(p))))
    return float(p[0]), float(p[1]), float(p[2]), worst


class Characterisation:
    def __init__(self, directory, header, root, temperature, clamp=ARLCLAMP):
        self.directory = directory
        self.clamp = clamp
        self.tokens = {"HEADER": header, "ROOT": root, **clamp.tokens(root)}
        self.temperature = temperature
        self.thermal = thermal_voltage(temperature)
        self.parameters = {}

    def simulate(self, name, output_columns, tokens=None, deck_name=None, output=None):
        run(self.directory, name, deck(deck_name or name, {**self.tokens, **(tokens or {})}))
        return read_table(os.path.join(self.directory, output or f"{name}.dat"), output_columns)

    # Coupling from VDD into the body with the tub junction, and the body's load to VSS
    def coupling(self, wires):
        area, perimeter = read_tub(os.path.join(self.tokens["ROOT"], self.clamp.tub), self.clamp.tub_name)
        print(f"model: tub junction of {area:.1f} um2 and {perimeter:.1f} um in the coupling", flush=True)
        time, vdd, current = self.simulate("coupling", ["time", "v(vdd)", "i(vbody)"], {"TOP": self.clamp.coupling_top})
        coupling = accumulate(time, current)
        cc, vjc, mjc = junction_fit(vdd, coupling)
        log = run(self.directory, "body", deck("body", {**self.tokens, "TOP": BODY_TOP, "STEP": BODY_STEP}))
        cb = mean_load(*body_loads(log))
        if cb <= 0:
            raise fit.FitError(f"the body's load to VSS is not positive: {cb:g} F")
        self.parameters.update(cc=cc, vjc=vjc, mjc=mjc, ccw=wire_coupling(wires, area))
        self.parameters["cb"] = cb + wires.get(frozenset({"vss", "body"}), 0.0) + wires.get(frozenset({"gate", "body"}), 0.0)
        self.figures["coupling_junctions_ff"] = cc * 1e15

        # Take the rest of the rail's load, beyond the coupling, with the body held
        time, vdd, current, body_current = self.simulate("supply", ["time", "v(vdd)", "i(vdd)", "i(vbody)"],
                                                         {"TOP": self.clamp.supply_top})
        rest = -accumulate(time, current) - accumulate(time, body_current)
        cd, vjd, mjd = junction_fit(vdd, rest)
        self.parameters.update(cd=cd, vjd=vjd, mjd=mjd, cdw=wires.get(frozenset({"vdd", "vss"}), 0.0)
                               + wires.get(frozenset({"vdd", "gate"}), 0.0))
        self.figures["rail_rest_ff"] = cd * 1e15

    # Rbody and Mnd
    def discharge(self):
        body, current = self.simulate("discharge", ["v(body)", "i(vbody)"],
                                      {"DISCHARGE": self.clamp.discharge(gate="0")})
        current = -current
        low = body <= 0.25
        conductance = float(np.sum(body[low] * current[low]) / np.sum(body[low] ** 2))
        rbody = 1 / conductance
        rest = current - body / rbody
        width = 2 * self.thermal

        def residual(p):
            vov = width * np.log1p(np.exp((body - p[1]) / width))
            model = math.exp(p[0]) * vov ** 2
            return (model - rest) / (np.abs(rest) + 1e-6)

        strong = rest > 0.1 * rest.max()
        slope, intercept = fit.line(body[strong], np.sqrt(np.maximum(rest[strong], 0)))
        start = [math.log(max(slope, 1e-6) ** 2), -intercept / slope if slope else 0.6]
        (log_k, threshold), _ = fit.least_squares(residual, start)
        self.parameters.update(rbody=rbody, knd=math.exp(log_k), vtnd=threshold)

    # BigFET body to source junction
    def junction(self):
        body, current = self.simulate("junction", ["v(body)", "i(vbody)"])
        current = -current
        window = current > 1e-9
        if np.count_nonzero(window) < 3:
            raise fit.FitError("the junction sweep has fewer than three points above 1 nA")
        saturation, ideality, resistance = fit.diode(current[window], body[window], self.thermal)
        self.parameters.update(isj=saturation, nj=ideality, rsj=max(resistance, 1e-3))

    # Controlling stage, threshold against supply and delay
    def stage(self):
        curves = {}
        for supply in self.clamp.stage_supplies:
            name = f"stage_{supply:g}"
            curves[supply] = self.simulate(name, ["v(body)", "v(gate)"], {"VDD": supply, "TABLE": f"{name}.dat"},
                                           deck_name="stage")
        thresholds = [fit.logistic(body, gate, float(gate[-1]))[0] for body, gate in curves.values()]
        change, _ = fit.line(self.clamp.stage_supplies, thresholds)
        self.figures["stage_threshold_change_mv_per_v"] = 1e3 * change

        # Take the slope, high level and delay at the stage's own supply
        supply = self.clamp.stage_supply
        tokens = {"VDD": supply}
        body, gate = curves[supply]
        high = float(gate[-1])
        threshold, slope = fit.logistic(body, gate, high)
        time, body, gate = self.simulate("stage_step", ["time", "v(body)", "v(gate)"],
                                         {**tokens, "STEP": round(threshold + 0.4, 3)})
        start = fit.crossing(time, body, threshold)
        middle = fit.crossing(time, gate, 0.5 * high)
        delay = middle - start
        if delay <= 0:
            raise fit.FitError(f"stage delay not positive: {delay:g} s")
        self.parameters.update(vth=threshold, kvth=change, vthsupply=supply, vslope=slope,
                               ghigh=min(high / supply, 1.0), tau=delay / math.log(2))

    # Guard's level, from the gate against VDD with the body held
    def guard(self):
        vdd, gate = self.simulate("guard", ["v(vdd)", "v(gate)"])
        high = self.parameters["ghigh"]
        share = gate / np.maximum(vdd, 1e-3)
        start = fit.logistic(vdd, share, high)
        window = vdd >= 1.0

        def residual(p):
            return high * expit((vdd[window] - p[0]) / p[1]) - share[window]

        (level, slope), _ = fit.least_squares(residual, start, lower=[0.0, 1e-4])
        self.parameters.update(vguard=level, vguardslope=slope)
        self.figures["guard_level_v"] = level
        self.figures["guard_fit_max_pct"] = 100 * float(np.max(np.abs(residual([level, slope]))))

    # Guard's standby current, its stack of pfets limited by its native sink
    def guard_leakage(self):
        rows = []
        low, high = GUARD_LEAKAGE_SUPPLIES
        for temperature in LEAKAGE_TEMPERATURES:
            name = f"guard_leakage_{int(temperature + 100)}"
            vdd, current = self.simulate(name, ["v(vdd)", "i(vdd)"],
                                         {"TEMP": temperature, "LOW": low, "HIGH": high, "TABLE": f"{name}.dat"},
                                         deck_name="guard_leakage")
            current = -current

            # Keep the points well above the simulator's gmin across the guard's junctions
            kept = current >= GUARD_LEAKAGE_FLOOR
            if np.count_nonzero(kept) < 3:
                raise fit.FitError(f"the guard draws {GUARD_LEAKAGE_FLOOR:g} A at fewer than three supplies "
                                   f"at {temperature:g} C")
            rows.append(np.column_stack([vdd[kept], np.full(np.count_nonzero(kept), temperature), current[kept]]))
        supply, temperature, current = np.vstack(rows).T

        def model(p, v, t):
            dt = t - 27.0
            stack = np.exp(p[0] + (v - 1.8) / (p[1] * thermal_voltage(t)) + p[2] * dt + p[3] * dt * dt)
            sink = np.exp(p[4] + p[5] * dt + p[6] * dt * dt)
            return stack * sink / (stack + sink)

        def residual(p):
            return np.log(model(p, supply, temperature) / current)

        start = [math.log(float(np.median(current))), 4.0, 0.03, 0.0, math.log(float(current.max())), 0.03, 0.0]
        p, _ = fit.least_squares(residual, start, lower=[-np.inf, 0.5, -np.inf, -np.inf, -np.inf, -np.inf, -np.inf])
        self.parameters.update(iguard=math.exp(p[0]), nguard=p[1], kguard1=p[2], kguard2=p[3], isink=math.exp(p[4]),
                               ksink1=p[5], ksink2=p[6])
        self.figures["guard_leakage_fit_max_pct"] = 100 * float(np.max(np.abs(np.expm1(residual(p)))))

    # BigFET channel current and body current
    def bigfet(self):
        rows = []
        for index, level in enumerate(BODY_LEVELS):
            drain, gate, drain_current, body_current = self.simulate(
                f"bigfet_{index}", ["v(drain)", "v(gate)", "i(vdrain)", "i(vbody)"],
                {"BODY": level, "INDEX": index, "TOP": self.clamp.sweep_top, "STEP": self.clamp.drain_step,
                 "GATESTEP": self.clamp.gate_step}, deck_name="bigfet")
            rows.append(np.column_stack([drain, gate, np.full_like(drain, level), -drain_current, body_current]))
        data = np.vstack(rows)
        drain, gate, body, current, body_current = data.T

        # Fit the channel where it conducts with the drain and gate well up
        strong = (current > 1e-3) & (drain >= 1.0) & (drain <= self.clamp.channel_top + 1e-9) & (gate >= 0.9)

        def channel(p, vg, vd, vb):
            vov = VSMOOTH * softplus((vg - (p[2] - p[3] * vb)) / VSMOOTH)
            vsat = abs(p[5]) + abs(p[6]) * vov
            return math.exp(p[0]) * vov ** 2 / (vov + math.exp(p[1])) * np.tanh(vd / vsat) * (1 + p[4] * vd)

        def residual(p):
            return channel(p, gate[strong], drain[strong], body[strong]) / current[strong] - 1

        start = [math.log(0.1), math.log(0.3), 0.5, 0.2, 0.05, 0.1, 0.3]
        p, _ = fit.least_squares(residual, start)
        error = residual(p)
        self.parameters.update(kfet=math.exp(p[0]), vcrit=math.exp(p[1]), vt0=p[2], gbody=p[3], vsat0=abs(p[5]),
                               ksat=abs(p[6]), **{"lambda": p[4]}, vsmooth=VSMOOTH)
        self.figures["bigfet_fit_rms_pct"] = 100 * float(np.sqrt(np.mean(error ** 2)))

        # Take the body current on the diagonal, less the junction at the same bias
        key = np.round(drain, 6), np.round(body, 6)
        junction = {}
        for d, b, g, ib in zip(key[0], key[1], gate, body_current):
            if abs(g) < 1e-9:
                junction[(d, b)] = ib
        diagonal = (np.abs(gate - drain) < 1e-6) & (current > 1e-3)
        isub = np.array([ib - junction[(d, b)] for d, b, ib in zip(key[0], key[1], body_current)])

        # Fit M - 1 against the drain's excess over saturation, where the junction carries next to nothing
        overdrive = VSMOOTH * softplus((gate - (p[2] - p[3] * body)) / VSMOOTH)
        clean = ((body <= 0.5) & (drain >= 2.0) & (current > 1e-3) & (isub > 1e-8)
                 & (isub > self.clamp.impact_floor * current))
        if np.count_nonzero(clean) < 3:
            raise fit.FitError("fewer than three points with a body current")

        # Take the law's logarithm directly, because far below the excess its exponential underflows
        def log_ionisation(q, vd, vov):
            excess = IMPACT_SMOOTH * softplus((vd - q[2] * vov) / IMPACT_SMOOTH) + 1e-3
            return q[0] + np.log(excess) - q[1] / excess

        def ionisation(q, vd, vov):
            return np.exp(log_ionisation(q, vd, vov))

        def residual(q):
            return log_ionisation(q, drain[clean], overdrive[clean]) - np.log(isub[clean] / current[clean])

        # Refit with the exponent's scale held at zero or above where the free fit goes below,
        # since the model card refuses a negative bimp
        q, _ = fit.least_squares(residual, [math.log(20.0), 20.0, 0.3])
        if q[1] < 0:
            q, _ = fit.least_squares(residual, [math.log(20.0), 20.0, 0.3], lower=[-np.inf, 0.0, -np.inf])
        self.parameters.update(aimp=math.exp(q[0]), bimp=q[1], kimp=q[2])

        # Fit how far the source's drop lowers the junction's forward bias in hold
        forward = diagonal & (body >= 0.7) & (drain >= 1.5)
        if np.count_nonzero(forward) < 3:
            raise fit.FitError("fewer than three diagonal points with the body forward biased")
        vd, vb, id_, net = drain[forward], body[forward], current[forward], body_current[forward]
        generated = ionisation(q, vd, overdrive[forward]) * id_

        def residual(r):
            return (generated - self.junction_current(vb - r[0] * id_) - net) / (np.abs(net) + 1e-4)

        (rsrc,), _ = fit.least_squares(residual, [0.5])
        self.parameters["rsrc"] = rsrc
        error = generated - self.junction_current(vb - rsrc * id_) - net
        self.figures["body_current_fit_max_pct"] = 100 * float(np.max(np.abs(error) / np.maximum(np.abs(net), 1e-4)))

    def junction_current(self, bias):
        """Junction current at a bias, solved through its series resistance by bisection."""
        isj, nj, rsj = self.parameters["isj"], self.parameters["nj"], self.parameters["rsj"]
        bias = np.asarray(bias, dtype=float)
        low = np.zeros_like(bias)
        high = np.maximum(bias, 0) / rsj + isj
        for _ in range(80):
            middle = 0.5 * (low + high)
            drop = nj * self.thermal * np.log1p(middle / isj) + middle * rsj
            above = drop > bias
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return 0.5 * (low + high)

    # Every path that conducts with VDD below VSS
    def reverse(self):
        run(self.directory, "reverse", deck("reverse", self.tokens))
        low_sweep, low_vdd = read_table(os.path.join(self.directory, "reverse_low.dat"), ["i-sweep", "v(vdd)"])
        high_sweep, high_vdd = read_table(os.path.join(self.directory, "reverse_high.dat"), ["i-sweep", "v(vdd)"])
        current = np.concatenate([low_sweep, high_sweep])
        voltage = -np.concatenate([low_vdd, high_vdd])
        window = current >= 1e-3
        saturation, ideality, resistance = fit.diode(current[window], voltage[window], self.thermal)
        self.parameters.update(isr=saturation, nr=ideality, rrev=max(resistance, 1e-3))

    # Standby leakage against supply and temperature
    def leakage(self):
        clamps, measures = [], []
        supplies = self.clamp.leakage_supplies
        suffix = self.clamp.suffix
        for index, supply in enumerate(supplies):
            rail = f"vdd{index}"
            clamps += [f"V{rail} {rail} 0 PWL(0 0 2u {supply} 6u {supply})",
                       f"xbigfet{index} {rail} gate{index} 0 body{index} bigfet{suffix}",
                       f"xcoupling{index} {rail} body{index} coupling{suffix}",
                       f"xcontrol{index} {self.clamp.control(rail, f'body{index}', f'gate{index}', pgate=f'pgate{index}')}",
                       f"xdischarge{index} {self.clamp.discharge(f'body{index}', '0', f'gate{index}')}",
                       f"xreverse{index} {rail} 0 reverse{suffix}"]
            measures.append(f".meas tran leak{index} avg i(V{rail}) from=5u to=6u")
        points = []
        for temperature in LEAKAGE_TEMPERATURES:
            name = f"leakage_{int(temperature + 100)}"
            log = run(self.directory, name, deck("leakage", {**self.tokens, "TEMP": temperature,
                                                             "CLAMPS": "\n".join(clamps),
                                                             "MEASURES": "\n".join(measures)}))
            values = measures_of(log, [f"leak{index}" for index in range(len(supplies))])
            for index, supply in enumerate(supplies):
                points.append((supply, temperature, -values[f"leak{index}"]))
        supply, temperature, current = np.array(points).T
        if np.any(current <= 0):
            raise fit.FitError("a standby current is not positive")

        nominal = self.clamp.nominal

        def model(p, v, t):
            dt = t - 27.0
            return (math.exp(p[0]) * v
                    + math.exp(p[1]) * np.exp((v - nominal) / p[2]) * np.exp(p[3] * dt + p[4] * dt * dt))

        def residual(p):
            return np.log(model(p, supply, temperature) / current)

        lowest = current.min()
        start = [math.log(0.1 * lowest / nominal), math.log(float(np.median(current))), 0.5, 0.06, 0.0]
        p, _ = fit.least_squares(residual, start, lower=[-np.inf, -np.inf, 1e-3, -np.inf, -np.inf])
        self.parameters.update(gleak=math.exp(p[0]), ileak=math.exp(p[1]), vleak=p[2], kleak1=p[3], kleak2=p[4])
        if nominal != ARLCLAMP.nominal:
            self.parameters["vnomleak"] = nominal
        self.figures["leakage_fit_max_pct"] = 100 * float(np.max(np.abs(np.expm1(residual(p)))))
        self.leakage_points = points

    # Hold shunt from the body to VSS, against its gate
    def hold(self):
        gate, body, current = self.simulate("hold", ["v(gate)", "v(body)", "i(vbody)"], {"TOP": self.clamp.sweep_top})
        khold, vthold, vholdslope, worst = hold_fit(np.round(gate, 6), np.round(body, 6), -current)
        self.parameters.update(khold=khold, vthold=vthold, vholdslope=vholdslope)
        self.figures["hold_shunt_ohm"] = 1 / float(hold_conductance(HOLD_GATE, khold, vthold, vholdslope))
        self.figures["hold_fit_max_pct"] = 100 * worst

    # Gate that a VDD ramp lifts through the stage's own coupling, with the body held
    def gate_ramp(self):
        top = self.clamp.sweep_top
        slopes, lifts = [], []
        for rise in self.clamp.gate_ramps:
            name = f"gate_ramp_{rise * 1e9:g}"
            end = 1e-9 + rise
            time, vdd, gate = self.simulate(name, ["time", "v(vdd)", "v(gate)"],
                                            {"END": f"{end:.6g}", "TOP": top, "TABLE": f"{name}.dat"},
                                            deck_name="gate_ramp")
            steady = time >= end - 0.4 * rise
            if np.count_nonzero(steady) < 3:
                raise fit.FitError(f"the {rise * 1e9:g} ns ramp has fewer than three steady points")
            slopes.append(top / rise)
            lifts.append(float(np.mean(gate[steady])))
        slopes, lifts = np.array(slopes), np.array(lifts)
        tgate = float(slopes @ lifts / (slopes @ slopes))
        if tgate <= 0:
            raise fit.FitError(f"the ramp lowers the gate: {tgate:g} s")
        self.parameters["tgate"] = tgate
        self.figures["gate_ramp_ps"] = 1e12 * tgate
        self.figures["gate_ramp_fit_max_pct"] = 100 * float(np.max(np.abs(tgate * slopes / lifts - 1)))

    def all(self, wires):
        self.figures = {}
        self.coupling(wires)
        self.discharge()
        self.junction()
        self.stage()
        if self.clamp.guard:
            self.guard()
        else:
            self.parameters["guard"] = 0
        if self.clamp.hold:
            self.hold()
        if self.clamp.gate_ramps:
            self.gate_ramp()
        self.bigfet()
        self.reverse()
        self.leakage()
        if self.clamp.guard:
            self.guard_leakage()
        return self.parameters


def strapped(parameters, straps):
    """The parameters with the drawn straps: the BigFET's in rdrain and rsource, the reverse diode's in rrev."""
    out = dict(parameters)
    out.update(rdrain=straps["strap_drain"], rsource=straps["strap_source"])

    # Add the reverse diode's straps to its series resistance, because the model has no node between them
    out["rrev"] = parameters["rrev"] + straps["strap_anode"] + straps["strap_cathode"] + straps["strap_well"]
    return out


def model_card(parameters, name="arlclamp_fit", module="arlclamp_model"):
    """One .model line for the compiled Verilog-A module."""
    values = " ".join(f"{key}={value}" if isinstance(value, int) else f"{key}={value:.6e}"
                      for key, value in sorted(parameters.items()))
    return f".model {name} {module} {values}\n"
