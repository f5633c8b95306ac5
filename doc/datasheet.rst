arlclamp datasheet
==================

arlclamp is a power-rail ESD clamp for the 1.8 V supply of SKY130 (sky130A). You
place it between VDD and VSS of a core domain, where it holds a 200 mA discharge
on an unpowered rail at or below 3.0 V and leaks a few nanoamperes in standby.
It does not fire on a 20 ns supply ramp or on repeated power-gate edges, so it
suits power-gated domains with a small standby budget, where an RC-timed clamp
would fire on the switch-on edges.

The clamp is a BigFET whose body sits in an isolated p-well over deep n-well and
is not tied to VSS. A fast positive edge on VDD couples into that body through
the BigFET's drain-body junction, the tub junction and four drawn n+/p-well
diodes. The body turns on Mn, which pulls the net pgate low, and Mp then drives
the BigFET gate to VDD. Once the clamp conducts, the BigFET's impact-ionisation
current flows out through Rbody and keeps the body up, so the stage stays on
until the stress falls below the release voltage. A diode-connected nfet (Mnd)
and Rbody discharge the body afterwards. There is no RC timer, so the on-time
follows the stress and not a time constant. A guard fires the stage whenever
VDD passes about 3 V, so that a slow, weak or decaying stress is bounded too
(see `The ceiling`_). A drawn p+/n-well diode
from VSS to VDD carries a reversed pulse, because the isolated p-well leaves the
BigFET no body diode.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 50 24

   * - Pin
     - Type
     - Description
     - Layout
   * - VDD
     - supply
     - Rail of the protected domain. The clamp conducts from VDD to VSS.
     - label on metal3
   * - VSS
     - ground
     - Ground rail of the domain.
     - label on metal4

The subcircuit is ``.subckt arlclamp VDD VSS``. The internal nets ``gate``,
``body`` and ``pgate`` are labelled in the layout (gate and pgate on metal2,
body on metal1) so that the extraction keeps their names, but they are not pins
and you must connect nothing to them.

Operating conditions and ratings
--------------------------------

The clamp is characterised over the following conditions. The figures that
limit them come from ``signoff run signoff/arlclamp.toml`` on commit dc5b458
(extracted clamp) unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Source
   * - Supply VDD
     - 1.62 to 1.98 V
     - the specification, corners ss_cold and ss_hot (1.62 V), tt (1.8 V),
       ff_hot and ff_cold (1.98 V)
   * - Temperature
     - -40 to 85 C
     - the specification, corners ss_cold and ff_cold (-40 C), ss_hot and
       ff_hot (85 C)
   * - Supply ramp from 0 to 1.98 V
     - 20 ns or slower
     - ramp row, at most 0.227 mA. A 10 ns ramp stays at or below 0.483 mA at
       the five corners (ramp_fast row)
   * - Power switch edge into 200 pF, 10 to 90 %
     - 8.9 ns or slower
     - shortest swept switch edge under 1 mA at every corner, 20 ohm into
       200 pF (``make rise`` on commit dc5b458, see `Rise time`_)
   * - Power-gate edges
     - 20 ns edges, 1 us apart
     - powergate row, at most 0.197 mA over ten edges and 20 mismatch samples
   * - Domain capacitance
     - 200 pF
     - every bench. Other values were not simulated
   * - Stiff supply after a trigger
     - below 2.30 V
     - lowest release voltage of the five corners (hold bench at ff_cold,
       extracted). A stiff supply above it keeps a triggered clamp on. At
       ss_cold a stiff rail held near 4 V or more and then brought back to
       the supply can leave the clamp on, fully on for tens of microseconds
       once the rail was held at 5 V or more (see `The ceiling`_)
   * - Slow supply, any slope
     - below 2.5 V
     - guard_level row: the guard fires the clamp at 2.98 V at the lowest
       (level bench at ss_cold, extracted), so a supply held above 2.5 V,
       ringing included, is outside the window

No absolute maximum rating has been established. No run took the clamp to
failure, no silicon has been measured, and snapback is not modelled. As the
specification sets, the stress stays below junction breakdown, so the
simulations say nothing about the BigFET's behaviour beyond it. The stresses
that were simulated and the clamp's response are listed below, from the same
run.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Stress on the unpowered rail
     - Response over the five corners
     - Row
   * - 13 V through 50 ohm, 2 ns rise, 100 ns flat (about 200 mA)
     - peak VDD 2.46 to 2.87 V
     - clamp
   * - 9 V through 50 ohm
     - peak VDD 2.63 to 2.85 V
     - ceiling_stress, stress_low
   * - 4 and 6 V through 50 ohm
     - peak VDD 2.77 to 3.54 V, relaxing under the hold's floor (see `The ceiling`_)
     - ceiling_stress, stress_low
   * - 0 to 6 V in 10 us through 1 kohm
     - fires at 2.98 to 3.44 V, highest VDD 3.25 to 3.59 V
     - guard_level, ceiling_level
   * - -13 V through 50 ohm
     - lowest VDD -1.30 V (ss_cold and ff_cold), with the reverse diode's
       contacts and n-well spreading (1.05 ohm)
     - reverse
   * - 100 pF at 300 V through 1.5 kohm
     - peak VDD 3.38 to 3.66 V over 1.5 us, VDD at 1.5 us 2.25 to 3.06 V
     - ceiling_hbm, hbm_end (stretch)

On a powered rail the first edge of the same pulse passes 3.0 V before the
clamp fires, at every corner (3.26 to 3.64 V with the rail held at its supply
through the pulse's source or through 0.5 ohm and 50 nH, tlp deck so changed,
extracted clamp of commit dc5b458).

The figures of the 9, 6 and 4 V pulses, the slow rise and the HBM discharge are
from the same run on commit dc5b458 (extracted clamp with its guard, tub and
straps). Higher HBM levels, the machine model and CDM were not simulated.

Electrical characteristics
--------------------------

The table below is from ``signoff run signoff/arlclamp.toml`` on commit
dc5b458. It simulates the extracted clamp at tt, ss_cold,
ff_hot, ss_hot and ff_cold, with the kit's tub junction and the drawn straps,
and 20 fixed-seed mismatch samples at tt on the power-gate row.

