# arlclamp

arlclamp is a 1.8 V power-rail ESD clamp for SKY130. It holds a 200 mA discharge
at or below 3.0 V, leaks a few nanoamperes in standby, and does not trigger on
power-up or power-gate edges, so it suits power-gated core domains with a small
standby budget. It is drawn as one cell of 2982 um2.

The clamp is a BigFET whose body sits in an isolated p-well over deep n-well. A
fast positive edge on VDD couples into that body through the BigFET's drain-body
junction, the tub junction and drawn n+/p-well diodes. The body turns on Mn,
which pulls pgate low, so Mp drives the BigFET gate to VDD. Once the clamp
conducts, the BigFET's impact-ionisation current flows out through Rbody and
keeps the body up, so the stage stays saturated until the stress falls below the
release voltage. A diode-connected nfet (Mnd) and Rbody discharge the body
afterwards. There is no RC timer. Because the isolated p-well leaves the BigFET
no body diode to VSS, a drawn p+/n-well diode from VSS to VDD carries a
reversed pulse. The circuit is carried from a 65 nm, 1.2 V
clamp (A power-rail ESD clamp circuit with an equivalent capacitance-coupling
detection mechanism and high area efficiency, Section II).

```
 VDD ──────┬──────────────┬──────────────┬─────────────────┐
           │          Rn (pull-up)       │ coupling        │ drain
           │              │ pgate        │ diodes          │
           │        Mp ◄──┤              │ (pw2nd)       ┌─┴─┐
           ├── S    G     │              │               │   │ MESD
           │   Mp D ──────┼──── gate ────┼───────────────┤G  │ (bigfet)
           │        │     │              │       body ───┤B  │
           │       Rp    Mn ◄─── body ───┴───────┬───────┤   │
           │        │     │                      │       └─┬─┘
           │        │     │               Mnd ◄──┤  Rbody  │ source
 VSS ──────┴────────┴─────┴───────────────┴──────┴────┴────┘
```

## Views

| View | Source | Made by |
|---|---|---|
| Schematic | `xschem/` leaves (bigfet, coupling, control, discharge, reverse) and the hand-written drawn cell `spice/arlclamp_core.spice` (ports VDD, VSS, BODY) | `make netlists`, into `build/` (`build/arlclamp_core.spice` is the drawn cell for LVS) |
| Top level | the hand-written `spice/arlclamp.spice` (ports VDD, VSS), which every bench instantiates: the drawn cell and the kit's tub junction | `make layout` measures the tub into `build/layout/tub.spice` (`layout/tub.py`), `make netlists` copies the kit's junctions at rs = 0 into `build/models/junctions.spice` (`strap/junctions.py`) |
| Layout | `layout/arlclamp.tcl`, a Magic script that places the kit's devices and wires them | `make layout`, into `build/layout/arlclamp_core.gds`, with the strap resistance in `build/layout/straps.spice` (`layout/straps.py`) |
| Extracted netlist | Magic's capacitance-only extraction of the layout, matched to the schematic by Netgen | `signoff run`, or `signoff extract signoff/arlclamp_layout.toml arlclamp_core` into `build/extracted/` |
| Verilog-A model | `model/arlclamp.va` | `make osdi`, compiled with OpenVAF into `build/` |
| Datasheet | `doc/datasheet.rst`, with `doc/electrical.rst` and the peak current plots written by `doc/tables.py` and `doc/plots.py` from a run's `values.csv` | `make plots` for the table and plots |

## Results

