# arlclamp

arlclamp is a 1.8 V power-rail ESD clamp for SKY130. It holds a 200 mA discharge
at or below 3.0 V, leaks a few nanoamperes in standby, and does not trigger on
power-up or power-gate edges, so it suits power-gated core domains with a small
standby budget.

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

## Results

Every figure below is from the schematic netlists (xschem leaves with estimated
wire loads, no layout yet), each bench run with `signoff sim` at tt, ss_cold and
ff_hot after the BigFET was split into six devices. The mismatch run and the
characterisation benches were not rerun after the split, and their figures are
from the earlier `signoff run` on a clean clone. The worst level is given, and
the table in `build/signoff/arlclamp/spec/table.md` has the rest after a run.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Peak VDD, 13 V through 50 ohm (clamp_typical, clamp) | 3.0 V | 2.63 V | 2.58 V | 2.73 V | tlp |
| Hold ripple, 50 to 100 ns (hold_stability) | 20 % | 0.012 % | 0 % | 0.035 % | tlp |
| Gate past 0.9 V on the 4 V, 5 ns edge (trigger) | 4 ns | 2.25 ns | 2.46 ns | 2.11 ns | trigger |
| Peak current, 0 to 1.98 V in 20 ns (ramp) | 1 mA | 0.092 mA | 0.096 mA | 0.086 mA | ramp |
| Peak current, 0 to 1.98 V in 10 ns (ramp_fast) | 1 mA | 0.168 mA | 0.185 mA | 0.154 mA | ramp_fast |
| Peak current, ten power-gate edges (powergate) | 1 mA | 0.076 mA | 0.076 mA | 0.083 mA | powergate |
| Same, 20 mismatch samples at tt (powergate_mismatch) | 1 mA | 0.080 mA | | | powergate |
| Release after 4 V for 10 ns on the rail (latchon) | 1 us | 0.018 us | 0.017 us | 0.020 us | latchon |
| Standby leakage at 1.8 V, 27 C (leakage) | 200 nA | 4.07 nA | | | leakage |
| Leakage at 1.98 V, 85 C, stretch (leakage_hot) | 2 uA | | | 0.95 uA | leakage |
| Model against extracted transistors (model_agreement) | 10 % | not built | | | model |
| Peak VDD, 4, 6 and 9 V through 50 ohm (stress_low) | 3.0 V | 6.00 V | 6.00 V | 4.00 V | stress |
| Current 2 us after a slow fall to 1.98 V (release_slow) | 10 uA | 0.005 uA | 0.001 uA | 0.95 uA | release |
| Lowest VDD, -13 V through 50 ohm (reverse) | -1.5 V, at least | -0.98 V | -1.11 V | -0.85 V | reverse |

The stress_low row is not met, and is on the pending list with the model. Its
cause and the attempt to fix it are in `doc/failures.rst`. The reverse row and
the standby leakage at tt come from `signoff sim` runs of one bench at a time
on the schematic with the reverse diode in place. The diode moved the tlp peak
and the trigger delay at tt by less than 0.1 %, and added 0.18 nA to the
leakage, which is the gmin across its one junction.
| Release after 4 V for 10 ns on the rail (latchon) | 1 us | 0.018 us | 0.017 us | 0.019 us | latchon |
| Mean \|current\| at the end, same on 0.5 ohm and 50 nH (latchon_inductive) | 10 uA | 0.005 uA | 0.002 uA | 0.95 uA | inductive |
| Current below 10 uA after a 4 V event ends, 2 and 10 ns flat (ontime) | 20 ns | 4.13 ns | 3.09 ns | 5.48 ns | ontime |
| Standby leakage at 1.8 V, 27 C (leakage) | 200 nA | 4.8 nA | | | leakage |
| Leakage at 1.98 V, 85 C, stretch (leakage_hot) | 2 uA | | | 0.95 uA | leakage |
| Model against extracted transistors (model_agreement) | 10 % | not built | | | model |
| Peak VDD, 4, 6 and 9 V through 50 ohm (stress_low) | 3.0 V | 6.00 V | 6.00 V | 4.00 V | stress |
| Current 2 us after a slow fall to 1.98 V (release_slow) | 10 uA | 0.006 uA | 0.002 uA | 0.95 uA | release |
| VDD 1.5 us into 300 V, 100 pF, 1.5 kohm, stretch (hbm_end) | 3.0 V | 4.41 V | 8.60 V | 3.38 V | hbm |