.. include:: electrical.rst

The trigger row drives its 4 V edge through 1 ohm. A source of a few ohms
delays the gate past 4 ns at ss_hot (3.62 ns through 2 ohm and 4.26 ns through
5 ohm, trigger deck so changed, extracted clamp of commit dc5b458).

.. figure:: peak_current_corners.png
   :width: 600

   Peak clamp current on the 20 ns and 10 ns supply ramps and on ten power-gate
   edges at each corner, against the 1 mA limit (signoff run on commit dc5b458, extracted clamp).

.. figure:: peak_current_mismatch.png
   :width: 600

   Peak clamp current over ten power-gate edges for each of the 20 mismatch
   samples at tt, against the 1 mA limit (signoff run on commit dc5b458, extracted clamp).

The characterisation benches give the hold of the extracted clamp and the
leakage with the simulator's default gmin (``make char`` on commit dc5b458).
Every CI figure carries a gmin of 1e-10 S across each junction, so the leakage
rows above are pessimistic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
     - Bench
   * - On-voltage at 200 mA, gate at VDD
     - 2.57 V
     - 2.52 V
     - 2.64 V
     - 2.85 V
     - 2.42 V
     - hold
   * - Release voltage
     - 2.39 V
     - 2.36 V
     - 2.39 V
     - 2.53 V
     - 2.30 V
     - hold
   * - Standby current at the corner's supply, default gmin, 3 to 4 us after a 1 us ramp
     - 7.51 nA
     - 12.7 nA
     - 1936 nA
     - 14.2 nA
     - 4.10 nA
     - leakage_gmin
   * - Clamp current reaches 200 mA in the 13 V pulse
     - 6.50 ns
     - 6.36 ns
     - 6.94 ns
     - 6.50 ns
     - 7.30 ns
     - tlp (sign-off run)

Of the standby current the guard draws 0.34 nA at 1.98 V at ss_cold and 34 nA
at ff_hot (guard_elements bench).

Rise time
---------

The clamp must stay off while its domain powers up, so the rail's rise time has
a lower bound. ``make rise`` runs the ramp bench on the extracted clamp with its
tub and straps at the five corners, with two kinds of edge from 0 to 1.98 V into
the 200 pF domain. Linear ramps of 2 to 50 ns come through 1 ohm, and a 0.1 ns
step comes through 5 to 100 ohm, which is the RC edge of a power switch. Each run
measures the peak clamp current and the 10 to 90 % rise time of VDD.

.. figure:: rise_time.png
   :width: 600

   Peak clamp current against the 10 to 90 % rise time of VDD, linear ramps
   and switch steps at each corner, against the 1 mA limit (``make rise`` on
   commit dc5b458, extracted clamp with its guard,
   tub and straps, five corners).

.. include:: rise_time.rst

Where the stage does not fire, the peak is the displacement current of the
clamp's own capacitance, at most 0.91 mA on the swept edges that stay under
1 mA. It passes 1 mA without firing on the steepest edges, the 14 ohm switch
step (1.03 to 1.18 mA at four corners), the 10 ohm step at ss_cold and ff_cold
(1.54 and 1.44 mA) and, at ss_hot, the 2 and 3 ns ramps and the 5 to 10 ohm
steps (up to 3.2 mA). Where the stage fires, the peak jumps to
between 6 and 146 mA.

To size a power switch, take the bound of every corner. The edge into the
domain must rise from 10 to 90 % in 8.9 ns or more, which for an RC edge (2.2
RC) and 200 pF is a switch resistance of 20 ohm or more. A 14 ohm switch (6.2
ns) draws just over 1 mA at four corners and fires the clamp at ff_hot with 21
mA, so the true bound lies between the two. A linear ramp is safe from 10 ns
(8.0 ns from 10 to 90 %) at every corner, and ff_hot sets that bound, because
there the 7 ns ramp fires the clamp (112 mA). An RC edge is steepest at its
start, where its slope is 2.75 times its average from 10 to 90 %, but the body
follows the rail through a time constant of about 2 ns, so the runs show a
switch edge nearly as safe as a linear ramp of the same 10 to 90 % rise time
(8.9 ns and 8.0 ns at ff_hot). Other domain capacitances were not simulated.

The ceiling
-----------

The slope path fires the clamp only on fast edges, and the hold keeps it on
only while the discharge delivers more than its floor of about 75 mA at the
release voltage. A guard bounds everything else. It fires the stage once VDD
passes its level, whatever the slope. It adds no path to the hold, so under a
weak source the rail relaxes between the release voltage and the guard's
level. It can delay the release, because its sense node drains slowly at
-40 C: after a stiff rail held well above the level, the stage can stay partly
on at ss_cold once the rail is back at its supply (see below).

The guard is two diode-connected thick-oxide pfets (W 0.42, L 8 um, each in an
n-well of its own with the body on its source) that feed a sense node. Two
native nfets in series with their gates on VSS load that node, and a
thick-oxide nfet (MG, two fingers of 1 um at L 0.5 um) on it pulls pgate, the
node that Mn pulls on a fast edge. The native load sinks well under a
nanoampere at ss_cold and about 0.3 uA at ff_hot, so it grows at the corners
where the pfets' drop shrinks, and the level moves by only 0.46 V over the
five corners. MG is of thick oxide because its turn-on is steeper at -40 C than a
thin device's. At ss_cold it draws about 0.5 uA at 0.9 V on the sense node,
which a switch-on can leave there for microseconds, and it fires the stage
near 1.25 V. The guard adds 34 nA at 1.98 V and 85 C (ff).
It draws no diode, so it adds no junction to the copies at rs = 0, and its
devices' junctions are those of the kit's MOS models.

The window that the guard must fit is set by the supply and by the oxide of the
1.8 V devices:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Bound
     - Value
     - Row
   * - Must not fire at, slow supply (the top of the supply range and 0.5 V of ringing)
     - 2.5 V
     - guard_level
   * - Must have fired by, slow rise and fast stresses (9.6 MV/cm across the 4.15 nm oxide)
     - 4.0 V
     - ceiling_level, ceiling_hbm, ceiling_stress
   * - Stretch ceiling, the specification's clamp level
     - 3.0 V
     - ceiling_level_stretch, ceiling_hbm_stretch, stress_low

