# arlclamp

arlclamp is a 1.8 V power-rail ESD clamp for SKY130, and arlclamp5v is its 5 V
sibling of the kit's g5v0d10v5 devices (see "arlclamp5v, the 5 V clamp" below).

The 1.8 V clamp holds a 200 mA discharge on an unpowered rail at or below
3.0 V, keeps the rail under 4.0 V through the tail of a 300 V human-body-model
discharge and under any slow or weak source at the five corners, leaks a few
nanoamperes in standby, and does not trigger on power-up or power-gate edges,
so it suits power-gated core domains with a small standby budget. At slow
nfets, fast pfets and 85 C the level bench passes 4.0 V (4.19 V, `signoff sim`
on commit dc5b458, extracted). It is drawn as one
cell of 3632 um2.

The clamp is a BigFET whose body sits in an isolated p-well over deep n-well. A
fast positive edge on VDD couples into that body through the BigFET's drain-body
junction, the tub junction and drawn n+/p-well diodes. The body turns on Mn,
which pulls pgate low, so Mp drives the BigFET gate to VDD. Once the clamp
conducts, the BigFET's impact-ionisation current flows out through Rbody and
keeps the body up, so the stage stays saturated until the stress falls below the
release voltage. A diode-connected nfet (Mnd) and Rbody discharge the body
afterwards. There is no RC timer. A guard bounds what the slope path and the
hold leave: two thick-oxide pfets lift a sense node against a native nfet load,
and once VDD passes about 3 V a small thick-oxide nfet (MG) on that node pulls pgate, so the
stage fires whatever the slope. Because the isolated p-well leaves the BigFET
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

```
 VDD ───┬──────────────────
       MP1  thick-oxide pfet, diode-connected, own n-well
        │ mid
       MP2  thick-oxide pfet, diode-connected, own n-well
        │ sense ──────┐
       MS1 native     │      pgate
        │ (gate VSS)  └── G  MG D ──── (Mp's gate, Mn's drain)
       MS2 native            S
        │ (gate VSS)         │
 VSS ───┴────────────────────┘
```

## Views