The stress_low row is not met, and is on the pending list with the model. Its
cause and the attempt to fix it are in `doc/failures.rst`. The stretch row
hbm_end is not met at any corner either. The hbm bench also prints the peak VDD
(8.19 V tt, 10.54 V ss_cold, 4.55 V ff_hot) and the last time the clamp current
exceeds 1 mA (0.646, 0.439 and 0.645 us).

The characterisation benches (`make char`, schematic, no rows) give:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| On-voltage at 200 mA, gate at VDD | 2.57 V | 2.51 V | 2.68 V | hold |
| Release voltage | 2.30 V | 2.36 V | 2.32 V | hold |
| Isub/Id of one 4 um finger at Vgs = Vds = 2.5 V | 1.26e-3 | 1.75e-3 | 0.96e-3 | isub |
| Hold loop gain at 1 kHz, hold point of the 13 V pulse | 5.8 dB | 10.9 dB | 3.6 dB | loopgain |
| Body past 0.6 V on the trigger edge | 1.39 ns | 1.41 ns | 1.47 ns | trigger |
| Clamp current reaches 200 mA in the 13 V pulse | 6.3 ns | 5.9 ns | 7.0 ns | tlp |
| Standby leakage with the default gmin of 1e-12 S | 2.64 nA | 0.014 nA | 948 nA | leakage_gmin |

The leakage_gmin bench is run on its own, for example
`signoff sim signoff/arlclamp.toml leakage_gmin --corner tt`.

## Quick start

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, and the
project's sign-off command `signoff`, which judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list in `signoff/pending`.

Set up, build and pass the tests (installs pytest, netlists the leaves, runs the
measurement tests and the whole sign-off, then prints the pending list):

    bash .ci/run

Run the main bench alone, the 13 V pulse at the typical corner:

    make netlists && signoff sim signoff/arlclamp.toml tlp --corner tt

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bigfet, coupling, control, discharge, reverse |
| `spice/arlclamp.spice` | hand-written top level with the nets `body` and `gate` |
| `benches/` | ngspice decks, one for each bench |
| `measure/` | waveform measurements that the decks cannot make (ripple, release time, per-cycle peaks) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, test inputs and the planted faults |
| `doc/` | the design review and the design failures |

The leaves are netlisted into `build/` by `make netlists`. The planted fault
`tests/faults/body_to_vss.patch` ties the BigFET body to VSS, and must fail the
clamp_typical row (it gives 9.36 V at tt).

## Run time

Each bench was timed once at ff_hot in the CI run (ngspice elapsed time, one
thread). The reverse and leakage_gmin times are from `signoff sim` runs. The whole CI run on a clean clone took 29 s with `-j 8` on 8 cores.
thread). The ramp_fast, inductive, ontime and hbm benches were timed with
`signoff sim`, and the whole CI run has not been timed with them. The whole CI run on a clean clone took 29 s with `-j 8` on 8 cores.

| Bench | Runs in CI | Time at ff_hot |
|---|---|---|
| tlp | 3 | 17.8 s |
| trigger | 3 | 0.4 s |
| ramp | 3 | 0.7 s |
| powergate | 3 + 20 mismatch | 3.0 s |
| latchon | 3 | 0.7 s |
| leakage | 2 | 0.4 s |
| stress | 9 | 0.6 to 0.9 s |
| release | 3 | 0.4 s |
| reverse | 3 | 0.5 s |
| leakage_gmin (characterisation) | 0 | 0.4 s |
| ramp_fast | 3 | 1.2 s |
| inductive | 3 | 0.6 s |
| ontime | 6 | 1.8 and 3.4 s |
| hbm | 3 | 0.5 s (166 s at ss_cold) |
| fault body_to_vss (tlp at tt) | 1 | 1.2 s at tt |

## Simulation settings

Every run uses gear integration and a gmin of 1e-10 S. The trapezoidal rule rings
at the forward-biased body in hold, and a clamp with no hold stops ngspice with
the default gmin. The larger gmin sits across every junction, so it makes the
leakage figures pessimistic. The leakage bench gives 4.07 nA at tt and 949 nA
at ff_hot. The leakage_gmin bench runs the same schematic and stimulus with its
own `.options gmin=1e-12`, which ngspice applies over the configuration's line,
and gives 2.64 nA at tt and 948 nA at ff_hot.
the default gmin. The larger gmin makes the leakage figures slightly pessimistic
(4.8 nA at tt, and 3.9 nA before the BigFET was split into six devices, where a
hand netlist with the default gmin gave 2.6 nA).
Standby leakage is taken from a settled transient (the last 1 us of 5 us), never
from an operating point.
