arlclamp datasheet
==================

arlclamp is a power-rail ESD clamp for the 1.8 V supply of SKY130 (sky130A). You
place it between VDD and VSS of a core domain, where it holds a 200 mA discharge
at or below 3.0 V and leaks a few nanoamperes in standby. It does not fire on a
20 ns supply ramp or on repeated power-gate edges, so it suits power-gated
domains with a small standby budget, where an RC-timed clamp would fire on the
switch-on edges.

The clamp is a BigFET whose body sits in an isolated p-well over deep n-well and
is not tied to VSS. A fast positive edge on VDD couples into that body through
the BigFET's drain-body junction, the tub junction and four drawn n+/p-well
diodes. The body turns on Mn, which pulls the net pgate low, and Mp then drives
the BigFET gate to VDD. Once the clamp conducts, the BigFET's impact-ionisation
current flows out through Rbody and keeps the body up, so the stage stays on
until the stress falls below the release voltage. A diode-connected nfet (Mnd)
and Rbody discharge the body afterwards. There is no RC timer, so the on-time
follows the stress and not a time constant. A drawn p+/n-well diode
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
limit them come from the CI run on a clean clone (extracted clamp) unless the
table names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Value
     - Source
   * - Supply VDD
     - 1.62 to 1.98 V
     - the specification, corners ss_cold (1.62 V), tt (1.8 V) and ff_hot
       (1.98 V)
   * - Temperature
     - -40 to 85 C
     - the specification, corners ss_cold and ff_hot
   * - Supply ramp from 0 to 1.98 V
     - 20 ns or slower
     - ramp row, at most 0.139 mA. A 10 ns ramp stays at or below 0.257 mA at the
       three corners but fires the clamp (72.1 mA) at ff_hot with the kit's
       tub junction (crossing ff_hot_tub, ``make crossings``)
   * - Power-gate edges
     - 20 ns edges, 1 us apart
     - powergate row, at most 0.120 mA over ten edges and 20 mismatch samples
   * - Domain capacitance
     - 200 pF
     - every bench. Other values were not simulated
   * - Stiff supply after a trigger
     - below 2.27 V
     - lowest release voltage of the three corners (hold bench, ``make
       char``, extracted). A stiff supply above it keeps a triggered clamp on

No absolute maximum rating has been established. No run took the clamp to
failure, no silicon has been measured, and snapback is not modelled. As the
specification sets, the stress stays below junction breakdown, so the
simulations say nothing about the BigFET's behaviour beyond it. The stresses
that were simulated and the clamp's response are listed below, from the CI run
on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Stress on the unpowered rail
     - Response over tt, ss_cold and ff_hot
     - Row
   * - 13 V through 50 ohm, 2 ns rise, 100 ns flat (about 200 mA)
     - peak VDD 2.59 to 2.73 V
     - clamp
   * - 9 V through 50 ohm
     - peak VDD 2.39 to 2.67 V
     - stress_low
   * - 4 and 6 V through 50 ohm
     - not held at every corner, see `The floor of the hold`_
     - stress_low
   * - -13 V through 50 ohm
     - lowest VDD -1.12 V (ss_cold)
     - reverse
   * - 100 pF at 300 V through 1.5 kohm
     - peak VDD 4.51 to 10.52 V, VDD at 1.5 us 3.46 to 8.34 V
     - hbm_end (stretch)

The HBM run at ss_cold brings the rail to 10.52 V, close to the junction
breakdown of the kit's model, so that figure is near the edge of what the model
covers. Higher HBM levels, the machine model and CDM were not simulated.

Electrical characteristics
--------------------------

The table below is from the CI run on a clean clone (``signoff run
signoff/arlclamp.toml``). It simulates the extracted clamp at tt, ss_cold and
ff_hot, and 20 fixed-seed mismatch samples at tt on the power-gate row.

.. include:: electrical.rst

.. figure:: peak_current_corners.png
   :width: 600

   Peak clamp current on the 20 ns and 10 ns supply ramps and on ten power-gate
   edges at each corner, against the 1 mA limit (CI run on a clean clone,
   extracted clamp).

.. figure:: peak_current_mismatch.png
   :width: 600

   Peak clamp current over ten power-gate edges for each of the 20 mismatch
   samples at tt, against the 1 mA limit (CI run on a clean clone, extracted
   clamp).

