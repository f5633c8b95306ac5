Design review
=============

The plan was reviewed before design by reviewers with no part in it, who worked
concrete cases by hand (cases 1 to 8). The first cut was then read as netlists
and waveforms and run against further stresses, and the changed plan was read
again (cases 9 to 18). The drawn clamp was read twice more, as its parasitics
were added (cases 19 to 32) and as its users would take it (cases 33 to 40), and the 5 V clamp's cases were
taken up when it was built (cases 41 and 42). Each case below has the run in this project that covers
it. Unless a line says otherwise, a figure is from the CI run of
``signoff run signoff/arlclamp.toml`` on the extracted clamp.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At L = 0.18 um with 7 um fingers (bin 7) the body current is zero at
       ff, so nothing holds the body.
     - serious
     - L = 0.2 um with 4 um fingers (bin nshort_model.23) was chosen from the
       body-current characterisation at tt, ss and ff. Isub/Id of one finger at
       2.5 V is 1.26e-3, 1.75e-3 and 0.96e-3, and the 10 um finger at
       L = 0.18 um still gives zero at ff_hot (isub bench, kit devices).
     - ``isub`` bench at tt, ss_cold and ff_hot (``make char``), tlp rows at
       ff_hot (2.73 V)
   * - 2
     - With the gate partly on, the hold loop has a gain near 2000 and relaxes
       into oscillation. A BigFET too wide pulls VDD below the release voltage.
     - serious
     - The hold is a saturated state. 57 fingers (228 um) set V_on at 200 mA
       to 2.58, 2.52 and 2.69 V and V_h to 2.27, 2.32 and 2.28 V at tt,
       ss_cold and ff_hot, at least 0.20 V apart (hold bench, extracted).
     - ``hold_stability`` at every corner (ripple at most 0.039 %), ``hold``
       and ``loopgain`` benches
   * - 3
     - With the clamp off, the rail passes 3.0 V 3.65 ns into the 13 V pulse.
       A trigger budgeted on the slower edge leaves a first-edge peak above
       3.0 V.
     - serious
     - The clamp conducts early enough that the first edge stays below 3.0 V.
       At ss_cold the peak is 2.59 V and the current reaches 200 mA at
       5.95 ns.
     - ``tlp`` (``vdd_max_v``, ``t_200ma_s``) at ss_cold
   * - 4
     - At ss_cold the body peaks under Mn's threshold with the coupling
       junctions biased and Rbody at res low.
     - serious
     - The coupling is 400 um2 of n+/p-well diode with Rbody near 4 kohm,
       plus the extracted tub overlap. The gate passes 0.9 V at 2.53 ns at
       ss_cold, and the 20 ns ramp peaks at 0.13 mA at ff_hot.
     - ``trigger`` at ss_cold (``body_0v6_ns``), ``ramp`` at ff_hot
   * - 5
     - A resistive latch from the gate back into the body releases below the
       biased rail at ff_hot and tt, so the clamp latches on.
     - serious
     - No such latch is used. The hold rests on the BigFET body current alone,
       and the clamp releases 0.020 us after the transient at ff_hot.
     - ``latchon`` at ff_hot, ``tlp`` at ss_cold
   * - 6
     - The fault "BigFET body tied to VSS" escapes the trigger row, since the
       coupling and the pgate lag still trigger the stage.
     - moderate
     - The fault is aimed at the hold, on the typical-only row.
     - fault ``body_to_vss`` fails ``spec:clamp_typical`` (9.55 V at tt)
   * - 7
     - Only the trigger row was planned on the extracted clamp, although every
       row applies to the extracted layout.
     - moderate
     - The models configuration lists the drawn clamp with its layout, so
       every row runs on Magic's extraction, with gate and body labelled in
       the top cell.
     - the CI run's decks include the extracted netlist (README, Layout).
       Removing the extracted 120 fF from VDD to body in a copy moves the
       trigger at tt from 2.31 to 2.52 ns (``signoff sim``)
   * - 8
     - The plan counted 40 simulator runs where about 85 are needed.
     - moderate
     - The run time of every bench is kept in the README, the faults are
       aimed at one-corner rows, and the crossing runs stay out of CI.
     - the CI run on a clean clone took 204 s

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 9
     - Weak source. A 4 V pulse through 50 ohm never fires the stage (body
       0.54 V at tt, schematic), and a 6 V pulse fires it far below the
       release voltage, so it lets go and the rail ends at 6.0 V.
     - serious
     - The hold has a floor in current, and after a release the 4 V source
       recharges the rail at 0.17 V/ns, slower than the 10 ns supply ramp that
       must not fire the clamp. Three recorded attempts left the row at its
       best figure of 6.0 V, so it is listed as pending.
     - ``stress`` at every corner, printing ``vdd_max_v``, ``i_mean_ma`` and
       ``i_swing_ma`` for each level (row ``stress_low``)
   * - 10
     - A variant with a slow gate (Rp near 39 kohm) met the rows but drew
       about 120 mA on a 10 ns, 1.98 V ramp, and on a rail fed through
       0.5 ohm and 50 nH at ff_hot it oscillated for good after a trigger.
     - serious
     - No slow gate. Rp x C(gate) stays near 2 ns. The 10 ns ramp peaks at
       0.257 mA at worst, and after the transient on the inductive rail the
       current falls to 0.98 uA at ff_hot.
     - ``ramp_fast`` and ``latchon_inductive`` (``inductive`` bench, mean of
       the rectified current over the last 0.1 us, swing printed) at every
       corner
   * - 11
     - A 20 ns gate decay holds the BigFET on for the same time after any
       event shorter than that, which is an RC on-timer.
     - serious
     - The gate decay stays a few ns. The clamp current falls below 10 uA
       3.4 to 6.4 ns after the end of a 4 V event on the biased rail, the same
       for 2 ns and 10 ns events at every corner.
     - ``ontime`` (2 and 10 ns flat) at every corner
   * - 12
     - A reversed 13 V pulse through 50 ohm finds no body diode to VSS, since
       the BigFET sits in an isolated p-well, and takes VDD to -5.4 V at tt
       (schematic without the diode).
     - serious
     - Two p+ stripes at VSS in the VDD n-well ring (diode_pd2nw_05v5,
       2 x 108 um2), which Magic extracts. VDD stays at -1.12 V or above.
     - ``reverse`` at every corner
   * - 13
     - Once the clamp stops at a few tens of milliamperes, the 100 pF HBM
       source still holds tens of volts and shares them with the rail, so
       VDD ends far above 3.0 V.
     - serious
     - No fix inside the topology, which has no level-sensitive path. VDD
       ends at 3.46 to 8.34 V 1.5 us into a 300 V discharge.
     - stretch row ``hbm_end`` (``hbm`` bench, peak VDD, VDD at the end and
       the last time above 1 mA printed) at every corner
   * - 14
     - A schematic with the kit's well diodes fails LVS, since Magic extracts
       neither, and Magic's 0.12 fF/um2 for the tub is a third of the kit's
       0.39, so CI judges the false-trigger rows with less coupling.
     - serious
     - The LVS schematic holds only what Magic extracts. The tub is 801 um2,
       so the kit's value adds 216 fF, about 40 % of the coupling diodes' 540
       fF at 0 V. With it the 20 ns ramp (0.16 mA) and the power-gate edges
       (0.15 mA) still pass, but the 10 ns ramp fires (72.1 mA), which is
       listed as pending.
     - LVS in ``arlclamp_layout``, crossing ff_hot_tub (``make crossings``)
   * - 15
     - Capacitance-only extraction leaves out the drop across straps and
       contacts.
     - moderate
     - Strap and contact resistance computed from the drawn vias and contacts:
       1.28 ohm, 0.26 V at 200 mA. The 13 V pulse through it peaks at 2.86 V
       at tt and 2.81 V at ss_cold. A resistive extraction was tried once and
       ties the body to VSS.
     - ``make straps`` (tlp_straps bench at tt and ss_cold), outside CI
   * - 16
     - The planted body fault relies on the hold alone, so any gate memory
       would let it pass clamp_typical.
     - moderate
     - The gate stays fast, and the fault is drawn in the layout, where the
       rows simulate it.
     - fault ``body_to_vss`` fails clamp_typical on the extracted clamp in the
       faults check on a clean clone (9.55 V at tt)
   * - 17
     - ngspice stops with "timestep too small" under the HBM discharge and
       under the reversed pulse.
     - moderate
     - The HBM stall came from the kit's body resistance network, which nf
       does not scale. The extracted clamp has one device per finger, and the
       run ends in about 11 s at ss_cold. The reverse stall is a charge step
       in ngspice's diode sidewall model at 0.1 V forward on the coupling
       diodes, and the reverse bench ends before the slow crossing. It still
       stops at the crossing tt with res and cap low, which is listed as
       pending. A separate bench sets the default gmin.
     - ``hbm`` and ``reverse`` complete at every corner, ``leakage_gmin``
       (2.75 nA at tt)
   * - 18
     - A triggered clamp on a stiff rail lowered slowly to 1.98 V could stay
       latched, where the fast falling edge of the latch-on bench resets it.
     - moderate
     - The release voltage is at least 2.27 V at every corner (hold bench),
       so the slow case also releases, to 0.98 uA at ff_hot.
     - ``release_slow`` at every corner