The benches below ran on the drawn clamp with its guard, tub and straps
(``signoff run`` on commit dc5b458, extracted clamp). The level bench raises VDD
from 0 to 6 V in 10 us through 1 kohm into the 200 pF rail, slowly enough that
the slope path cannot fire, and the level is the VDD at which the clamp current
first passes 1 mA. The hbm bench discharges 100 pF from 300 V through 1.5 kohm
(200 mA peak) and runs to 1.5 us on a 0.1 ns step, tail included. The stress
bench drives 50 ohm pulses with 2 ns edges and 100 ns flat. The ring is the
highest VDD from 1.1 us on the inductive bench, 0.09 us after its event ends,
on its 1 ns step (4 V for 10 ns on a rail at the corner's own supply, fed
through 0.5 ohm and 50 nH).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - Guard level (level bench, at least 2.5 V)
     - 3.21 V
     - 2.98 V
     - 3.44 V
     - 3.22 V
     - 3.22 V
   * - Highest VDD, level bench (at most 4.0 V)
     - 3.48 V
     - 3.25 V
     - 3.59 V
     - 3.50 V
     - 3.45 V
   * - Peak VDD over 1.5 us, 300 V HBM (at most 4.0 V)
     - 3.61 V
     - 3.38 V
     - 3.66 V
     - 3.64 V
     - 3.46 V
   * - VDD 1.5 us into the HBM discharge (stretch row hbm_end, at most 3.0 V)
     - 2.25 V
     - 2.73 V
     - 2.98 V
     - 2.65 V
     - 3.06 V
   * - Peak VDD, 4 V through 50 ohm (at most 4.0 V)
     - 3.09 V
     - 3.19 V
     - 3.54 V
     - 3.20 V
     - 2.91 V
   * - Peak VDD, 6 V through 50 ohm (at most 4.0 V)
     - 3.22 V
     - 3.35 V
     - 2.77 V
     - 3.34 V
     - 3.05 V
   * - Peak VDD, 9 V through 50 ohm (at most 4.0 V)
     - 2.70 V
     - 2.76 V
     - 2.63 V
     - 2.85 V
     - 2.65 V
   * - Ring after release, inductive bench
     - 2.49 V
     - 2.31 V
     - 2.63 V
     - 2.42 V
     - 2.50 V

From the moment the clamp lets go (gate below 0.9 V), on a 0.1 ns step, the
first swings of that ring reach 2.62 to 3.09 V at each corner's own supply and
2.50 to 3.17 V on a 1.98 V rail (inductive deck so changed, extracted clamp of
commit dc5b458). They stay under the guard's level at the five corners, by
0.04 V at the closest (tt on 1.98 V, 3.17 V against 3.21 V), so a guard whose
level sits lower can fire on them. The clamp current at the end of the
inductive bench is 0.02 to 1.96 uA. The 4 and 6 V pulses through 50
ohm now peak at 2.77 to 3.54 V instead of their source voltage, but they stay
above the stretch ceiling of 3.0 V at most corners, because the level itself
spreads from 2.98 to 3.44 V and the rail overshoots it by up to 0.3 V while the
stage turns on. You must therefore expect the circuits of the domain to see up
to 3.7 V under a weak or decaying source at the five corners. At slow nfets,
fast pfets and 85 C the level bench passes 4.0 V (the clamp fires at 4.07 V
and the rail peaks at 4.19 V, level bench at sf, 85 C, res and cap high,
``signoff sim`` on commit dc5b458, extracted). The stress_low row stays on the
pending list with that best figure.

.. figure:: hbm_discharge.png
   :width: 600

   VDD and clamp current through a 300 V HBM discharge at ss_cold, before the
   guard (commit 8ee6659) and with it (commit dc5b458), on the hbm bench with the
   extracted clamp, its tub and straps (``signoff sim``). Without the guard the
   clamp lets go about 0.1 us in, and the rail climbs to the drain junction's
   breakdown near 10.5 V again and again. With it the rail relaxes under 3.4 V
   while the guard refires the clamp, and after the last refiring, near 0.7 us,
   it stays below the guard's level.

The element was chosen by a hand check on the binding pair: at most 50 nA of
added leakage at 1.98 V at ff_hot, no firing at 2.5 V there, and firing by the
ceiling less the slope times the firing delay at ss_cold (4.0 V less 0.4 V/ns
times 2 ns, 3.2 V). The guard_elements bench (``make char`` on commit dc5b458,
schematic leaves) gives each kind of element from VDD to VSS,
and the guard on a copy of the stage with the body held at VSS:

.. list-table::
   :header-rows: 1

   * - Element
     - 1.98 V, ff_hot
     - 2.5 V, ff_hot
     - 3.2 V, ss_cold
   * - Two thick-oxide pfets, W 0.42, L 8 um
     - 35 nA
     - 166 nA
     - 298 nA
   * - Three thin-oxide pfets, W 1, L 1 um
     - 10 nA
     - 145 nA
     - 84 nA
   * - Five n+/p-well diodes of 1 um2, each in its own isolated p-well
     - 41 nA
     - 561 nA
     - 8.6 nA
   * - The guard (MG's current through Rn included)
     - 34 nA
     - 146 nA
     - 539 uA (fired)

No element alone passes: each draws less at 3.2 V at ss_cold than at 2.5 V at
ff_hot, or within a factor of two of it, while the stage needs about 40 uA on
pgate to fire. The guard turns the thick-oxide pair's current into a voltage on
the sense node against the native load, whose sink has the opposite corner
spread, and MG supplies the gain: the sense node sits at 0.07 V at 2.5 V at
ff_hot and at 1.32 V at 3.2 V at ss_cold. On the same bench the stage drives
the BigFET gate past 0.6 V at 3.22, 3.15, 3.49, 3.23 and 3.23 V (tt, ss_cold,
ff_hot, ss_hot, ff_cold). Diode strings of p+ in n-well were left out, since
their vertical PNP leaks into the substrate.

The sense node follows a fast power-up through the pfets' capacitance. The
10 ns ramp to 1.98 V lifts it to 0.66 to 0.89 V over the five corners
(ramp_fast deck with the sense node saved, extracted clamp of commit dc5b458),
against about 1.25 V to fire at ss_cold. At -40 C the natives take
microseconds to pull the node back down. 0.5 us after a switch-on to 1.98 V
in 20 ns it still sits at 0.89 V at ss_cold, where MG then draws 0.69 uA
through Rn, and a 4 V transient at that moment leaves 1.97 uA (latchon_switch
deck with the sense node saved, same run). The clamp lets go of the transient
within 0.023 us at every corner (latchon_switch row).

After a stress the node drains the same way. 2 us after a triggered clamp's
rail is lowered from 3 V to 1.98 V, the clamp draws 1.37 uA at ss_cold
(release_slow, at most 10 uA) with the BigFET off. A stiff rail held well above
the level charges the node further, and at ss_cold the stage then stays partly
on after the rail is back at its supply:

.. list-table::
   :header-rows: 1

   * - Rail held for 100 ns, then lowered over 1 us
     - to 1.8 V
     - to 1.98 V
   * - 3.5 V
     - 1.23 uA
     - 4.74 uA
   * - 4.0 V
     - 11.8 uA
     - 22.6 uA
   * - 4.5 V
     - 59.1 uA
     - 10.2 mA

These are the mean clamp currents from 1.9 to 2.9 us after the fall at ss_cold,
while they still fall (release deck with those levels, extracted clamp of commit
dc5b458). At tt, ss_hot, ff_hot and ff_cold the same cases leave 2 uA at most.
No row covers them. Held at 5 V or more, the rail leaves the BigFET fully on
for tens of microseconds after it is back at its supply. If your supply can
hold the rail near 4 V or more at -40 C, expect the clamp to draw from it, up
to its full current, for tens of microseconds after the rail is back at its
supply.

The floor of the hold is unchanged with the guard in place. A discharge that
delivers less than about 75 mA at the release voltage still cannot keep the
clamp on, so the clamp relaxes: the guard fires it, it pulls the rail below the
release voltage, lets go, and the source recharges the rail to the guard's
level. At 4 V through 50 ohm the clamp current from 50 to 100 ns peaks at 214
to 291 mA with a mean of 28 to 38 mA over the five corners (stress bench,
signoff run on commit dc5b458).

Placement
---------

Place the clamp close to the circuits it protects, with wide VDD and VSS
connections to its metal3 and metal4 planes. The 3.0 V limit holds at the
clamp's terminals, and every ohm of rail between a protected circuit and the
clamp adds 0.2 V at 200 mA.

The clamp's own straps and contacts are in every figure above: 0.567 ohm from
VDD to the BigFET's drains and 0.563 ohm from its sources to VSS, counted by
``layout/straps.py`` from the GDS. The 13 V pulse peaks at 2.87 V at ss_hot,
which leaves 0.13 V for your rail, or about 0.6 ohm of VDD and VSS together at
200 mA. At the other corners it leaves 0.31 to 0.54 V. Keep the rail from each
protected circuit to the clamp as far below 0.6 ohm as you can.

One clamp holds the 200 mA of the specification's 13 V, 50 ohm pulse. The
300 V HBM source can deliver no more than 200 mA through its 1.5 kohm. Use at
least one clamp in each power-gated domain. Several clamps in parallel, the
share of current between them, and bus resistance between clamps were not
simulated, so no spacing rule or current rating for a group of clamps is given.

The cell contains deep n-well, ringed by the VDD n-well, so the kit's deep
n-well rules apply to what you place beside it. Place it by its LEF abstract
(``build/layout/arlclamp_core.lef``, written by ``make layout``), whose outline
of 77.74 um by 51.68 um holds that keep-out, and connect VDD on metal3 and VSS
on metal4, where the strap figures end. Leave the BODY pin open. Two clamps
abutted at their outlines inside rows of the kit's standard cells pass DRC in
Magic's full rules and the kit's KLayout deck (``signoff run
signoff/arlclamp_abut.toml``, CI run). The xschem symbol ``xschem/arlclamp.sym``
simulates with the top level and gives the drawn cell with BODY inside as its
LVS netlist.

Drawn area
----------

.. figure:: layout.png
   :width: 600

   The clamp as drawn by ``make layout`` (``doc/layout.png``, made by ``make
   picture``).

The clamp is one cell of 74.19 um by 48.95 um, a drawn area of 3632 um2 as
sign-off measures it. The BigFET's 64 fingers lie in one row, in seven groups
of 10, 9, 9, 9, 9, 9 and 9 fingers between p+ tap stripes that tie the isolated
p-well. The four coupling diodes (6 um by 12.5 um) share that p-well above the
BigFET. The seven reverse diode stripes (70 um by 1.5 um, p+ at VSS, n+ taps
on both sides) lie in the VDD n-well above the tub and span the cell's width.
The control stage, Mnd and the three res_high_po resistors sit to the left, and
the guard above them under the VDD metal3, inside the same outline: its
thick-oxide pfets one over the other, each in an n-well of its own with a row
of n+ taps, then MG, a thick-oxide nfet of two fingers, and the two native
nfets in their rings. VDD is carried in metal3 and VSS in metal4 over the whole cell. ``signoff
run signoff/arlclamp_layout.toml`` finds zero errors in Magic's full rules and
in the kit's KLayout deck, and an LVS match against ``build/arlclamp_core.spice``.

Behavioural model
-----------------

.. include:: model.rst

Records
-------

.. include:: records.rst

Verification summary
--------------------

The following was run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What it covers
   * - ``signoff run signoff/arlclamp.toml`` (CI)
     - every row on the extracted clamp with the kit's tub junction and the
       drawn straps at tt, ss_cold, ff_hot, ss_hot and ff_cold, 20 fixed-seed
       mismatch samples at tt on the power-gate row, the model bench (leaf
       characterisation, fit, and the model against the extracted clamp) at the
       five corners, and the planted faults body_to_vss, which fails
       clamp_typical, rbody_short, which fails model_agreement, and
       guard_stack_short, which fails guard_level
   * - ``signoff run signoff/arlclamp_layout.toml`` (CI)
     - Magic's full design rules, the kit's KLayout design rules, LVS with
       Netgen, the trigger row on the extraction at the five corners, and the
       planted fault no_dnwell, which LVS catches
   * - ``make char``
     - body current of one finger, on-voltage and release voltage, hold loop
       gain at the 13 V hold point, and leakage with the default gmin, at the
       five corners (the hold and leakage figures above were run with
       ``signoff sim``, which runs the same benches)
   * - ``make straps``
     - strap and contact resistance from the drawn cuts, and the 13 V pulse
       at every corner
   * - ``make records``
     - the model's TLP I-V from 2 to 15 V in both polarities, its mis-trigger
       threshold against rise time and its leakage from -40 to 85 C at tt, each
       checked against the extracted clamp with its tub and straps at three
       points, and the level bench on both (run on commit dc5b458,
       ``doc/records.rst``)
   * - ``make rise``
     - peak clamp current and VDD rise time on the extracted clamp with its
       tub and straps at the five corners, for linear ramps of 2 to 50 ns
       through 1 ohm and 0.1 ns steps through 5 to 100 ohm into 200 pF
       (`Rise time`_ on commit dc5b458, ``doc/rise_time5v.rst`` on commit
       85e6a83)
   * - ``make crossings``
     - every bench once on the extracted clamp with its tub and straps at
       ff 85 C 1.62 V, tt with passives low and high, and ff and ss at -40 C
       with passives high (``doc/crossings.rst``)

The following was not run, or is not met:

* Snapback and junction breakdown are not modelled, and no silicon has been
  measured.
* The resistive extraction is not in CI. On the present drawing it keeps the
  body apart but gives 2900 resistors, and the 13 V pulse on it stopped or ran
  past 15 minutes, so the straps are computed from the drawn cuts and split out
  of the capacitance-only extraction in every bench.
* The n-well's spreading under the reverse diode is a computed figure (0.82
  ohm at the kit's high n-well resistance, never below the kit's own series
  resistance per um2), not an extraction. The pinching of the n-well under the
  p+ is not in it, since the kit gives no figure for it.