The characterisation benches (``make char``) give the hold of the extracted
clamp and the leakage with the simulator's default gmin. Every CI figure
carries a gmin of 1e-10 S across each junction, so the leakage rows above are
pessimistic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - On-voltage at 200 mA, gate at VDD
     - 2.58 V
     - 2.52 V
     - 2.69 V
     - hold
   * - Release voltage
     - 2.27 V
     - 2.32 V
     - 2.28 V
     - hold
   * - Standby leakage at the corner's supply, default gmin
     - 2.75 nA
     - 0.12 nA
     - 962 nA
     - leakage_gmin
   * - Clamp current reaches 200 mA in the 13 V pulse
     - 6.25 ns
     - 5.95 ns
     - 7.08 ns
     - tlp (CI run)

The floor of the hold
---------------------

The hold needs the BigFET's body current through Rbody to keep Mn on, so it has
a floor in current. A discharge that delivers less than about 75 mA at the
release voltage cannot keep the clamp on, and a weak source recharges the rail
after a release no faster than a power-up edge, so the coupling does not fire
the stage again. The stress_low row shows this with pulses through 50 ohm (CI
run on a clean clone, extracted clamp):

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - 4 V
     - 4.00 V
     - 4.00 V
     - 4.00 V
   * - 6 V
     - 6.00 V
     - 6.00 V
     - 2.80 V
   * - 9 V
     - 2.54 V
     - 2.67 V
     - 2.39 V

At 4 V the coupling lifts the body to about 0.5 V, under Mn's threshold, and
the rail charges to the source voltage. At 6 V the stage fires at tt but lets
go at once, because the rail is then far below the release voltage, and at
ss_cold it never fires. At ff_hot the clamp relaxes, and the peak stays at
2.80 V. At 9 V the clamp keeps VDD under 3.0 V at every corner. The body and
gate figures behind this account are from the schematic runs in
``doc/failures.rst``. You must therefore expect the
circuits of the domain to see the full voltage of a weak source, up to 6.0 V in
these runs. The row is on the pending list with its best figure of 6.0 V. The
three attempts to lower it are recorded in ``doc/failures.rst``, and the 4 V
level cannot be reached by slope, because its recharge at about 0.17 V/ns is
slower than the 10 ns supply ramp (0.2 V/ns) that must not fire the clamp.

The tail of an HBM discharge meets the same floor. With 100 pF at 300 V through
1.5 kohm (hbm bench, CI run on a clean clone, extracted clamp), the clamp holds
the first part of the discharge (about 150 ns in the schematic run) and stops
conducting at tens of milliamperes,
while the source still holds tens of volts and shares its charge with the rail.
The rail then climbs until the clamp fires again, in a chain of relaxations.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Peak VDD
     - 8.09 V
     - 10.52 V
     - 4.51 V
   * - VDD 1.5 us into the discharge (stretch row hbm_end, at most 3.0 V)
     - 7.56 V
     - 8.34 V
     - 3.46 V
   * - Last time the clamp current exceeds 1 mA
     - 0.443 us
     - 0.439 us
     - 0.627 us

The stretch row gates nothing and is unmet at every corner. The topology has no
level-sensitive path below the coupling threshold, and no diode or MOS stack
gives a level reference inside the 1.98 to 3.0 V window over the corners, so no
fix was found inside it.

Placement
---------

Place the clamp close to the circuits it protects, with wide VDD and VSS
connections to its metal3 and metal4 planes. The 3.0 V limit holds at the
clamp's terminals, and every ohm of rail between a protected circuit and the
clamp adds 0.2 V at 200 mA.

The clamp's own strap and contact resistance is not in the capacitance-only
extraction of the CI run. ``make straps`` counts the cuts of every BigFET drain
and source in the GDS and gives 0.66 ohm on the VDD side and 0.62 ohm on the VSS
side, 1.28 ohm in all, or 0.26 V at 200 mA. The tlp_straps bench runs the 13 V
pulse through that resistance into the extracted clamp. The table gives what is
left under 3.0 V for your rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak VDD, no straps
     - Peak VDD with straps
     - Left under 3.0 V
     - Rail resistance at 200 mA
   * - tt
     - 2.64 V
     - 2.86 V
     - 0.14 V
     - 0.7 ohm
   * - ss_cold
     - 2.59 V
     - 2.81 V
     - 0.19 V
     - 0.95 ohm
   * - ff_hot
     - 2.73 V
     - 2.96 V
     - 0.04 V
     - 0.2 ohm
   * - ss, 85 C, 1.62 V (crossing ss_hot)
     - 2.99 V
     - 3.18 V
     - none
     - none

