Design review
=============

The plan was reviewed before design by reviewers with no part in it, who worked
concrete cases by hand. A second reading of the plan and the specification added
cases 9 and 10, and a review of the first cut added case 11. Each case below has
the run in this project that covers it.
concrete cases by hand. Later readings of the first cut and of the changed plan
added cases 9 to 14. Each case below has the run in this project that covers it.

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
       body-current characterisation at tt, ss and ff. The 10 um finger at
       L = 0.18 um still gives zero at ff_hot there.
     - ``isub`` bench at tt, ss_cold and ff_hot (``make char``), tlp rows at
       ff_hot
   * - 2
     - With the gate partly on, the hold loop has a gain near 2000 and relaxes
       into oscillation. A BigFET too wide pulls VDD below the release voltage.
     - serious
     - The hold is a saturated state. 60 fingers (240 um) set V_on at 200 mA
       to 2.51 to 2.68 V over the corners, above the release voltage (hold
       bench, schematic).
     - ``hold_stability`` at every corner, ``hold`` and ``loopgain`` benches
   * - 3
     - With the clamp off, the rail passes 3.0 V 3.65 ns into the 13 V pulse.
       A trigger budgeted on the slower edge leaves a first-edge peak above
       3.0 V.
     - serious
     - The clamp conducts early enough that the first edge does not overshoot
       the hold voltage. The time to 200 mA is printed beside the peak.
     - ``tlp`` (``vdd_max_v``, ``t_200ma_s``) at ss_cold
   * - 4
     - At ss_cold the body peaks under Mn's threshold with the coupling
       junctions biased and Rbody at res low.
     - serious
     - The coupling is 400 um2 of n+/p-well diode with Rbody near 4 kohm. The
       body passes 0.6 V within 1.5 ns on the trigger edge at every corner
       (trigger bench, schematic).
     - ``trigger`` at ss_cold (``body_0v6_ns``), ``ramp`` at ff_hot
   * - 5
     - A resistive latch from the gate back into the body releases below the
       biased rail at ff_hot and tt, so the clamp latches on.
     - serious
     - No such latch is used. The hold rests on the BigFET body current alone.
     - ``latchon`` at ff_hot, ``tlp`` at ss_cold
   * - 6
     - The fault "BigFET body tied to VSS" escapes the trigger row, since the
       coupling and the pgate lag still trigger the stage.
     - moderate
     - The fault is aimed at the hold, on the typical-only row.
     - fault ``body_to_vss`` fails ``spec:clamp_typical`` (9.36 V, tlp
       bench at tt, schematic)
   * - 7
     - Only the trigger row was planned on the extracted clamp, although every
       row applies to the extracted layout.
     - moderate
     - Every row will run on the whole extracted clamp once it is drawn.
     - not built yet (``layout`` on the pending list)
   * - 8
     - The plan counted 40 simulator runs where about 85 are needed.
     - moderate
     - The run time of every bench is kept in the README, and the fault is
       aimed at a one-corner row.
     - a whole CI run on a clean clone, timed in the README
   * - 9
     - A discharge well below 200 mA (4 V through 50 ohm) releases the clamp,
       and the slower recharge no longer triggers it, so the rail settles near
       4 V.
     - serious
     - Still open. The clamp has no level-sensitive path below the coupling
       threshold. The case is kept as a row and listed as pending.
     - ``stress_low`` (4, 6 and 9 V through 50 ohm) at every corner
   * - 10
     - A fast falling edge in the latch-on bench can reset a clamp that a
       slowly falling rail would leave latched at 1.98 V.
     - moderate
     - The release voltage is 2.30 V or more at every corner (hold bench,
       schematic), so the slow case also releases. The case is kept as a row.
     - ``release_slow`` (rail lowered to 1.98 V over 1 us) at every corner
   * - 12
     - A reversed 13 V pulse through 50 ohm finds no body diode to VSS, since
       the BigFET sits in an isolated p-well, and takes VDD to -5.4 V at tt
       and -5.9 V at ff_hot (reverse bench, schematic without the diode).
     - serious
     - A p+/n-well diode from VSS to VDD (reverse leaf, one stripe of 1 by
       200 um in the VDD n-well ring round the tub) holds VDD at -0.85 to
       -1.11 V over the corners (reverse bench, schematic).
     - ``reverse`` (lowest VDD at least -1.5 V) at every corner
   * - 17
     - The reversed-pulse run stops with "Timestep too small" as the rail
       recovers. Separately, the sign-off gmin of 1e-10 S adds to the standby
       leakage (4.07 nA at tt against 2.64 nA with the default gmin).
     - moderate
     - The stall is a charge step in ngspice's diode sidewall model at 0.1 V
       forward on the coupling diodes, not a floating node. The reverse bench
       ends 6 ns after the pulse, before the slow crossing. A separate bench
       sets the default gmin in its own deck.
     - ``reverse`` completes at every corner; ``leakage_gmin`` at tt and
       ff_hot (no row)
   * - 11
     - Weak source. A 4 V pulse through 50 ohm lifts the body to 0.54 V at tt
       and never fires the stage. A 6 V pulse fires it at VDD = 1.79 V, far
       below the release voltage, so it lets go and the rail ends at 6.0 V.
       Case 9 gave the wrong cause for 4 V.
     - serious
     - The hold has a floor in current, and the recharge of a 4 V source after
       a release (0.17 V/ns) is slower than a 10 ns supply ramp, which must not
       fire the clamp. Three recorded attempts left the row at 6.0 V, so it is
       listed as pending with that figure.
     - ``stress`` at tt, ss_cold and ff_hot, printing ``vdd_max_v``,
       ``i_mean_ma`` and ``i_swing_ma`` for each level
   * - 11
     - A variant with a slow gate (Rp near 39 kohm) met the rows but drew
       about 120 mA on a 10 ns, 1.98 V ramp, and on a rail fed through
       0.5 ohm and 50 nH at ff_hot it oscillated for good after a trigger.
     - serious
     - No slow gate. Rp x C(gate) stays near 2 ns. The 10 ns ramp peaks at
       0.15 to 0.18 mA, and after the transient on the inductive rail the
       current falls to leakage at every corner (schematic).
     - ``ramp_fast`` (``ramp_fast`` bench) and ``latchon_inductive``
       (``inductive`` bench, mean of the rectified current over the last
       0.1 us) at every corner
   * - 12
     - A 20 ns gate decay holds the BigFET on for the same time after any
       event shorter than that, which is an RC on-timer.
     - serious
     - The gate decay stays a few ns. The clamp current falls below 10 uA
       3.1 to 5.5 ns after the end of a 4 V event on the biased rail, the
       same to 0.1 ps for 2 ns and 10 ns events (schematic).
     - ``ontime`` (``ontime`` bench, 2 and 10 ns flat) at every corner
   * - 13
     - Once the clamp stops at a few tens of milliamperes, the 100 pF HBM
       source still holds tens of volts and shares them with the rail, so
       VDD ends far above 3.0 V.
     - serious
     - No fix inside the topology, which has no level-sensitive path. VDD
       ends at 3.4 to 8.6 V 1.5 us into a 300 V discharge (schematic).
     - stretch row ``hbm_end`` (``hbm`` bench, peak VDD, VDD at the end and
       the last time above 1 mA printed) at every corner
   * - 14
     - ngspice stalls under an HBM-like discharge and past the top of the
       trigger edge, so those checks cannot run.
     - moderate
     - The HBM stall came from the kit's body resistance network, which nf
       does not scale. The BigFET is six devices of ten fingers. The trigger
       stall follows the trapezoidal rule and is gone with gear integration.
     - ``hbm`` ends at every corner, ``trigger`` runs to 20 ns at every
       corner