* Several clamps in parallel, bus resistance between clamps, domain
  capacitance other than 200 pF, HBM levels above 300 V, the machine model and
  CDM were not simulated.
* The crossings were run once on the 64-finger clamp with its guard, tub and
  straps (``make crossings`` on commit dc5b458). ``doc/crossings.rst`` lists
  which benches ran at each crossing and which were not run.
* The stress_low row is unmet with its best figure of 3.54 V and is on the
  pending list. The stretch rows ceiling_level_stretch and ceiling_hbm_stretch
  are unmet at every corner, and the stretch row hbm_end is unmet at ff_cold
  (3.06 V). At 1.5 us the rail is still relaxing below the guard's level, so
  the hbm_end figure is not a settled value. It moves with the time step
  (3.06 V at ff_cold on the deck's 0.1 ns step, 3.36 V at ff_hot on 0.2 ns and
  3.14 V at tt on 0.05 ns, hbm deck so changed, extracted clamp of commit
  dc5b458) while the peak over the run agrees within 0.2 %.
* The model is compared with the extracted clamp on the 13 V pulse in CI, and
  on three points of each record and on the level bench by ``make records``.
  Its other figures are not held to a limit.

Porting record
--------------

The circuit is carried from a 65 nm, 1.2 V clamp, described in "A power-rail
ESD clamp circuit with an equivalent capacitance-coupling detection mechanism
and high area efficiency". Each change is listed below with its reason. The
origin's figures are from the section named in each row, and this design's from
the schematics and the runs named.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Item
     - Origin
     - arlclamp
     - Reason
   * - Process and supply
     - 65 nm CMOS at 1.2 V (Section I)
     - SKY130 (sky130A), nfet_01v8 and pfet_01v8, supply 1.62 to 1.98 V,
       -40 to 85 C
     - The target process and the 1.8 V core supply.
   * - BigFET body
     - the p-substrate, biased to VSS through the substrate resistance by p+
       pickups elsewhere (Section II.A)
     - an isolated p-well over deep n-well, tied by p+ stripes between the
       six finger groups and not to VSS
     - An nfet_01v8 in the substrate would have its body tied to VSS, so the
       coupling could not lift it. The stripes let the whole p-well rise
       evenly.
   * - Body resistance
     - the parasitic substrate resistance Rsub, much smaller than Mnd
       (Section III.B)
     - Rbody, res_high_po 1 um by 11 um, about 4 kohm (3.4 kohm at res low,
       4.4 kohm at res high)
     - The isolated p-well has no substrate path, so the resistance is drawn.
       It sets the body time constant with the coupling (about 2 ns) and turns
       the BigFET's body current into the hold voltage.
   * - BigFET size
     - 2000 um at L = 100 nm (Sections II.B and III)
     - 64 fingers of 4 um (256 um) at L = 0.2 um
     - L = 0.2 um with 4 um fingers (bin nshort_model.23) gives body current
       at every corner, where L = 0.18 um with 10 um fingers gives none at
       ff_hot (isub bench). The width holds the 13 V pulse at 2.87 V at ss_hot
       with the kit's tub and the drawn straps, where 57 fingers gave 3.10 V,
       and keeps the release voltage at least 2.1 V at ff_hot and ff_cold
       (2.39 and 2.30 V, hold bench, extracted).
   * - Coupling capacitance
     - the BigFET's drain-body junction and the body to n-well guard ring
       junction, with no capacitor drawn (Section II.A)
     - the same two junctions (the tub is 900 um2 over deep n-well, with the
       kit's junction) and four drawn n+/p-well diodes (diode_pw2nd_05v5) of
       6 um by 12.5 um, 300 um2 and about 405 fF at 0 V
     - The BigFET is 256 um wide (64 fingers of 4 um) against 2000 um, so its
       own junctions are smaller. The diodes set Rbody x Cc near 2 ns, so the
       gate passes 0.9 V 2.07 to 3.41 ns into a 4 V, 5 ns edge while a 20 ns
       supply ramp draws at most 0.227 mA (signoff run on commit dc5b458).
   * - Body discharge Mnd
     - diode-connected nMOS of 12 um or 60 um, with the same trigger voltage
       of about 2.9 V for both because Rsub dominates (Sections II.B and III.B)
     - nfet_01v8, 1 um by 1 um
     - It clamps the body below about 0.7 V when it is not held and pulls it to
       VSS after a stress. As in the origin, the resistor sets the time
       constant, so Mnd is kept long and narrow to add little capacitance and
       leakage.
   * - Reverse diode
     - none drawn. The body is the substrate at VSS, and its junction with the
       drain lies from VSS to VDD (Section II.A)
     - seven diode_pd2nw_05v5 stripes of 70 um by 1.5 um (105 um2 each) in one
       array above the tub, p+ at VSS in the VDD n-well, n+ taps on both sides
       of each stripe
     - The isolated p-well leaves the BigFET no body diode. Without the diode a
       -13 V pulse through 50 ohm took VDD to -5.42 V at tt (reverse bench,
       schematic). The stripes are 1.5 um wide because there the n-well's
       spreading out to the taps equals the kit's own series resistance per
       um2, and the path to the pins is 1.05 ohm in all.
   * - Mn
     - listed in Table 1 (Section II.B)
     - nfet_01v8, 4 fingers of 5 um at L = 0.15 um
     - It pulls pgate well below VDD - \|Vtp\| against Rn once the body passes
       about 0.6 V.
   * - Rn
     - listed in Table 1 (Section II.B)
     - res_high_po 1 um by 60 um, about 20 kohm
     - It holds Mp off at rest. Rn x C(pgate) near 1 ns keeps the pgate lag
       under 0.1 V on a 20 ns supply ramp.
   * - Mp
     - listed in Table 1 (Section II.B)
     - pfet_01v8, 12 fingers of 5 um at L = 0.15 um
     - It drives the BigFET gate (about 0.6 pF) past 0.9 V within 1 ns of Mn
       turning on and holds it near VDD against Rp. 60 um keeps the first edge
       of the 13 V pulse under 3.0 V at ss_hot with 64 fingers.
   * - Rp
     - listed in Table 1 (Section II.B)
     - res_high_po 1 um by 12 um, about 4.3 kohm
     - It holds the gate at VSS at rest. Rp x C(gate) stays near 2 ns, so the
       clamp lets go within 4.0 to 8.7 ns of the end of a 4 V event (ontime
       row, signoff run on commit dc5b458).
       A slow gate (Rp near 39 kohm) fired on a 10 ns ramp and oscillated on an
       inductive supply (``doc/design_review.rst``, case 10).
   * - Hold window
     - holding voltage about 2.11 V (DC curve tracer) against a 1.2 V supply
       (Section III.B)
     - release voltage 2.30 to 2.53 V and on-voltage at 200 mA 2.42 to 2.85 V
       (hold bench, extracted, ``make char`` on commit dc5b458), inside a
       window of 2.1 to 3.0 V against a 1.98 V supply
     - The release voltage must stay above the highest supply so that a
       powered rail cannot hold the clamp on, and the on-voltage at 200 mA at
       or below 3.0 V. The margin above the supply falls from 0.91 V in the
       origin to 0.32 V here.
   * - Guard
     - none. The clamp fires only by the coupling detection on a fast edge
       and holds by the body current (Sections II.A and II.B)
     - two thick-oxide pfets (pfet_g5v0d10v5, W 0.42, L 8 um) into two native
       nfets (nfet_03v3_nvt, W 0.42, L 0.9 um), and an nfet_g5v0d10v5 of two
       fingers of 1 um, L 0.5 um, on the sense node that pulls pgate
     - Without it a discharge that decays through the hold's floor, or never
       reaches it, charged the rail to the drain junction's breakdown (10.5 V
       on the 300 V HBM tail at ss_cold, extracted). The guard fires the stage
       at 2.98 to 3.44 V whatever the slope and adds no path to the hold, but
       at ss_cold it can keep the stage on after a stiff rail held near 4 V or
       more, fully on after 5 V or more (see `The ceiling`_).
   * - Trigger test
     - 4 V with 10 ns rise, gate at VDD in about 4 ns (Section II.B)
     - 4 V with 5 ns rise through 1 ohm, gate past 0.9 V within 4 ns (trigger
       row)
     - The specification's row, with the faster edge.
   * - Power-on test
     - 1.2 V with 20 ns rise (Section III.C)
     - 0 to 1.98 V in 20 ns and in 10 ns, and ten power-gate edges
     - The specification's rows and the project's margin on the faster ramp.