Third review
------------

The drawn clamp was then run from a clean clone with nothing preinstalled, its
extracted netlist was simulated with the kit's tub junction and the computed
straps, and the plan was read again after probes of that netlist (cases 19 to
32). Figures are from the CI run on a clean clone unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19
     - A test imports matplotlib, which CI did not install, so a clean machine
       fails one test.
     - serious
     - ``requirements-test.txt`` names matplotlib, and CI is run in a fresh
       virtual environment with an empty HOME.
     - ``.ci/run`` on a clean clone in a fresh virtual environment
   * - 20
     - ss_hot (ss, 1.62 V, 85 C) was no sign-off corner, and the 13 V pulse
       and the trigger are tightest there.
     - serious
     - ss_hot is a locked corner. With the straps and the kit's tub the 13 V
       pulse peaks at 2.87 V and the trigger takes 3.52 ns there.
     - every row at ss_hot
   * - 21
     - ff_cold (ff, 1.98 V, -40 C) was no sign-off corner, and V_on is lowest
       there, close to V_h.
     - serious
     - ff_cold is a locked corner. V_on at 200 mA is 2.42 V against V_h
       2.30 V (hold bench, extracted clamp), and the 13 V pulse holds at
       2.49 V with no ripple.
     - every row at ff_cold, ``hold`` at five corners
   * - 22
     - Magic gives the tub a third of the kit's junction, and adding the kit's
       junction on top counts it twice.
     - serious
     - The top level adds the kit's pw2dn junction over the tub measured in
       the GDS (900 um2, 126 um) and takes Magic's 0.12 fF/um2 back out. The
       coupling was cut to 300 um2, and the 10 ns ramp at ff_hot draws
       0.32 mA. A pending row says why signoff's extraction cannot give the
       junction.
     - every row, ``ramp_fast`` at ff_hot, ``extraction-tub`` in the pending
       list
   * - 23
     - The straps (0.66 and 0.62 ohm) take the 13 V pulse at ss_hot to
       3.10 V.
     - serious
     - 64 fingers and Mp 60 um, with every bench run on the straps split
       out of the extraction. The pulse peaks at 2.87 V at ss_hot with 0.567
       and 0.563 ohm.
     - ``clamp`` at five corners
   * - 24
     - The straps decide whether the hold relaxes at the cold corners.
     - serious
     - The stage, Rbody, Mnd and the coupling diodes stay on the pins, the
       BigFET sits behind its straps, and the hold shows no ripple at any
       corner.
     - ``hold_stability`` at five corners, crossings at res and cap high
   * - 25
     - With the kit's junction in, ngspice stops with a time step too small on
       some runs, a different one for each option set.
     - serious
     - The kit's rs, scaled by the area in um2, leaves about 1e-12 ohm in
       series with each junction, whose current a double cannot resolve.
       Copies at rs = 0 are written from the kit's file at build time, with
       the sidewalls of the coupling diodes and the tub taken apart from the
       bottom junction where ngspice-45 steps their forward charge, and every
       bench completes at five corners.
     - every bench at five corners, ``tests/test_junctions.py``
   * - 26
     - The failure note on the resistive extraction came from an older
       drawing.
     - moderate
     - Corrected: on the present drawing the body stays apart, 2900 resistors,
       and the 13 V pulse on it stops or runs past 15 minutes.
     - ``doc/failures.rst``, the rc extraction run once
   * - 27
     - Round one required a saturated hold, which excluded designs that work.
     - moderate
     - The hold is chosen by hold_stability with the straps. With 64 fingers
       the gate sits 0.02 to 0.07 V below VDD on the 13 V pulse, so it stays
       saturated, and the hold shows no ripple at any corner.
     - ``hold_stability`` at five corners
   * - 28
     - A shunt of Rbody switched by pgate is off on every edge from 0 V.
     - moderate
     - No such shunt was built.
     - none needed
   * - 29
     - The cold corners with res and cap high have the hold's highest loop
       gain.
     - serious
     - Run as crossings. At ff_cold and ss_cold with res and cap high the
       13 V pulse holds at 2.41 and 2.51 V with no ripple, latchon releases in
       0.021 and 0.019 us, and V_h is 2.30 and 2.36 V (tlp, latchon and hold
       benches, extracted clamp). For the extracted 5 V clamp the 18 V pulse
       peaks at 6.85 and 6.88 V with a ripple under 1e-6 %, latchon5v releases
       in 0.026 and 0.025 us, and V_h is 6.11 and 6.06 V (``make
       crossings5v``, every 5 V row met at arlclamp's five crossing corners).
     - crossings ff_cold_rc_high and ss_cold_rc_high (``doc/crossings.rst``,
       and ``doc/crossings5v.rst`` for the 5 V clamp)
   * - 30
     - The reverse row leaves out the contact and strap resistance of the
       reverse diode's path.
     - moderate
     - ``layout/straps.py`` counts the diode's cuts (0.36 ohm on the p+ side,
       0.64 ohm on the n+ side on the first drawing), and the reverse bench
       runs with them. The n-well's spreading followed in case 34.
     - ``reverse`` at five corners
   * - 31
     - The strap split could not be built from the extraction as it stood.
     - moderate
     - ``strap.split`` moves the BigFET and the reverse diode of the
       extracted netlist behind their straps in every bench, and its test
       fails when the split or a strap value is missing.
     - ``tests/test_split.py``
   * - 32
     - In the 5 V clamp, Mn of the thick-oxide kind cannot fire, because the
       BigFET's source junction clamps the body below its threshold.
     - serious
     - The hand check was worked with the kit's junction figures (0.67 V at
       1 mA and 27 C) and run on the kit's devices at the five corners
       (``mn5v``): the body's ceiling at 1 mA is 0.58 to 0.80 V. A thick Mn
       with its body on VSS misses by 0.12 to 0.27 V. The native device passes
       but lies below the 10 ns ramp's body lift. Mn in the isolated p-well
       with its body on BODY was chosen: it passes at tt, ss_cold and ff_cold,
       meets it at ff_hot and misses at ss_hot by 0.065 V, which stays in the
       pending list (``arlclamp5v-mn-ceiling``). On the schematic the gate
       passes 2.5 V within 3.22 to 3.74 ns on the 10 V edge, and the 18 V pulse
       holds at 7.15 to 7.71 V (``doc/arlclamp5v.rst``).
     - ``mn5v`` (``make char5v``), ``trigger5v`` and ``clamp5v`` at five
       corners in ``signoff/arlclamp5v.toml``