Every row runs on the extracted clamp. The figures below are from the CI run on
a clean clone (`signoff run signoff/arlclamp.toml`, the extracted netlist at tt,
ss_cold and ff_hot, and 20 fixed-seed mismatch samples at tt on the power-gate
row). After a run, `build/signoff/arlclamp/spec/table.md` holds the same table.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Bench |
|---|---|---|---|---|---|---|
| Peak VDD, 13 V through 50 ohm (clamp_typical, clamp) | at most 3.0 V | 2.64 V | 2.59 V | 2.73 V | 2.73 V, ff_hot | tlp |
| Hold ripple, 50 to 100 ns (hold_stability) | at most 20 % | 0.039 % | 0 % | 0 % | 0.039 %, tt | tlp |
| Gate past 0.9 V on the 4 V, 5 ns edge (trigger) | at most 4 ns | 2.31 ns | 2.53 ns | 2.10 ns | 2.53 ns, ss_cold | trigger |
| Peak current, 0 to 1.98 V in 20 ns (ramp) | at most 1 mA | 0.134 mA | 0.139 mA | 0.132 mA | 0.139 mA, ss_cold | ramp |
| Peak current, ten power-gate edges (powergate) | at most 1 mA | 0.115 mA | 0.112 mA | 0.120 mA | 0.120 mA, ff_hot | powergate |
| Same, 20 mismatch samples at tt (powergate_mismatch) | at most 1 mA | 0.114 to 0.120 mA | | | 0.120 mA, sample 17 | powergate |
| Release after 4 V for 10 ns on the rail (latchon) | at most 1 us | 0.018 us | 0.018 us | 0.020 us | 0.020 us, ff_hot | latchon |
| Standby leakage at 1.8 V, 27 C (leakage) | at most 200 nA | 15.8 nA | | | 15.8 nA, tt | leakage |
| Leakage at 1.98 V, 85 C, stretch (leakage_hot) | at most 2 uA | | | 0.98 uA | 0.98 uA, ff_hot | leakage |
| Model against extracted transistors, peak VDD on the 13 V pulse (model_agreement) | at most 10 % | 3.42 % | 1.78 % | 2.85 % | 3.42 %, tt | model |
| Peak VDD, 4, 6 and 9 V through 50 ohm (stress_low) | at most 3.0 V | 6.00 V | 6.00 V | 4.00 V | 6.00 V, ss_cold at 6 V | stress |
| Current 2 us after a slow fall to 1.98 V (release_slow) | at most 10 uA | 0.018 uA | 0.014 uA | 0.98 uA | 0.98 uA, ff_hot | release |
| Lowest VDD, -13 V through 50 ohm (reverse) | at least -1.5 V | -1.01 V | -1.12 V | -0.89 V | -1.12 V, ss_cold | reverse |
| Peak current, 0 to 1.98 V in 10 ns (ramp_fast) | at most 1 mA | 0.253 mA | 0.257 mA | 0.246 mA | 0.257 mA, ss_cold | ramp_fast |
| Mean \|current\| at the end, rail on 0.5 ohm and 50 nH (latchon_inductive) | at most 10 uA | 0.016 uA | 0.012 uA | 0.98 uA | 0.98 uA, ff_hot | inductive |
| Current below 10 uA after a 4 V event ends, 2 and 10 ns flat (ontime) | at most 20 ns | 4.48 ns | 3.39 ns | 6.44 ns | 6.44 ns, ff_hot | ontime |
| VDD 1.5 us into 300 V, 100 pF, 1.5 kohm, stretch (hbm_end) | at most 3.0 V | 7.56 V | 8.34 V | 3.46 V | 8.34 V, ss_cold | hbm |

The model bench (`python3 -m model.bench`) characterises the leaf schematics at
each corner, fits the Verilog-A model's parameters, and runs the model and the
extracted clamp on the 13 V pulse. In the CI run of commit d3cc397 the model
peaks at 2.728, 2.638 and 2.811 V against 2.638, 2.592 and 2.733 V extracted at
tt, ss_cold and ff_hot. `make records` (run on commit d2b8de7) uses the model at tt for the TLP I-V, the supply-ramp threshold and the
leakage against temperature (`doc/records.rst`). Each record is checked against
the extracted clamp at three points. At 13 V and -13 V the TLP voltage and
current agree within 4.3 %, and at 4 V, where the clamp stays off, the model's
416 nA is 26 % above the extracted 330 nA. The 2 ns edge agrees within 8 %, but the model draws
17 % too little on the 10 and 40 ns ramps. The leakage agrees within 10 % at
27 C and 85 C and is 6.5 times lower at -40 C, where the extracted figure is
mostly the simulator's gmin (`doc/failures.rst`). On the hold bench's falling
rail the model releases at 2.31 V against 2.27 V extracted.

One row is not met and stands on the pending list. stress_low is out of reach
by the floor of the hold after three recorded attempts (`doc/failures.rst`). At 9 V the stress bench gives 2.54,
2.67 and 2.39 V. The stretch row hbm_end is unmet at every corner, and the hbm
bench also prints the peak VDD (8.09 V tt, 10.52 V ss_cold, 4.51 V ff_hot) and
the last time the clamp current exceeds 1 mA (0.443, 0.439 and 0.627 us). The
ontime figure is the same for the 2 ns and the 10 ns events at every corner, so
the on-time follows the stress and no RC timer holds the clamp.

The standby leakage carries the configuration's gmin of 1e-10 S across every
junction of the extracted netlist, where each finger is its own device. With the
default gmin (leakage_gmin bench, extracted) it is 2.75 nA at tt, 0.12 nA at
ss_cold and 962 nA at ff_hot.