The device sizes of the origin's controlling stage (Mn, Mp, Rn and Rp) are in
its Table 1, whose figures were not available to this record, so none is
quoted.

arlclamp5v, the 5 V clamp
-------------------------

arlclamp5v is the same clamp for a 4.5 to 5.5 V rail, built of the kit's
thick-oxide g5v0d10v5 devices (gate rated 5.5 V, drain 10.5 V). It holds a
200 mA discharge on an unpowered rail at or below 8.0 V and lets go at least 0.3 V above 5.5 V.
Its rows are the project's own, set by analogy with arlclamp's
(``signoff/arlclamp5v.toml``); the characterisation that chose its devices is
in ``doc/arlclamp5v.rst``. Unless a line names another run, the figures below
are from the CI run on a clean clone of commit 57d6c5c, on the extracted clamp
with the kit's tub junction and the drawn straps.

Pins of arlclamp5v
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 14 50 24

   * - Pin
     - Type
     - Description
     - Layout
   * - VDD
     - supply
     - The 5 V rail. The clamp conducts from VDD to VSS.
     - label on metal3
   * - VSS
     - ground
     - Ground rail of the domain.
     - label on metal4

The subcircuit is ``.subckt arlclamp5v VDD VSS`` (``spice/arlclamp5v.spice``),
around the drawn cell ``arlclamp5v_core`` (VDD, VSS, BODY). BODY is the
isolated p-well, labelled on metal1 as a port of the drawn cell; leave it
open. The internal nets ``gate`` and ``pgate`` are labelled on metal2 so that
the extraction keeps their names; connect nothing to them.