| View | Source | Made by |
|---|---|---|
| Schematic | `xschem/` leaves (bigfet, coupling, control, discharge, reverse, guard) and the hand-written drawn cell `spice/arlclamp_core.spice` (ports VDD, VSS, BODY) | `make netlists`, into `build/` (`build/arlclamp_core.spice` is the drawn cell for LVS) |
| Top level | the hand-written `spice/arlclamp.spice` (ports VDD, VSS), which every bench instantiates: the drawn cell and the kit's tub junction | `make layout` measures the tub into `build/layout/tub.spice` (`layout/tub.py`), `make netlists` copies the kit's junctions at rs = 0 into `build/models/junctions.spice` (`strap/junctions.py`) |
| Layout | `layout/arlclamp.tcl`, a Magic script that places the kit's devices and wires them | `make layout`, into `build/layout/arlclamp_core.gds`, with the strap resistance in `build/layout/straps.spice` (`layout/straps.py`) |
| LEF abstract | `layout/lef.py`, which reads each drawn cell's GDS | `make layout`, into `build/layout/arlclamp_core.lef` and `build/layout/arlclamp5v_core.lef`, judged by the lef checks of `signoff/arlclamp_layout.toml` and `signoff/arlclamp5v_layout.toml` |
| Symbol | `xschem/arlclamp.sym` and `xschem/arlclamp5v.sym` (VDD, VSS), with their test schematics `xschem/arlclamp_tb.sch` and `xschem/arlclamp5v_tb.sch` and the settings `xschem/xschemrc` | `make views`. Each netlists as its top level (`arlclamp`, `arlclamp5v`) for simulation and as its drawn cell with BODY inside for LVS |
| Abutment test | `layout/abut.py`: two clamps at their LEF outlines inside rows of sky130_fd_sc_hd cells, and its schematic with the symbol placed twice, for each clamp | `make views`, into `build/abut/`, judged by `signoff run signoff/arlclamp_abut.toml` and `signoff/arlclamp5v_abut.toml` (DRC, LVS, the symbol's bench) |
| Extracted netlist | Magic's capacitance-only extraction of the layout, matched to the schematic by Netgen | `signoff run`, or `signoff extract signoff/arlclamp_layout.toml arlclamp_core` into `build/extracted/` |
| 5 V clamp | `xschem/` leaves bigfet5v, coupling5v, control5v, discharge5v and reverse5v, the hand-written drawn cell `spice/arlclamp5v_core.spice` (ports VDD, VSS, BODY) and top level `spice/arlclamp5v.spice` (ports VDD, VSS), and the Magic script `layout/arlclamp5v.tcl` (with `layout/draw.tcl`, the drawing procedures that both clamps share) | `make netlists` writes `build/arlclamp5v_core.spice` for LVS; `make layout` draws `build/layout/arlclamp5v_core.gds` and measures its tub and straps into `build/layout/tub5v.spice` (as tub5v_area and tub5v_perim, names apart from arlclamp's tub_area and tub_perim, so that one chip netlist holds both clamps) and `build/layout/straps5v.spice`; `make oxide5v` checks that every MOS and diode is of the kit's 5 V kinds (`simulation/oxide.py`) |
| Verilog-A model | `model/arlclamp.va` | `make osdi`, compiled with OpenVAF into `build/` |
| Datasheet | `doc/datasheet.rst`, with `doc/electrical.rst` and the peak current plots written by `doc/tables.py` and `doc/plots.py` from a run's `values.csv` | `make plots` for the table and plots |

## Results

Every row runs on the extracted clamp with the kit's tub junction and the drawn
straps. The figures below are from `signoff run signoff/arlclamp.toml` on
commit dc5b458 (the extracted netlist at five corners, and 20 fixed-seed
mismatch samples at tt on the power-gate row). After a run,
`build/signoff/arlclamp/spec/table.md` holds the same table.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| Peak VDD, 13 V through 50 ohm (clamp_typical, clamp) | at most 3.0 V | 2.60 V | 2.55 V | 2.69 V | 2.87 V | 2.46 V | tlp |
| Hold ripple, 50 to 100 ns (hold_stability) | at most 20 % | 0 % | 0 % | 0 % | 0 % | 0 % | tlp |
| Gate past 0.9 V on the 4 V, 5 ns edge through 1 ohm (trigger) | at most 4 ns | 2.22 ns | 2.32 ns | 2.07 ns | 3.41 ns | 2.15 ns | trigger |
| Peak current, 0 to 1.98 V in 20 ns (ramp) | at most 1 mA | 0.208 mA | 0.218 mA | 0.196 mA | 0.227 mA | 0.192 mA | ramp |
| Peak current, ten power-gate edges (powergate) | at most 1 mA | 0.191 mA | 0.181 mA | 0.197 mA | 0.189 mA | 0.192 mA | powergate |
| Same, 20 mismatch samples at tt (powergate_mismatch) | at most 1 mA | 0.191 mA (all) | | | | | powergate |
| Release after 4 V for 10 ns on the rail (latchon) | at most 1 us | 0.020 us | 0.020 us | 0.023 us | 0.023 us | 0.019 us | latchon |
| Same, 0.5 us after a 20 ns switch-on to 1.98 V, through 1 and 0.1 ohm (latchon_switch) | at most 1 us | 0.020 us | 0.019 us | 0.023 us | 0.019 us | 0.019 us | latchon_switch |
| Standby leakage at 1.8 V, 27 C (leakage) | at most 200 nA | 24.5 nA |  |  |  |  | leakage |
| Leakage at 1.98 V, 85 C, stretch (leakage_hot) | at most 2 uA |  |  | 1.96 uA |  |  | leakage |
| Model against extracted transistors, peak VDD on the 13 V pulse (model_agreement) | at most 10 % | 4.35 % | 5.63 % | 2.43 % | 2.06 % | 4.24 % | model |
| Peak VDD, 4, 6 and 9 V through 50 ohm (stress_low) | at most 3.0 V | 3.22 V | 3.35 V | 3.54 V | 3.34 V | 3.05 V | stress |
| Same, binding ceiling (ceiling_stress) | at most 4.0 V | 3.22 V | 3.35 V | 3.54 V | 3.34 V | 3.05 V | stress |
| Guard level, 0 to 6 V in 10 us through 1 kohm (guard_level) | at least 2.5 V | 3.21 V | 2.98 V | 3.44 V | 3.22 V | 3.22 V | level |
| Highest VDD on that rise (ceiling_level; stretch at 3.0 V) | at most 4.0 V | 3.48 V | 3.25 V | 3.59 V | 3.50 V | 3.45 V | level |
| Peak VDD over 1.5 us of 300 V, 100 pF, 1.5 kohm (ceiling_hbm; stretch at 3.0 V) | at most 4.0 V | 3.61 V | 3.38 V | 3.66 V | 3.64 V | 3.46 V | hbm |
| Current 2 us after a slow fall to 1.98 V (release_slow) | at most 10 uA | 0.035 uA | 1.371 uA | 1.955 uA | 0.052 uA | 0.023 uA | release |
| Lowest VDD, -13 V through 50 ohm (reverse) | at least -1.5 V | -1.18 V | -1.30 V | -1.06 V | -1.06 V | -1.30 V | reverse |
| Peak current, 0 to 1.98 V in 10 ns (ramp_fast) | at most 1 mA | 0.395 mA | 0.413 mA | 0.483 mA | 0.431 mA | 0.368 mA | ramp_fast |
| Mean \|current\| at the end, rail on 0.5 ohm and 50 nH (latchon_inductive) | at most 10 uA | 0.025 uA | 0.025 uA | 1.955 uA | 0.030 uA | 0.023 uA | inductive |
| Current below 10 uA after a 4 V event ends, 2 and 10 ns flat (ontime) | at most 20 ns | 5.85 ns | 4.01 ns | 8.69 ns | 7.87 ns | 5.38 ns | ontime |
| VDD 1.5 us into 300 V, 100 pF, 1.5 kohm, stretch (hbm_end) | at most 3.0 V | 2.25 V | 2.73 V | 2.98 V | 2.65 V | 3.06 V | hbm |

The model bench (`python3 -m model.bench`) characterises the leaf schematics at
each corner, fits the Verilog-A model's parameters, and runs the model and the
extracted clamp on the 13 V pulse, both with the straps and the kit's tub
(`doc/model_agreement.rst`). `make records` (run on commit dc5b458) uses the
model at tt for the TLP I-V, the supply-ramp threshold, the leakage against
temperature and the level bench (`doc/records.rst`), each checked against the
extracted clamp with its guard, tub and straps. At 13 V and -13 V the TLP
voltage and current agree within 4.4 %. At 4 V both fire on the guard and relax
under the hold's floor, the model at 2.87 V and 19.2 mA, the extracted clamp at
2.26 V and 42.9 mA, since the two relax at different rates. On the level bench
the model passes 1 mA at 3.227 V against 3.208 V extracted, and its highest VDD
is 3.235 V against 3.483 V, because the model's guard has no firing delay. The
2 ns edge agrees within 8 % and the 10 and 40 ns ramps within 1.8 %. The leakage
agrees within 12 % at 27 C and 85 C and is 10 times lower at -40 C, where the
extracted figure (0.54 nA) is mostly the simulator's gmin. On the hold bench's falling
rail the model releases at 2.34 V against 2.39 V extracted. The model fires
first on the 5 ns ramp at tt, as the extracted clamp does (`make rise` on commit dc5b458, tt),
since its stage threshold follows the supply and its body load is taken from a
small signal (`doc/failures.rst`).

One row is not met and stands on the pending list. stress_low (at most 3.0 V)
reads 2.77 to 3.54 V at 4 and 6 V, because under the hold's floor the rail
relaxes between the release voltage and the guard's level. It is out of reach
after three recorded attempts and the guard's analysis (`doc/failures.rst`).
The binding ceiling rows are met at every corner, and the stretch rows at
3.0 V for the level and the HBM peak are printed unmet, and hbm_end (VDD at
1.5 us) is not a settled value, since the rail is still relaxing below the
guard's level then and the figure moves with the time step (hbm deck on 0.05
and 0.2 ns steps, extracted clamp of commit dc5b458). The ring after
release, the highest VDD from 1.1 us on the inductive bench (0.09 us after the
event ends, 1 ns step, each corner's own supply), peaks at 2.31 to 2.63 V.
From the moment the clamp lets go, on a 0.1 ns step, the first swings reach
2.62 to 3.09 V, and 2.50 to 3.17 V on a 1.98 V rail, under the guard's level
at the five corners by 0.04 V at the closest (tt on 1.98 V; inductive deck so
changed, extracted clamp of commit dc5b458). The ontime
figure is the same for the 2 ns and the 10 ns events at every corner, so the
on-time follows the stress and no RC timer holds the clamp.

release_slow reads 0.02 to 1.96 uA. At ff_hot that is the standby leakage.
At ss_cold (1.37 uA) the BigFET is off and the current is Rn's through MG,
while the guard's sense node, lifted during the 3 V trigger, drains through the
native load, which sinks least at -40 C. A stiff rail held well above the
guard's level leaves more there, and the stage partly on: held at 4.0 V for
100 ns and lowered over 1 us to 1.8 or 1.98 V, the clamp still draws 11.8 or
22.6 uA 1.9 to 2.9 us later (mean), and after 4.5 V, 59 uA or 10.2 mA (release
deck with those levels, ss_cold, extracted clamp of commit dc5b458). Held at 5 V
or more, the BigFET stays fully on for tens of microseconds after the rail is
back at its supply. At the other four corners
it draws 2 uA at most in every such case. No row covers it.

The standby leakage carries the configuration's gmin of 1e-10 S across every
junction of the extracted netlist. With the default gmin (leakage_gmin bench,
extracted, `make char` on commit dc5b458) it is 7.51 nA at tt, 12.7 nA at
ss_cold, 1936 nA at ff_hot, 14.2 nA at ss_hot and 4.10 nA at ff_cold. The
guard alone draws 0.34 nA at 1.98 V at ss_cold and 34 nA at ff_hot
(guard_elements bench).

The hold bench (extracted, `make char` on commit dc5b458, no row) gives:

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| On-voltage at 200 mA, gate at VDD | 2.57 V | 2.52 V | 2.64 V | 2.85 V | 2.42 V |
| Release voltage | 2.39 V | 2.36 V | 2.39 V | 2.53 V | 2.30 V |
| Guard level, for comparison (level bench, sign-off run) | 3.21 V | 2.98 V | 3.44 V | 3.22 V | 3.22 V |
| Clamp current reaches 200 mA in the 13 V pulse (tlp, sign-off run) | 6.50 ns | 6.36 ns | 6.94 ns | 6.50 ns | 7.30 ns |

On the flat of the 13 V pulse the gate sits 0.02 to 0.07 V below VDD (tlp,
sign-off run), so the hold stays saturated, closest to regulation at ff_cold.
The guard's level lies 0.62 to 1.05 V above the release voltage at every
corner, so the guard fires only where the hold cannot.

## arlclamp5v, the 5 V clamp

arlclamp5v carries the same technique to a 4.5 to 5.5 V rail with the kit's
g5v0d10v5 devices (gate rated 5.5 V, drain 10.5 V). It holds a 200 mA
discharge on an unpowered rail at or below 8.0 V, lets go at least 0.3 V above 5.5 V, and does not
trigger on power-up or power-gate edges. Its rows are the project's own
(`signoff/arlclamp5v.toml`), set by analogy with arlclamp's. It is drawn as one
cell, `arlclamp5v_core` (`layout/arlclamp5v.tcl`), and every row runs on
Magic's extraction of it with the kit's tub junction and the drawn straps, as
arlclamp's do.

![arlclamp5v layout](doc/layout5v.png)

Three things differ from arlclamp, each forced by the 5 V devices
(`doc/arlclamp5v.rst`, `doc/failures.rst`):

- The BigFET's sources hold the body at 0.58 to 0.80 V, below a thick nfet's
  threshold, so Mn sits in the BigFET's isolated p-well with its body on BODY,
  which lowers its threshold to 0.48 to 0.65 V.
- Half a volt above its supply the g5v0d10v5 device gives about 30 times the
  body current per unit of drain current of arlclamp's BigFET (Isub/Id 0.036
  at 6.0 V against 1.26e-3 at 2.5 V, tt, isub5v and isub benches), so the clamp
  would hold far below 5.5 V on Rbody alone. A hold shunt MNH, an nfet from BODY to VSS with its gate on GATE,
  puts about 100 ohm beside the 1 kohm Rbody only while the clamp is on, and
  the release voltage rises to 6.10 to 6.13 V at ff_hot and ff_cold.
- The 10 ns supply ramp to 5.5 V has 2.8 times the slope of arlclamp's ramp to
  1.98 V, so the clamp's own capacitance nearly fills the 1 mA
  that the ramp rows allow. The drawing keeps its VDD and VSS planes apart
  outside the reverse diode, the reverse diode is 600 um2, just enough for
  the reversed pulse, and Rp is 6.5 kohm, so that Mp's leak while pgate lags
  the ramp does not lift the BigFET's gate.

| Block | Leaf | Devices |
|---|---|---|
| BigFET | `xschem/bigfet5v.sch` | 22 nfet_g5v0d10v5 of 10 um at L = 0.5 um, in the isolated p-well |
| Coupling | `xschem/coupling5v.sch` | one diode_pw2nd_11v0 of 150 um2 |
| Controlling stage | `xschem/control5v.sch` | MN (20 um, body on BODY), RN 10 kohm, MP pfet_g5v0d10v5 80 um, RP 6.5 kohm |
| Body discharge and hold shunt | `xschem/discharge5v.sch` | MND 1 um diode-connected, RBODY 1 kohm (res_high_po_5p73), MNH 60 um gated by GATE |
| Reverse diode | `xschem/reverse5v.sch` | diode_pd2nw_11v0 of 600 um2 (eight stripes of 50 um by 1.5 um) |

Every bench is one of arlclamp's decks, run by parameter on the 5 V top level
(`python3 -m strap.bench DECK --clamp arlclamp5v --param ...`), which adds the
kit's tub junction over the drawn tub (841.6 um2) to the extracted cell, with
the straps that `layout/straps.py` measures in its GDS split out of its rails:
0.703 ohm from VDD to the drains, 0.656 ohm from the sources to VSS (0.27 V at
200 mA), and 0.137, 0.153 and 1.046 ohm for the reverse diode's anode, cathode
and n-well. The figures below are from `signoff run signoff/arlclamp5v.toml` on
the extracted clamp at five corners, with 20 fixed-seed mismatch samples at tt
on the power-gate row, in the CI run on a clean clone of commit 57d6c5c (see
"Run time"), latchon_inductive5v from the CI run of commit e68a3f7 and
model_agreement5v from that of commit ec9670c. `signoff run signoff/arlclamp5v_layout.toml` in the same run finds
the drawing clean in Magic's full rules and the kit's KLayout deck and matched
by LVS, 3447 um2 as sign-off measures it. `make char5v` runs the
characterisation (Mn's threshold against the body's ceiling, the body current
of the BigFET's candidates with their bins, V_on and V_h).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| Peak VDD, 18 V through 50 ohm, with the straps (clamp5v) | at most 8.0 V | 7.04 V | 7.72 V | 7.75 V | 7.19 V | 6.86 V | tlp5v |
| Hold ripple, 50 to 100 ns (hold_stability5v) | at most 20 % | 0 % | 0 % | 0 % | 0 % | 0 % | tlp5v |
| Gate past 2.5 V on the 10 V, 4.5 ns edge (trigger5v) | at most 4 ns | 3.38 ns | 3.41 ns | 3.76 ns | 3.34 ns | 3.24 ns | trigger5v |
| Peak current, 0 to 5.5 V in 20 ns (ramp5v) | at most 1 mA | 0.473 mA | 0.492 mA | 0.515 mA | 0.445 mA | 0.434 mA | ramp5v |
| Peak current, 0 to 5.5 V in 10 ns (ramp_fast5v) | at most 1 mA | 0.903 mA | 0.945 mA | 0.978 mA | 0.851 mA | 0.838 mA | ramp_fast5v |
| Peak current, ten switch-ons to the supply (powergate5v) | at most 1 mA | 0.432 mA | 0.407 mA | 0.427 mA | 0.445 mA | 0.434 mA | powergate5v |
| Same, 20 mismatch samples at tt (powergate5v_mismatch) | at most 1 mA | 0.4319 to 0.4321 mA | | | | | powergate5v |
| Release after 10 V for 10 ns on the rail (latchon5v) | at most 1 us | 0.025 us | 0.022 us | 0.023 us | 0.028 us | 0.023 us | latchon5v |
| Standby leakage at 5.0 V, 27 C (leakage5v) | at most 200 nA | 26.5 nA | | | | | leakage5v |
| Leakage at 5.5 V, 85 C, stretch (leakage5v_hot) | at most 2 uA | | | | 0.059 uA | | leakage5v |
| Lowest VDD, -13 V through 50 ohm (reverse5v) | at least -1.5 V | -1.38 V | -1.43 V | -1.34 V | -1.34 V | -1.42 V | reverse5v |
| Release voltage, stiff rail lowered from 9 V (release5v) | at least 5.8 V | | | | 6.10 V | 6.13 V | hold5v |
| Mean \|current\| at the end, 9 V for 10 ns on 0.5 ohm and 50 nH (latchon_inductive5v) | at most 10 uA | 0.026 uA | 0.023 uA | 0.027 uA | 0.059 uA | 0.029 uA | inductive5v |
| Model against extracted transistors, peak VDD on the 18 V pulse (model_agreement5v, pending) | at most 10 % | 155 % | 133 % | 131 % | 146 % | 162 % | model5v |

At ss_cold and ss_hot the 18 V pulse peaks on its first edge, before Mp has
the gate up; on its flat the rail holds at 6.86 to 7.33 V with the gate 0.14 to 0.78 V below it, so the
hold is regulated. The hold bench gives V_on at 200 mA of 7.03 and 6.73 V at
ff_hot and ff_cold, and the clamp lets go there at 61 and 76 mA. Two planted
faults are caught in the same run: the hold shunt left out as in arlclamp's
discharge (`tests/faults/no_hold_shunt5v.patch`, latchon5v), and a thin-oxide
Mn left in the stage (`tests/faults/thin_mn5v.patch`), which no simulated row
tells from the thick one and `make oxide5v` catches. The crossings of arlclamp
(`make crossings5v`, `doc/crossings5v.rst`, run before the inductive and model
rows) meet every 5 V row that they ran. Open items, each in `signoff/pending`:
Mn's hand check, which misses at ss_hot by 0.065 V although the clamp fires and
holds there (`arlclamp5v-mn-ceiling`), the device-kind check that stands in for
signoff (`oxide-5v`), and the behavioural model, which the model5v bench fits
from the 5 V leaves but which does not fire on the 18 V pulse
(`model_agreement5v`, 131 to 162 % against its 10 % in the CI run of commit ec9670c, `doc/failures.rst`).

The 5 V clamp has no guard yet (`arlclamp5v-guard` in `signoff/pending`), so
a weak or decaying source is bounded only by the drain junction's breakdown.
Run by parameter on the drawn clamp (`signoff sim` on commit f09b9ad), the
300 V human-body-model discharge peaks at 11.28, 11.48, 11.26, 8.69 and
13.46 V at tt, ss_cold, ss_hot, ff_hot and ff_cold, a rise from 0 to 14 V in
20 us through 1 kohm reaches 11.2 to 13.4 V, and 7 and 9 V through 50 ohm reach
their source voltage. arlclamp's guard carried to six thick-oxide pfets met
those ceilings as a schematic, but drawn, the charge on its stack kept the
stage on after a stress at ff_cold; the attempts are in `doc/failures.rst`. On
the inductive bench the ring after release peaks at 4.92 to 5.61 V. On a
powered rail the first edge of the 18 V pulse passes 8.0 V before the clamp
fires, and at slow and cold the 10.5 V drain rating. With the rail held at its
supply through the pulse's source it peaks at 11.43 V at ss_cold, and at
ff_cold the clamp does not fire and the rail reaches 13.6 V (the tlp deck so
changed, `signoff sim` on commit dc5b458, extracted).

## Layout

![arlclamp layout](doc/layout.png)

The clamp is one cell, `arlclamp_core`, 74.19 um by 48.95 um in its bounding
box, with a drawn area of 3632 um2 as sign-off measures it. The BigFET's 64
fingers of 4 um at L = 0.2 um lie in one row, in seven groups of 10, 9, 9, 9, 9,
9 and 9 fingers between p+ tap stripes that tie the isolated p-well. Four
coupling diodes of 6 um by 12.5 um share that p-well above the BigFET. The deep
n-well under both is ringed by the VDD n-well. Above it, the reverse diode is
one array of seven p+ stripes of 70 um by 1.5 um at VSS that spans the cell's
width, with n+ tap rows to VDD on both sides of every stripe. The control stage (Mp of
12 fingers of 5 um), Mnd and the three res_high_po resistors sit to the left.
The guard lies above them under the VDD metal3: its two thick-oxide pfets one
over the other at the left edge, each in an n-well of its own with a row of n+
taps, since the kit's tap ring would make each n-well 10.6 um wide; then MG,
a thick-oxide nfet of two fingers whose middle drain meets Mp's gate join
through metal2, and the two native nfets in their rings. Its
VSS rises to the metal4 strap through a hole in the VDD metal3.
VDD is carried in metal3 over the drains, the coupling diodes and the reverse
diodes, VSS in metal4 over the sources and the control stage, and the drains
and sources reach them through metal2 bars with stacked vias. VDD and VSS are
labelled on metal3 and metal4 and BODY on metal1 as pins, and `gate` and
`pgate` on their wires.

`signoff run signoff/arlclamp_layout.toml` checks the drawn clamp on its own:
zero errors in Magic's full rules and in the kit's KLayout deck, an LVS match
against `build/arlclamp_core.spice`, and the trigger row on the extraction with
the tub and the straps at the five corners. Its planted fault
`tests/faults/no_dnwell.patch` stops the deep n-well short of the BigFET, and
LVS catches it.

To place the clamp, use the LEF abstract `build/layout/arlclamp_core.lef`. Its
outline holds 6.3 um round the deep n-well, enough for another deep n-well and
for the 4.5 um to any n-well outside it, and the kit's spacing plus 0.24 um round
every other layer (2.0 um round the guard's thick-oxide n-wells), grown to whole
unithd sites. VDD is a pin on metal3 and VSS on metal4, where the strap figures
end, BODY is a pin on metal1 that you leave open, and all other metal is
obstruction. `signoff run
signoff/arlclamp_abut.toml` places two clamps at their outlines inside rows of
the kit's standard cells and checks the result in Magic's full rules and the
kit's KLayout deck. Its LVS matches the netlist that xschem writes from the
symbol `xschem/arlclamp.sym` in LVS mode (the drawn cell with BODY inside)
against Magic's extraction, and its planted fault
`tests/faults/edge_outline.patch` (the outline at the drawn edge) fails DRC.

To place the 5 V clamp, use `build/layout/arlclamp5v_core.lef`, which `make
layout` writes with the same script and keep-outs. It is 84.64 um by 51.68 um
(184 unithd sites by 19 rows), set by the metal4 plane on the left, the deep
n-well at the bottom and right and the p+ implant of the tap rings at the top.
Its pins are those of arlclamp's abstract. `signoff run
signoff/arlclamp5v_abut.toml` places two 5 V clamps at their outlines inside
rows of the kit's standard cells, finds the test cell clean in Magic's full
rules and the kit's KLayout deck, and matches 610 devices by LVS against the
netlist that xschem writes in LVS mode from the symbol `xschem/arlclamp5v.sym`.
The symbol's test schematic `xschem/arlclamp5v_tb.sch` (18 V through 50 ohm on
the extracted clamp with its straps) peaks at 7.04, 7.72, 7.75, 7.19 and 6.86 V
at tt, ss_cold, ss_hot, ff_hot and ff_cold within 30 ns, against 8.0 V, and the
outline fault `tests/faults/edge_outline.patch` fails its DRC (psdm.1). These
figures are from `signoff run signoff/arlclamp5v_abut.toml` on commit 85e6a83
with the 5 V views added.

Magic's extraction leaves out three parasitics that decide rows, and every bench
adds them. The tub junction is the kit's pw2dn model over the tub that
`layout/tub.py` measures in the GDS (900 um2, 126 um of edge), added by the top
level `spice/arlclamp.spice`, which takes Magic's 0.12 fF/um2 of that area back
out. The straps are counted by `layout/straps.py`, which adds the kit's
resistance per cut (185 ohm per n+ diffusion contact, 585 ohm per p+ one, 9.3
ohm per mcon, 4.5 ohm per via1, 3.41 ohm per via2 and via3, from the kit's Magic
technology file) for every BigFET drain and source and for the reverse diode.
It gives 0.567 ohm from VDD to the drains, 0.563 ohm from the sources to VSS,
and 0.112 and 0.123 ohm on the p+ and n+ sides of the reverse diode. The same
script computes the n-well's spreading from under each p+ stripe out to its
taps, at 1350 ohm/sq (the high-resistance n-well of the kit's Magic extraction
rules, 950 nominal) and never below the kit's own 600 ohm um2 of pd2nw_05v5
over the drawn p+ area, which it reads from the kit's model. For the seven
stripes that is 0.813 ohm by the drawing and 0.816 ohm by the kit's floor, so
0.816 ohm (`strap_well`) goes in series with the diode's cathode. Every bench
is a command (`python3 -m strap.bench DECK`) that splits those straps out of the
extracted rails, so the BigFET and the reverse diode sit behind them while the
stage, Rbody, Mnd and the coupling diodes stay on the pins, and then runs the
plain deck. You can read the split netlist in any run folder, for example
`build/signoff/arlclamp/spec/tlp/tt/cells_strapped.spice`, which begins with
`* arlclamp_core, extracted by Magic` and ends with the five `Rstrap` lines.

The kit gives its diodes an rs that ngspice scales to about 1e-12 ohm, a branch
whose current a double cannot resolve, so runs stopped or crawled.
`strap/junctions.py` copies the kit's tub, coupling and reverse diode models at
rs = 0 at build time (`doc/failures.rst`), and the benches use the copies.

## Rise time

`make rise` (run on commit dc5b458, extracted clamp with its guard, tub and
straps, five corners) gives the peak clamp current against the 10 to 90 % rise time of VDD
for linear ramps and for 1.98 V switch steps into the 200 pF domain
(`doc/rise_time.rst`, plotted in the datasheet). Every swept edge of 8.9 ns or
slower stays under 1 mA at every corner. A linear ramp is safe from 10 ns (8.0
ns from 10 to 90 %), with ff_hot setting the bound, and a switch step from 20
ohm (8.9 ns). The 14 ohm step draws 1.03 to 1.18 mA at four corners without
firing and fires the clamp at ff_hot (21 mA). The bounds are those of the
clamp without its guard (`make rise` on commit c9316fa).

The same sweep to 5.5 V on the 5 V clamp (`doc/rise_time5v.rst`) needs a
linear ramp of 10 ns or slower (8.0 ns from 10 to 90 %) and a switch of 50 ohm
or more (22.1 ns) into 200 pF at every corner. The 7 ns ramp draws 1.17 to
2.20 mA and the 30 ohm switch 1.24 to 1.39 mA. No swept edge latches it.

## Crossings

`make crossings` runs every bench once on the extracted clamp, with its tub and
straps, at ff 85 C 1.62 V, tt with res and cap low and with res and cap high, and
ff_cold and ss_cold with res and cap high, where the hold's loop gain is
highest. The table is in `doc/crossings.rst` (run on commit dc5b458). Every locked row is met at every crossing, but the standby leakage row,
which the specification sets at tt alone and which reads 951 nA at ff 85 C
1.62 V. Every binding project row is met too, the guard's level, the level,
HBM and stress ceilings among them, but stress_low, which is unmet at the
sign-off corners as well (2.96 to 3.54 V here). The 13 V pulse peaks at 2.69 V
at ff 85 C 1.62 V, and at ff_cold and ss_cold with res and cap high the hold
shows no ripple. The standby current at ss_cold with res and cap high reads
24.8 nA. The stretch row hbm_end reads 3.16 V at tt with res and cap low.

`make crossings5v` runs every 5 V bench once on the extracted 5 V clamp at the
same corners with its supplies (4.5 V at ff 85 C, 5.5 V at ff_cold, 4.5 V at
ss_cold). Every 5 V row is met at every crossing; the table is in
`doc/crossings5v.rst` (run on the sources of commit 57d6c5c).

## Quick start

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic,
Netgen, KLayout and the project's sign-off command `signoff`, which judges every
row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`.

Set up, build and pass the tests (installs the Python packages, netlists the
leaves, draws the layout, runs the tests and every sign-off configuration, then
prints the pending list):

    bash .ci/run

Run the main bench alone, the 13 V pulse at the typical corner:

    make netlists layout osdi && signoff sim signoff/arlclamp.toml tlp --corner tt

| Target | What it does |
|---|---|
| `make netlists` | netlists the leaves into `build/`, writes the drawn cells' schematics `build/arlclamp_core.spice` and `build/arlclamp5v_core.spice` and copies the kit's junctions at rs = 0 into `build/models/junctions.spice` |
| `make layout` | draws `build/layout/arlclamp_core.gds` and `build/layout/arlclamp5v_core.gds` with Magic in batch mode, measures the tubs and the straps from them and writes both clamps' LEF abstracts, all into `build/layout/` |
| `make oxide5v` | checks that every MOS and diode of the 5 V clamp's schematic netlist, which LVS holds the drawing to, is of the kit's 5 V kinds |
| `make views` | netlists both symbols' test schematics, and draws each clamp's abutment test cell with its LVS netlist into `build/abut/` |
| `make osdi` | compiles the Verilog-A model into `build/model/arlclamp.osdi` with OpenVAF |
| `make test` | the pytest tests of the measurements and scripts, after `make netlists layout` (the test of both top levels in one netlist reads the drawn cells and their tubs) |
| `make signoff` | the five sign-off configurations, whole |
| `make check` | all of the above, as CI runs it |
| `make char` | the characterisation benches at the five corners, the guard's candidate elements (guard_elements) among them |
| `make crossings5v` | every 5 V bench once on the extracted 5 V clamp at arlclamp's crossing corners, into `doc/crossings5v.rst` |
| `make char5v` | the 5 V clamp's characterisation at its five corners: Mn's threshold against the body's ceiling (mn5v), the body current of the BigFET's candidates with their bins (isub5v, also at tt, -40 and 85 C) and V_on and V_h (hold5v) |
| `make straps` | the strap and contact resistance, then the 13 V pulse at every corner |
| `make crossings` | every bench once at the crossing corners, into `doc/crossings.rst` |
| `make picture` | `doc/layout.png` and `doc/layout5v.png` from the layouts |
| `make discharge` | the 300 V HBM discharge at ss_cold on the extracted clamp, plotted against a waveform that `doc/discharge.py wave` wrote on an earlier commit (`DISCHARGE_BEFORE`), into `doc/hbm_discharge.png` (needs `requirements-doc.txt`) |
| `make plots` | the datasheet's table `doc/electrical.rst` and its peak current plots from the last sign-off run, named by `RUN` (needs `requirements-doc.txt`) |
| `make records` | the model bench at tt, then the model's TLP I-V, supply ramp threshold and leakage against temperature, each checked at three points on the extracted clamp, and the level bench on both, into `build/records/`, `doc/records.rst` and its plots (about 1.5 minutes, needs `requirements-doc.txt` and `requirements-test.txt`) |
| `make rise` | the ramp bench on the extracted clamp with its tub and straps at the five corners, linear ramps of 2 to 50 ns through 1 ohm and 0.1 ns steps through 5 to 100 ohm into 200 pF, into `doc/rise_time.png` and `doc/rise_time.rst`, then the same edges to 5.5 V on the extracted 5 V clamp at its five corners (ramp5v bench, `rise/arlclamp5v_rise.toml`), into `doc/rise_time5v.png` and `doc/rise_time5v.rst` (95 runs for each clamp, about 4.5 minutes for arlclamp with `JOBS=3`, needs `requirements-doc.txt`) |

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics (bigfet, coupling, control, discharge, reverse, and the 5 V clamp's with the suffix 5v), the clamp's symbol and its test schematic |
| `spice/` | the hand-written drawn cell `arlclamp_core.spice`, the top level `arlclamp.spice` and the 5 V clamp's top level `arlclamp5v.spice` |
| `layout/` | the Magic layout scripts of both clamps (`arlclamp.tcl`, `arlclamp5v.tcl`) with the procedures they share (`draw.tcl`), the tub and strap resistance scripts and the picture script |
| `simulation/` | the ngspice runner and table reader that `model/` and `strap/` share, and the 5 V clamp's device-kind check (`oxide.py`) |
| `strap/` | the command that runs each bench on the extraction with its straps split out, and the junction copies |
| `benches/` | ngspice decks, one for each bench; the ramp deck serves ramp, ramp_fast and `make rise` by parameter, and the tlp, trigger, ramp, powergate, latchon, leakage, reverse and hold decks serve the 5 V clamp by parameter; `mn5v.sp` and `isub5v.sp` characterise its devices |
| `measure/` | waveform measurements that the decks cannot make (ripple, release time, per-cycle peaks) |
| `signoff/` | the configurations `arlclamp.toml` (every row, extracted), `arlclamp_layout.toml` (DRC, LVS, one row), `arlclamp_abut.toml` and `arlclamp5v_abut.toml` (the abutment tests) and `arlclamp5v_layout.toml` (the 5 V clamp's DRC, LVS and one row), `arlclamp5v.toml` (the 5 V clamp's rows, extracted, with its corners and benches in `arlclamp5v.corners.toml` and `arlclamp5v.benches.toml`), the benches and project rows in `arlclamp.benches.toml`, the locked limits and the pending list |
| `rise/` | the rise-time configurations of both clamps that `make rise` runs |
| `crossings/` | the crossing configurations of both clamps and the table script |
| `model/` | the Verilog-A model, the model bench (`bench.py`, `characterise.py`, `fit.py`) with its characterisation decks in `model/decks/`, and the agreement table script |
| `tests/` | pytest tests, test inputs and the planted faults |
| `doc/` | the datasheet and its table and plot generators, the design review, the design failures, the crossing tables of both clamps, the layout pictures and the 5 V clamp's characterisation and sign-off (`arlclamp5v.rst`) |

The planted fault `tests/faults/body_to_vss.patch` ties the drawn cell's BODY
to VSS in the top level and must fail the clamp_typical row. With neither the
slope path nor the hold, only the guard fires the stage, and it gives 3.42 V at
tt (sign-off run on commit dc5b458). The planted fault `tests/faults/rbody_short.patch` types Rbody
a decade short in the discharge leaf's schematic. The layout and every row on
the extracted clamp are unchanged, but the model fitted from the leaves peaks
higher on the 13 V pulse, and model_agreement fails by 19.2 to 36.5 % over the
five corners (3.38 V against 2.60 V at tt, same run). The planted fault `tests/faults/guard_stack_short.patch` draws the lower
guard pfet's drain metal up into its own tap row, in the layout and in the
schematic, so that the stack is one pfet short. The guard then fires at 2.20 to
2.31 V over the five corners, and guard_level (at least 2.5 V) fails (same
run).

## Run time

The whole CI run on a clean clone of commit ec9670c, in a fresh virtual
environment with an empty HOME, took 574 s with `-j 8` on 8 cores, for the
README's main command first and then `make check`. The sign-off of the drawn
clamp took about 20 s, that of the drawn 5 V clamp about 15 s, the two
abutment tests about 35 s each, arlclamp's rows 278 s and its three faults
about 50 s, and arlclamp5v's rows, on its extraction, 143 s, most of it the
model5v bench. The times of the benches below are
from the runs on commits afe713e and 57d6c5c, and those of the level, hbm and
inductive5v benches from the run on commit e68a3f7. The times are ngspice's analysis time at ff_hot, and for the power-gate
and model benches the wall clock of their run folder.

| Bench | Runs in CI | Time at ff_hot |
|---|---|---|
| tlp | 5, and 1 for the README's main command | 5.8 s |
| trigger | 5 + 5 in the layout configuration | 0.7 s |
| ramp | 5 | 6.5 s |
| powergate | 5 + 20 mismatch | 44 s |
| latchon | 5 | 4.6 s |
| latchon_switch (run on commit dc5b458) | 10 | 4.3 to 4.4 s |
| leakage | 2 | 1.0 s |
| stress | 15 | 4.0 to 4.7 s |
| release | 5 | 2.5 s |
| reverse (to 300 ns) | 5 | 6.8 s |
| ramp_fast | 5 | 6.7 s |
| inductive | 5 | 3.1 s |
| ontime | 10 | 19.1 to 19.4 s each |
| level (0 to 6 V in 10 us) | 5 | 6.9 s |
| hbm (to 1.5 us on a 0.1 ns step) | 5 | 11.0 s |
| symbol (13 V pulse for 30 ns, abutment configuration) | 5 | 0.5 s |
| model (characterisation decks, then the model and the extracted clamp on the 13 V pulse) | 5 | 45 s |
| faults body_to_vss (tlp at tt), rbody_short (model at five corners) and guard_stack_short (level at five corners) | 11 | 52 s for the three in the faults check |
| faults no_dnwell (LVS) and edge_outline (DRC of the abutment) | 2 | 4 s and 15 s |
| arlclamp5v: tlp5v, the 18 V pulse (commit 57d6c5c, extracted) | 5 | 3.6 s |
| arlclamp5v: trigger5v | 5 + 5 in the layout configuration | 0.6 s |
| arlclamp5v: ramp5v and ramp_fast5v | 5 + 5 | 3.0 s and 3.0 s |
| arlclamp5v: powergate5v | 5 + 20 mismatch | 21 s |
| arlclamp5v: latchon5v | 5 | 2.3 s |
| arlclamp5v: leakage5v | 2 | 0.4 s |
| arlclamp5v: reverse5v (to 300 ns) | 5 | 3.0 s |
| arlclamp5v: hold5v | 2 | 0.6 s |
| arlclamp5v: inductive5v | 5 | 0.9 s |
| arlclamp5v faults: no_hold_shunt5v (latchon5v) and thin_mn5v (`make oxide5v`) | 5 + 1 | 10 s for both in the faults check |

## Simulation settings

Every run uses gear integration and a gmin of 1e-10 S. The trapezoidal rule rings
at the forward-biased body in hold, and a clamp with no hold stops ngspice with
the default gmin. The larger gmin sits across every junction, so it makes the
leakage figures pessimistic (21.9 nA at tt against 5.33 nA with the default gmin
on the extracted clamp). The leakage_gmin bench runs the same stimulus with its
own `.options gmin=1e-12`, which ngspice applies over the configuration's line.
Standby leakage is taken from a settled transient (the last 1 us of 5 us), never
from an operating point.