The characterisation benches (`make char`, extracted clamp unless noted, no
rows) give:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| On-voltage at 200 mA, gate at VDD | 2.58 V | 2.52 V | 2.69 V | hold |
| Release voltage | 2.27 V | 2.32 V | 2.28 V | hold |
| Margin between them | 0.30 V | 0.20 V | 0.41 V | hold |
| Isub/Id of one 4 um finger at L = 0.2 um, Vgs = Vds = 2.5 V (kit device) | 1.26e-3 | 1.75e-3 | 0.96e-3 | isub |
| Hold loop gain at 1 kHz at the 13 V hold point (schematic leaves) | 5.9 dB | 10.1 dB | 3.0 dB | loopgain |
| Clamp current reaches 200 mA in the 13 V pulse | 6.25 ns | 5.95 ns | 7.08 ns | tlp |

## Layout

![arlclamp layout](doc/layout.png)

The clamp is one cell, 66.74 um by 40.20 um in its bounding box, with a drawn
area of 2683 um2 as sign-off measures it. The BigFET's 57 fingers of 4 um at
L = 0.2 um lie in one row, in six groups of 10, 10, 10, 9, 9 and 9 fingers
between p+ tap stripes that tie the isolated p-well. Four coupling diodes of
8 um by 12.5 um share that p-well above the BigFET. The deep n-well under both
is ringed by the VDD n-well, whose top side holds the two reverse diode stripes
(36 um by 3 um each, p+ at VSS). The control stage, Mnd and the three
res_high_po resistors sit to the left. VDD is carried in metal3 over the drains,
the coupling diodes and the reverse diodes, VSS in metal4 over the sources and
the control stage, and the drains and sources reach them through metal2 bars
with stacked vias. VDD and VSS are labelled on metal3 and metal4, and `gate`,
`body` and `pgate` on their wires.

`signoff run signoff/arlclamp_layout.toml` checks the drawn clamp on its own:
zero errors in Magic's full rules and in the kit's KLayout deck, an LVS match
against `build/arlclamp.spice`, and the trigger row on the extraction at the
three corners (2.31, 2.53 and 2.10 ns). Its planted fault
`tests/faults/no_dnwell.patch` stops the deep n-well short of the BigFET, and
LVS catches it.

You can check that the rows simulate the extracted clamp in any run folder,
for example `build/signoff/arlclamp/spec/tlp/tt/`. There `run.sp` includes
`cells.spice` in place of the deck's `.include spice/arlclamp.spice`, and
`cells.spice` begins with `* arlclamp, extracted by Magic`, with one device for
each BigFET finger and the extracted capacitors (`Cw0` to `Cw9`) inside
`.subckt arlclamp`. This was read in the CI run's tlp deck at tt. Removing the
extracted 120 fF from VDD to body in a copy of that netlist moved the trigger
figure at tt from 2.31 ns to 2.52 ns (`signoff sim`), so the tub overlap is in
the simulated netlist.

Capacitance-only extraction leaves out the strap and contact resistance.
`make straps` counts the contacts and vias of every BigFET drain and source in
the GDS and adds the kit's resistance per cut (185 ohm per diffusion contact,
9.3 ohm per mcon, 4.5 ohm per via1, 3.41 ohm per via2 and via3, from the kit's
Magic technology file). It gives 0.66 ohm on the VDD side and 0.62 ohm on the
VSS side, 1.28 ohm in all, or 0.26 V at 200 mA, most of it in the diffusion
contacts. The 13 V pulse through that resistance (tlp_straps bench, extracted)
peaks at 2.86 V at tt, 2.81 V at ss_cold and 2.96 V at ff_hot. At the ss_hot
crossing (ss, 85 C, 1.62 V) it peaks at 3.18 V, over the 3.0 V limit, and that
case is on the pending list. A resistive extraction
(`parasitics = "rc"`) was tried once outside CI and failed: it ties the body to
VSS, so the clamp had no hold (`doc/failures.rst`).

## Crossings

`make crossings` runs every bench once on the extracted clamp at ss 85 C 1.62 V,
ff -40 C 1.98 V, ff 85 C 1.62 V, tt with res and cap low and with res and cap
high, and ff_hot with the tub junction at the kit's diode value. The table is in
`doc/crossings.rst`. Two cases miss and are on the pending list. The 10 ns ramp
fires the clamp (72.1 mA) at ff_hot with the kit's tub value, and the reverse
bench stops in ngspice at tt with res and cap low. The tightest met figures are
the 13 V peak (2.99 V) and the trigger (3.96 ns) at ss 85 C 1.62 V.

## Quick start

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic,
Netgen, KLayout and the project's sign-off command `signoff`, which judges every
row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

Set up, build and pass the tests (installs the Python packages, netlists the
leaves, draws the layout, runs the tests and both sign-off configurations, then
prints the pending list):

    bash .ci/run