Fourth review
-------------

The signed-off clamp was then cloned and built as a new user would, its
extraction was run with the parasitics on further stresses, and the changes for
the reverse path, the rise-time curves and the views were read again (cases 33
to 40).

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 33
     - The README's command for the main job printed every row "not
       measured" on a fresh clone, because every simulation loads the model's
       OSDI and nothing built it.
     - serious
     - The command builds the model too (``make netlists layout osdi``), and
       ``.ci/run`` reads that line from the README's Quick start and runs it
       first on its fresh build, failing on any figure not measured.
     - the README's line in ``.ci/run``
   * - 34
     - The reverse row left out the n-well's spreading under the reverse
       diode. With the kit's 600 ohm um2 over 216 um2 the reversed pulse
       reaches -1.67 to -1.82 V, with a lateral estimate -2.13 to -2.24 V.
     - serious
     - ``layout/straps.py`` computes the spreading from the drawn stripes and
       taps (``strap_well``), never below the kit's figure per um2, and the
       reverse diode was redrawn as seven 1.5 um stripes tapped on both sides
       (735 um2). The path is 1.05 ohm in all, and the reversed pulse reaches
       -1.06 to -1.30 V.
     - ``reverse`` at five corners, ``tests/test_straps.py``
   * - 35
     - A rise-time curve of linear ramps calls a 10 ns switch edge safe, but
       a switch charging 200 pF makes an RC edge whose first slope is 2.3
       times its average.
     - serious
     - ``make rise`` runs the ramp bench by parameter at five corners on the
       extracted clamp, for linear ramps of 2 to 50 ns and for 1.98 V steps
       through 5 to 100 ohm into 200 pF, and the datasheet gives the shortest
       edge under 1 mA per corner. The runs show that the 10 to 90 % rise
       time, not the first slope, sets the bound (ramps from 8.0 ns and
       switch edges from 8.9 ns are safe at every corner).
     - the rise-time record (``make rise``, ``doc/rise_time.rst``), its plot
       in the datasheet
   * - 36
     - The reverse sizing took the wrong kit figures: pw2nd's rs_int, 185 ohm
       for a p+ cut, and the nominal n-well.
     - moderate
     - ``layout/straps.py`` counts 585 ohm a p+ cut, reads pd2nw_05v5's rs_int
       from the kit's model at build time, and takes the n-well at 1350
       ohm/sq, the kit's high-resistance figure, at every corner. The kit's
       own floor (600 ohm um2) rules out the narrow 0.29 um stripes of the
       first sizing, which would give 4.5 ohm.
     - ``reverse`` at ss_hot and ss_cold (CI)
   * - 37
     - A LEF abstract with its outline at the cell's edge lets an abutting
       n-well sit too close to the deep n-well, and pins above metal4 add a
       via stack that no strap figure holds.
     - moderate
     - ``layout/lef.py`` writes the LEF from the GDS with an outline that
       holds 6.3 um round the deep n-well and the kit's spacing plus 0.24 um
       round every other layer, on whole unithd sites (77.74 um by 51.68 um).
       VDD is a pin on metal3 and VSS on metal4, where the strap figures end.
     - ``signoff/arlclamp_abut.toml``: DRC of two clamps abutted at their
       outlines inside rows of the kit's standard cells, the lef check of
       ``signoff/arlclamp_layout.toml``, and the planted fault
       ``tests/faults/edge_outline.patch``
   * - 38
     - A symbol whose netlist is the top level fails a user's LVS, since that
       level holds devices that Magic does not extract.
     - moderate
     - ``xschem/arlclamp.sym`` netlists as ``arlclamp`` (the top level) for
       simulation and as ``arlclamp_core`` with BODY inside for LVS. Its test
       schematic runs the 13 V pulse on the extracted clamp (2.49 to 2.87 V
       over the five corners).
     - LVS of ``signoff/arlclamp_abut.toml``, whose schematic xschem writes
       in LVS mode with the symbol placed twice, matched by Netgen against
       Magic's extraction
   * - 39
     - The 5 V reverse diode cannot copy the 1.8 V remedy, since pd2nw_11v0
       has almost no sidewall current and drops more at -40 C.
     - moderate
     - reverse5v was sized by area before layout, one diode_pd2nw_11v0 of
       1050 um2 with the kit's 600 ohm um2 in series (-1.20 to -1.29 V on the
       schematic). As drawn it is eight stripes of 50 um by 1.5 um (600 um2),
       the least area that the reversed pulse allows, since the 10 ns ramp
       charges its junction; with the drawn contacts and the n-well's 1.05 ohm
       the -13 V pulse holds VDD at -1.34 to -1.43 V on the extracted clamp
       (CI run, commit 57d6c5c), and the bench runs to 300 ns at every
       corner.
     - ``reverse5v`` at five corners in ``signoff/arlclamp5v.toml``
   * - 40
     - The reverse bench stopped 6 ns after the pulse, so a clamp that does not
       recover after a reversed pulse would go unseen.
     - moderate
     - The bench runs to 300 ns. At every corner the body and the gate are back
       within 1 nV of VSS and the clamp current is near 1 pA at 300 ns
       (``signoff sim``, extracted, redrawn reverse path).
     - ``reverse`` to 300 ns at five corners (``body_end_v``, ``gate_end_v``)