The peaks without straps are from the CI run on a clean clone, and at ss_hot
from ``make crossings``. The peaks with straps are from ``make straps`` at the
three corners and from the tlp_straps bench on the ss_hot crossing netlist. With
its own straps the clamp passes the 3.0 V limit at ss, 85 C and 1.62 V, where
the current never reaches 200 mA, so the clamp leaves you no rail resistance
that holds at every corner. This case is on the pending list. At the three CI
corners the tightest figure is 0.2 ohm at ff_hot, counting VDD and VSS together.
Keep the rail from each protected circuit to the clamp as far below that as you
can.

One clamp holds the 200 mA of the specification's 13 V, 50 ohm pulse. The
300 V HBM source can deliver no more than 200 mA through its 1.5 kohm. Use at least one clamp in each
power-gated domain. Several clamps in parallel, the share of current between
them, and bus resistance between clamps were not simulated, so no spacing rule
or current rating for a group of clamps is given. A larger domain with long
rails needs enough clamps that every protected circuit is within the rail
resistance above of one of them.

The cell contains deep n-well, ringed by the VDD n-well, so the kit's deep
n-well rules apply to what you place beside it.

Drawn area
----------

.. figure:: layout.png
   :width: 600

   The clamp as drawn by ``make layout`` (``doc/layout.png``, made by ``make
   picture``).

The clamp is one cell of 66.74 um by 40.20 um, a drawn area of 2683 um2 as
sign-off measures it. The BigFET's 57 fingers lie in one row, in six groups of
10, 10, 10, 9, 9 and 9 fingers between p+ tap stripes that tie the isolated
p-well. The four coupling diodes share that p-well above the BigFET, and the
two reverse diode stripes lie in the top side of the VDD n-well ring. The
control stage, Mnd and the three res_high_po resistors sit to the left. VDD is
carried in metal3 and VSS in metal4 over the whole cell. ``signoff run
signoff/arlclamp_layout.toml`` finds zero errors in Magic's full rules and in
the kit's KLayout deck, and an LVS match against ``build/arlclamp.spice``.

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
     - every row on the extracted clamp at tt, ss_cold and ff_hot, 20 fixed-seed
       mismatch samples at tt on the power-gate row, the model bench (leaf
       characterisation, fit, and the model against the extracted clamp) at the
       three corners, and the planted faults body_to_vss, which fails
       clamp_typical, and rbody_short, which fails model_agreement
   * - ``signoff run signoff/arlclamp_layout.toml`` (CI)
     - Magic's full design rules, the kit's KLayout design rules, LVS with
       Netgen, the trigger row on the extraction at the three corners, and the
       planted fault no_dnwell, which LVS catches
   * - ``make char``
     - body current of one finger, on-voltage and release voltage, hold loop
       gain at the 13 V hold point, and leakage with the default gmin, at the
       three corners
   * - ``make straps``
     - strap and contact resistance from the drawn cuts, and the 13 V pulse
       through it at tt, ss_cold and ff_hot
   * - ``make records``
     - the model's TLP I-V from 2 to 15 V in both polarities, its mis-trigger
       threshold against rise time and its leakage from -40 to 85 C at tt, each
       checked against the extracted clamp at three points
   * - ``make crossings``
     - every bench once on the extracted clamp at ss 85 C 1.62 V, ff -40 C
       1.98 V, ff 85 C 1.62 V, tt with passives low and high, and ff_hot with
       the kit's tub junction (``doc/crossings.rst``)

The following was not run, or is not met:

* Snapback and junction breakdown are not modelled, and no silicon has been
  measured.
* The resistive extraction is not in CI. It was tried once and ties the body to
  VSS, so the strap resistance is computed from the drawn cuts instead.
* The 13 V pulse through the strap resistance was run at tt, ss_cold, ff_hot
  and the ss_hot crossing only. It misses the 3.0 V limit at ss_hot (3.18 V),
  and that case is on the pending list.