Run the main bench alone, the 13 V pulse at the typical corner:

    make netlists layout && signoff sim signoff/arlclamp.toml tlp --corner tt

| Target | What it does |
|---|---|
| `make netlists` | netlists the leaves and writes `build/arlclamp.spice` |
| `make layout` | draws `build/layout/arlclamp.gds` with Magic in batch mode |
| `make osdi` | compiles the Verilog-A model into `build/model/arlclamp.osdi` with OpenVAF |
| `make test` | the pytest tests of the measurements and scripts |
| `make signoff` | both sign-off configurations, whole |
| `make check` | all of the above, as CI runs it |
| `make char` | the characterisation benches at tt, ss_cold and ff_hot |
| `make straps` | the strap and contact resistance and the 13 V pulse through it |
| `make crossings` | every bench once at the crossing corners, into `doc/crossings.rst` |
| `make picture` | `doc/layout.png` from the layout |
| `make plots` | the datasheet's table `doc/electrical.rst` and its peak current plots from the last sign-off run, named by `RUN` (needs `requirements-doc.txt`) |
| `make records` | the model bench at tt, then the model's TLP I-V, supply ramp threshold and leakage against temperature, each checked at three points on the extracted clamp, into `build/records/`, `doc/records.rst` and its plots (about 2.5 minutes, needs `requirements-doc.txt`) |

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bigfet, coupling, control, discharge, reverse |
| `spice/arlclamp.spice` | hand-written top level with the nets `body` and `gate` |
| `layout/` | the Magic layout script, the strap resistance script and the picture script |
| `benches/` | ngspice decks, one for each bench |
| `measure/` | waveform measurements that the decks cannot make (ripple, release time, per-cycle peaks) |
| `signoff/` | the configurations `arlclamp.toml` (every row, extracted) and `arlclamp_layout.toml` (DRC, LVS, one row), the benches and project rows in `arlclamp.benches.toml`, the locked limits and the pending list |
| `crossings/` | the crossing configuration, its netlist script and its table script |
| `model/` | the Verilog-A model, the model bench (`bench.py`, `characterise.py`, `fit.py`, `simulate.py`) with its characterisation decks in `model/decks/`, and the agreement table script |
| `tests/` | pytest tests, test inputs and the planted faults |
| `doc/` | the datasheet and its table and plot generators, the design review, the design failures, the crossing table and the layout picture |

The planted fault `tests/faults/body_to_vss.patch` straps the BigFET's tap ring
to VSS in the layout and must fail the clamp_typical row. It gives 9.55 V at tt
on the extracted clamp in the CI run. The planted fault
`tests/faults/rbody_short.patch` types Rbody a decade short in the discharge
leaf's schematic. The layout and every row on the extracted clamp are
unchanged, but the model fitted from the leaves no longer triggers, and
model_agreement fails by 136 to 398 % over the three corners in the CI run.

## Run time

The whole CI run on a clean clone of commit d3cc397, with the model bench and
its fault, took 190 s with `-j 8` on 8 cores (3 min 12 s with the setup). The
bench times at ff_hot below are from an earlier CI run without the model, where
eight runs shared the cores, and the model bench's from `signoff sim` alone.

| Bench | Runs in CI | Time at ff_hot |
|---|---|---|
| tlp | 3 | 9.6 s |
| trigger | 3 + 3 in the layout configuration | 2.7 s |
| ramp | 3 | 7.8 s |
| powergate | 3 + 20 mismatch | about 36 s (wall clock of the run folder) |
| latchon | 3 | 5.8 s |
| leakage | 2 | 1.6 s |
| stress | 9 | 7.1 to 11.9 s |
| release | 3 | 2.6 s |
| reverse | 3 | 2.4 s |
| ramp_fast | 3 | 6.9 s |
| inductive | 3 | 3.2 s |
| ontime | 6 | 16.8 s each |
| hbm | 3 | 2.6 s |
| fault body_to_vss (tlp at tt) | 1 | 4.6 s at tt |
| model (17 characterisation decks, then the model and the extracted clamp on the 13 V pulse) | 3 | 26 s for the whole command |
| fault rbody_short (model) | 3 | 38 s for the three runs in the CI run |

## Simulation settings

Every run uses gear integration and a gmin of 1e-10 S. The trapezoidal rule rings
at the forward-biased body in hold, and a clamp with no hold stops ngspice with
the default gmin. The larger gmin sits across every junction, so it makes the
leakage figures pessimistic (15.8 nA at tt against 2.75 nA with the default gmin
on the extracted clamp). The leakage_gmin bench runs the same stimulus with its
own `.options gmin=1e-12`, which ngspice applies over the configuration's line.
Standby leakage is taken from a settled transient (the last 1 us of 5 us), never
from an operating point.