Operating conditions of arlclamp5v
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Source
   * - Supply VDD
     - 4.5 to 5.5 V
     - the project's corners: ss_cold and ss_hot (4.5 V), tt (5.0 V), ff_hot
       and ff_cold (5.5 V)
   * - Temperature
     - -40 to 85 C
     - the same corners
   * - Supply ramp from 0 to 5.5 V
     - 10 ns or slower
     - ramp_fast5v row, at most 0.978 mA (ss_hot) against 1 mA; the 20 ns ramp
       draws at most 0.515 mA (ramp5v). See `Rise time of arlclamp5v`_
   * - Power switch edge into 200 pF, 10 to 90 %
     - 22.1 ns or slower
     - shortest swept switch edge under 1 mA at every corner, 50 ohm into
       200 pF (``make rise`` on commit 85e6a83)
   * - Power-gate edges
     - 20 ns edges, 1 us apart
     - powergate5v row, at most 0.445 mA over ten edges, and 0.4319 to
       0.4321 mA over 20 mismatch samples at tt
   * - Domain capacitance
     - 200 pF
     - every bench. Other values were not simulated
   * - Stiff supply after a trigger
     - below 6.10 V
     - lowest release voltage (hold5v at ff_hot; 6.13 V at ff_cold). A stiff
       supply above it keeps a triggered clamp on

No absolute maximum rating has been established, as for arlclamp. The 18 V
pulse through 50 ohm (about 200 mA) peaks at 6.86 to 7.75 V over the five
corners, within the devices' 10.5 V drain rating, and the reversed 13 V pulse
takes VDD to -1.34 to -1.43 V. On a powered rail the first edge of the 18 V
pulse passes 8.0 V before the clamp fires, and at slow and cold the 10.5 V
drain rating. With the rail held at its supply through the pulse's source it
peaks at 8.22, 11.43, 8.31 and 7.89 V at tt, ss_cold, ss_hot and ff_hot, and at
ff_cold the clamp does not fire at all and the rail reaches 13.6 V. Fed through
0.5 ohm and 50 nH it peaks at 7.94 to 9.10 V. These figures are from the tlp
deck so changed, on the extracted clamp (``signoff sim`` on commit dc5b458).

The 5 V clamp has no guard yet, so a stress that its slope path does not
catch, or that decays through its hold's floor, is bounded only by the drain
junction's breakdown. With the 300 V human-body-model discharge (hbm5v bench,
``signoff sim`` on commit f09b9ad, extracted) the rail peaks at 11.28, 11.48,
11.26, 8.69 and 13.46 V at tt, ss_cold, ss_hot, ff_hot and ff_cold, above the
10.5 V drain rating at four corners, and 7 and 9 V through 50 ohm (stress5v)
reach their source voltage. You must keep such stresses off a domain that this
clamp protects. The guards that were tried are in ``doc/failures.rst``. On the
inductive bench (9 V for 10 ns on the supply through 0.5 ohm and 50 nH) the
ring after release peaks at 4.92 to 5.61 V and the clamp lets go
(latchon_inductive5v). MM and CDM were not simulated for the 5 V clamp.

Rise time of arlclamp5v
~~~~~~~~~~~~~~~~~~~~~~~

The 5 V clamp was run through arlclamp's sweep to 5.5 V (``make rise`` on
commit 85e6a83 with the 5 V sweep added, extracted clamp with tub and straps,
five corners).

.. figure:: rise_time5v.png
   :width: 600

   Peak clamp current of arlclamp5v against the 10 to 90 % rise time of VDD,
   linear ramps to 5.5 V and switch steps at each corner, against the 1 mA
   limit (same run).

.. include:: rise_time5v.rst

No swept edge latches the clamp. The fastest edges turn the BigFET partly on,
up to 17 mA on the 2 ns ramp at ff_hot, and near 1 mA the current is mostly
the displacement current of the clamp's own capacitance, which follows the
slope of VDD. The bound is therefore a slope of about 0.55 V/ns at every
corner, closest at ss_hot. A linear ramp is safe from 10 ns (8.0 ns from 10 to
90 %), and the 7 ns ramp draws 1.17 to 2.20 mA. To size a 5 V power switch,
the edge into the 200 pF domain must rise from 10 to 90 % in 22.1 ns or more,
which is a switch resistance of 50 ohm or more. A 30 ohm switch (13.3 ns)
draws 1.24 to 1.39 mA, so the true bound lies between the two. Because the
peak follows the edge's starting slope, 5.5 V / (R C), R times C must be
10 ns or more for another domain capacitance, which was not simulated.