The 5 V clamp
-------------

Two cases of the third round concern the 5 V clamp alone and were taken up when
it was built (cases 41 and 42). Cases 32 and 39 above were closed then too.
Figures are from ``make char5v`` on the schematic and from ``signoff run
signoff/arlclamp5v.toml`` on the extracted clamp with its tub and straps, in the
CI run on a clean clone of commit 57d6c5c (``doc/arlclamp5v.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 41
     - The 5 V limits did not fit together: V_h of at least 6.0 V at ff_hot
       and V_on spreading by 1.26 to 1.33 gave 8.2 to 8.6 V at ss_hot against
       8.0 V.
     - serious
     - V_h at least 5.8 V at ff_hot and ff_cold, the straps at most 0.3 V,
       ff_cold a 5 V corner, and the body current, V_on and V_h characterised
       before the sizes were fixed. The hold is regulated (gate 0.14 to 0.78 V
       below VDD on the extracted clamp): the 18 V pulse peaks at 6.86 to
       7.75 V with the drawn straps (1.36 ohm), and V_h is 6.10 and 6.13 V at
       ff_hot and ff_cold.
     - ``isub5v`` and ``hold5v`` at five corners (``make char5v``), the row
       ``release5v`` at ff_hot and ff_cold, ``clamp5v`` at five corners
   * - 42
     - The 5 V trigger edge (10 V in 5 ns) kept a smaller ratio to the 20 ns
       ramp's slope than arlclamp's.
     - moderate
     - 10 V in 4.5 ns, the ratio 8.1 of arlclamp. On the extracted clamp the
       gate passes 2.5 V within 3.24 to 3.76 ns, while the 20 ns and 10 ns
       ramps draw at most 0.515 and 0.978 mA.
     - ``trigger5v``, ``ramp5v`` and ``ramp_fast5v`` at five corners

Fifth review
------------

Both drawn clamps were then cloned and run as a new user would on further
stresses: human-body-model discharges through their tail, weak sources through
50 ohm and 1 kohm, and slow rises. Every discharge that decays through the
hold's floor, or never reaches it, charged the rail towards the drain
junction's breakdown. The plan gained a guard, and that change was read against
the requirements and the measured figures (cases 43 to 49). A chip netlist that
holds both clamps was run after (case 50).

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 43
     - No single element meets both ends of the guard's window: 50 nA at
       1.98 V at ff_hot against about 40 uA into pgate at the ceiling at
       ss_cold is 2.9 decades over a voltage ratio of about 1.67.
     - serious
     - The guard has gain. Two thick-oxide pfets lift a sense node against a
       native load, and a small nfet on that node pulls pgate. Checked on
       three kinds of element first: each alone draws less at 3.2 V at
       ss_cold than, or about as much as, at 2.5 V at ff_hot, while the
       guard draws 34 nA at 1.98 V, 146 nA at 2.5 V (ff_hot) and fires at
       3.2 V (ss_cold). The level is 2.98 to 3.44 V on the drawn clamp.
     - ``guard_elements`` at five corners (``make char``); rows
       ``guard_level`` and ``ceiling_level`` at five corners
   * - 44
     - The ceiling was judged only on a slow ramp, while the stresses that
       need it cross the level at 0.35 to 1 V/ns, so the rail overshoots the
       level by the slope times the firing delay.
     - serious
     - The hand check aims at 3.2 V (4.0 V less 0.4 V/ns times 2 ns), and
       binding rows sit on the fast stresses. On the drawn clamp the 4, 6 and
       9 V pulses peak at 2.63 to 3.54 V and the 300 V discharge at 3.38 to
       3.66 V over 1.5 us.
     - rows ``ceiling_stress`` and ``ceiling_hbm`` at five corners
   * - 45
     - The 2.5 V no-fire level lies under the ring after release on the
       inductive supply (2.27 to 2.94 V before the guard), so a guard there
       could fire on the ring and feed it.
     - serious
     - The level was placed above the ring. With the guard the first swings
       after the clamp lets go reach 2.50 to 3.17 V (0.1 ns step, own supply
       and 1.98 V), 0.04 V under the level at the closest corner (tt on
       1.98 V). The clamp lets go with 0.02 to 1.96 uA left.
       The 5 V clamp's ring (9 V for 10 ns on its supply) peaks at 4.92 to
       5.61 V and it lets go with 0.02 to 0.06 uA left (CI run), before any guard.
     - rows ``latchon_inductive``, ``latchon`` and ``ontime`` at five corners;
       ``latchon_inductive5v`` at five corners
   * - 46
     - The 5 V ramp row has 0.022 mA left at ss_hot, less than the guard's
       0.05 mA budget, and capacitance at pgate slows pgate's lag path.
     - moderate
     - The 5 V ramp budget is 0.02 mA, counted when the 5 V guard is sized.
       arlclamp's guard adds MG's drain to pgate: ramp rises by 0.0003 mA at
       ff_hot and 0.001 mA at ss_hot, ramp_fast by 0.026 and 0.002 mA (CI
       run of commit afe713e, without the guard, against the signoff run on
       commit dc5b458). The 5 V candidates added at most
       0.001 mA, but none met the other rows when drawn, so the 5 V clamp has
       no guard yet (``doc/failures.rst``).
     - ``arlclamp5v-guard`` on the pending list; for arlclamp, rows ``ramp``
       and ``ramp_fast`` at ff_hot and ss_hot
   * - 47
     - In arlclamp5v the body cannot be the guard's node, since the hold
       shunt holds BODY through about 100 ohm while the gate is high.
     - moderate
     - The 5 V guard pulls pgate only, as arlclamp's does. Not built yet.
     - ``arlclamp5v-guard`` on the pending list
   * - 48
     - After a switch-on to 1.98 V the sense node stays near 0.9 V at
       ss_cold, and a thin MG then held a 4 V transient's clamp on for 2.77 us.
     - serious
     - Thick-oxide MG, steeper at -40 C: 0.023 us at most.
     - row ``latchon_switch``
   * - 49
     - At ss_cold a rail held at 4 V or more keeps the clamp on after it
       returns, fully on for tens of microseconds after 5 V.
     - moderate
     - Stated in the datasheet.
     - no row; release deck at those levels
   * - 50
     - In one netlist with both top levels, both clamps took the tub that was
       included last.
     - moderate
     - Each tub has parameter names of its own (tub5v_area, tub5v_perim).
     - ``tests/test_top_levels.py``, both orders