* Several clamps in parallel, bus resistance between clamps, domain
  capacitance other than 200 pF, HBM levels above 300 V, the machine model and
  CDM were not simulated.
* Two crossing cases miss and are on the pending list. The 10 ns ramp fires the
  clamp (72.1 mA) at ff_hot with the kit's tub junction, and the reverse bench
  stops in ngspice at 1.08 ns at tt with res and cap low.
* The stress_low row is unmet with its best figure of 6.0 V and is on the
  pending list. The stretch row hbm_end is unmet at every corner.
* The model is compared with the extracted clamp on the 13 V pulse in CI, and
  on three points of each record by ``make records``. Its other figures are
  not held to a limit.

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
     - 57 fingers of 4 um (228 um) at L = 0.2 um
     - L = 0.2 um with 4 um fingers (bin nshort_model.23) gives body current
       at every corner, where L = 0.18 um with 10 um fingers gives none at
       ff_hot (isub bench). The width keeps the on-voltage at 200 mA at least
       0.20 V above the release voltage (hold bench, extracted). 60 fingers
       left 0.14 V at ss_cold and 56 put the on-voltage at 2.80 V at ff_hot
       (schematic).
   * - Coupling capacitance
     - the BigFET's drain-body junction and the body to n-well guard ring
       junction, with no capacitor drawn (Section II.A)
     - the same two junctions (the tub is 801 um2 over deep n-well) and four
       drawn n+/p-well diodes (diode_pw2nd_05v5) of 8 um by 12.5 um, 400 um2
       and about 546 fF at 0 V
     - The BigFET is 228 um wide against 2000 um, so its own junctions are
       smaller. The diodes set Rbody x Cc near 2 ns, so the gate passes 0.9 V
       2.10 to 2.53 ns into a 4 V, 5 ns edge while a 20 ns supply ramp draws at
       most 0.139 mA.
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
     - two diode_pd2nw_05v5 stripes of 36 um by 3 um (108 um2 each), p+ at VSS
       in the VDD n-well ring
     - The isolated p-well leaves the BigFET no body diode. Without the diode a
       -13 V pulse through 50 ohm took VDD to -5.42 V at tt (reverse bench,
       schematic). With it VDD stays at -1.12 V or above (CI run).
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
     - pfet_01v8, 6 fingers of 5 um at L = 0.15 um
     - It drives the BigFET gate (about 0.5 pF) past 0.9 V within 1 ns of Mn
       turning on and holds it near VDD against Rp.
   * - Rp
     - listed in Table 1 (Section II.B)
     - res_high_po 1 um by 12 um, about 4.3 kohm
     - It holds the gate at VSS at rest. Rp x C(gate) stays near 2 ns, so the
       clamp lets go within 3.4 to 6.4 ns of the end of a 4 V event (ontime
       row).
       A slow gate (Rp near 39 kohm) fired on a 10 ns ramp and oscillated on an
       inductive supply (``doc/design_review.rst``, case 10).
   * - Hold window
     - holding voltage about 2.11 V (DC curve tracer) against a 1.2 V supply
       (Section III.B)
     - release voltage 2.27 to 2.32 V and on-voltage at 200 mA 2.52 to 2.69 V
       (hold bench, extracted), inside a window of 2.1 to 3.0 V against a
       1.98 V supply
     - The release voltage must stay above the highest supply so that a
       powered rail cannot hold the clamp on, and the on-voltage at 200 mA at
       or below 3.0 V. The margin above the supply falls from 0.91 V in the
       origin to 0.29 V here.
   * - Trigger test
     - 4 V with 10 ns rise, gate at VDD in about 4 ns (Section II.B)
     - 4 V with 5 ns rise, gate past 0.9 V within 4 ns (trigger row)
     - The specification's row, with the faster edge.
   * - Power-on test
     - 1.2 V with 20 ns rise (Section III.C)
     - 0 to 1.98 V in 20 ns and in 10 ns, and ten power-gate edges
     - The specification's rows and the project's margin on the faster ramp.

The device sizes of the origin's controlling stage (Mn, Mp, Rn and Rp) are in
its Table 1, whose figures were not available to this record, so none is
quoted.