Electrical characteristics of arlclamp5v
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/arlclamp5v.toml`` in the CI run on a clean clone of
commit 57d6c5c, extracted clamp at five corners (SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Peak VDD, 18 V through 50 ohm, 2 ns rise, 100 ns flat (clamp5v)
     - at most 8.0 V
     - 7.04 V
     - 7.72 V
     - 7.75 V
     - 7.19 V
     - 6.86 V
   * - Hold ripple from 50 to 100 ns (hold_stability5v)
     - at most 20 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
   * - Gate past 2.5 V on a 0 to 10 V edge of 4.5 ns (trigger5v)
     - at most 4 ns
     - 3.38 ns
     - 3.41 ns
     - 3.76 ns
     - 3.34 ns
     - 3.24 ns
   * - Peak current, 0 to 5.5 V in 20 ns (ramp5v)
     - at most 1 mA
     - 0.473 mA
     - 0.492 mA
     - 0.515 mA
     - 0.445 mA
     - 0.434 mA
   * - Peak current, 0 to 5.5 V in 10 ns (ramp_fast5v)
     - at most 1 mA
     - 0.903 mA
     - 0.945 mA
     - 0.978 mA
     - 0.851 mA
     - 0.838 mA
   * - Peak current, ten switch-ons to the supply (powergate5v)
     - at most 1 mA
     - 0.432 mA
     - 0.407 mA
     - 0.427 mA
     - 0.445 mA
     - 0.434 mA
   * - Release after 10 V for 10 ns on the biased rail (latchon5v)
     - at most 1 us
     - 0.025 us
     - 0.022 us
     - 0.023 us
     - 0.028 us
     - 0.023 us
   * - Standby leakage at 5.0 V, 27 C (leakage5v)
     - at most 200 nA
     - 26.5 nA
     -
     -
     -
     -
   * - Leakage at 5.5 V, 85 C, stretch (leakage5v_hot)
     - at most 2 uA
     -
     -
     -
     - 0.059 uA
     -
   * - Lowest VDD, -13 V through 50 ohm (reverse5v)
     - at least -1.5 V
     - -1.38 V
     - -1.43 V
     - -1.34 V
     - -1.34 V
     - -1.42 V
   * - Release voltage on a stiff rail lowered from 9 V (release5v)
     - at least 5.8 V
     -
     -
     -
     - 6.10 V
     - 6.13 V

The leakage carries the configuration's gmin of 1e-10 S across each junction,
as arlclamp's does. At arlclamp's crossing corners every row is met as well
(``make crossings5v``, ``doc/crossings5v.rst``, not in CI).

The floor of the 5 V hold
~~~~~~~~~~~~~~~~~~~~~~~~~

The hold of arlclamp5v needs the BigFET's body current through Rbody and the
hold shunt to keep Mn on, so it has a floor in current as arlclamp's has. On a
stiff rail lowered slowly from 9 V (hold5v, the release5v row), the clamp lets
go at 6.10 V and 61 mA at ff_hot and at 6.13 V and 76 mA at ff_cold; V_on at
200 mA is 7.03 and 6.73 V there. A discharge that delivers less than about
61 to 76 mA near 6.1 V therefore cannot keep the clamp on, and a rail held at
the 5.5 V supply lets it go, so it does not latch (latchon5v, 0.022 to
0.028 us). Pulses of 4 to 9 V through 50 ohm, arlclamp's stress_low sweep, were
not run on the 5 V clamp; at the other corners the release voltage was not
simulated, since the row judges the fast corners, where it is lowest.

Drawn area of arlclamp5v
~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: layout5v.png
   :width: 600

   arlclamp5v_core as drawn by ``make layout`` (``doc/layout5v.png``, made by
   ``make picture``).

The clamp is one cell of 78.75 um by 43.83 um, a drawn area of 3447 um2 as
sign-off measures it (``signoff run signoff/arlclamp5v_layout.toml``, CI run,
zero errors in Magic's full rules and in the kit's KLayout deck, LVS matched).
The kit's own 5 V clamp, sky130_fd_io__top_hvclamp, is 75 um by 200 um
(15000 um2) in the kit's LEF. That cell was not simulated here, so no figure of
its protection is set beside this clamp's; the comparison is of area alone.
The layout is described in ``doc/arlclamp5v.rst``.

Changes from arlclamp
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 26 26 30

   * - Item
     - arlclamp
     - arlclamp5v
     - Reason
   * - Devices
     - nfet_01v8 and pfet_01v8, pd2nw_05v5, pw2nd_05v5
     - nfet_g5v0d10v5 and pfet_g5v0d10v5 at L = 0.5 um, pd2nw_11v0,
       pw2nd_11v0
     - The 5 V rail and up to 8 V of stress across every device; a
       thin-oxide device would carry them across an oxide rated for 1.8 V.
       ``make oxide5v`` checks every device's kind, since no simulated row
       tells them apart.
   * - BigFET
     - 64 fingers of 4 um at L = 0.2 um
     - 22 devices of one 10 um finger at L = 0.5 um, drawn in groups of 8, 7
       and 7
     - Set by V_on and V_h against the body current of the thick device
       (isub5v); one finger a device, since the kit's model gives a device of
       22 fingers about half the body current per um.
   * - Mn's body
     - VSS
     - BODY, in the BigFET's isolated p-well
     - The BigFET's sources hold the body at 0.58 to 0.80 V, below the thick
       device's threshold with its body on VSS (0.65 to 0.93 V); on BODY it
       is 0.48 to 0.65 V (mn5v).
   * - Hold shunt
     - none
     - MNH, 60 um from BODY to VSS, gated by the BigFET's gate
     - The thick device gives about 30 times the body current per unit of
       drain current half a volt above its supply, so on Rbody alone the clamp
       would hold below 5.5 V; without MNH it stays on at the supply after
       10 V on the rail (planted fault, latchon5v).
   * - Rbody
     - about 4 kohm
     - about 1 kohm, res_high_po_5p73
     - With MNH, the trigger and V_h ask for a lower body resistance.
   * - Coupling
     - four diodes of 6 um by 12.5 um
     - one diode of 12 um by 12.5 um (150 um2)
     - Lifts the body on the 10 V, 4.5 ns edge within 4 ns while the 10 ns
       ramp stays under 1 mA.
   * - Rp
     - about 4 kohm
     - about 6.5 kohm
     - Holds the gate down on the 10 ns ramp while pgate lags VDD and Mp leaks:
       10 kohm let it reach 0.70 V and 2.26 mA at ff_hot (extracted).
   * - Reverse diode
     - seven stripes of 70 um by 1.5 um (735 um2)
     - eight stripes of 50 um by 1.5 um (600 um2)
     - pd2nw_11v0 has almost no sidewall current, so it is sized by area,
       and its junction charge is most of the 10 ns ramp's current: 600 um2
       meets both the reversed pulse and the ramp.
   * - VDD and VSS planes
     - metal3 and metal4 over the whole cell
     - apart outside the reverse diode
     - Their overlap is capacitance that the 10 ns ramp charges.
   * - Tap rings
     - groups abutted on shared rings
     - each thick-oxide device in its own ring, 0.7 um apart
     - The kit's tip implant of thick nfets keeps 0.7 um apart beside a p+ tap.
