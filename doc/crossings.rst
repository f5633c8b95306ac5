Crossing results
================

This page is written by ``crossings/table.py`` from the sign-off tables of the runs
that ``make crossings`` makes. Each bench was run once with ``signoff sim`` on the extracted clamp at each
crossing corner of ``crossings/arlclamp_crossings.toml``, the power-gate row with
its 20 mismatch samples too, with the kit's tub junction and the drawn straps.
Each cell gives the figure that sign-off printed and its verdict,
worst over the levels of a row that has several. The specification sets the
leakage rows at tt and ff_hot only, so their verdicts here are for information.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - res high, cap high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - res low, cap low
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - res high, cap high
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - -40 C
     - res high, cap high
   * - ss_cold_rc_high
     - ss
     - 1.62 V
     - -40 C
     - res high, cap high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - tt_rc_low
     - tt_rc_high
     - ff_cold_rc_high
     - ss_cold_rc_high
   * - Peak VDD, 13 V 50 ohm 2 ns/100 ns pulse, typical corner
     - at most 3 V
     - 2.6864 (met)
     - 2.621 (met)
     - 2.5945 (met)
     - 2.4094 (met)
     - 2.5114 (met)
   * - Peak VDD, 13 V 50 ohm 2 ns/100 ns pulse
     - at most 3 V
     - 2.6864 (met)
     - 2.621 (met)
     - 2.5945 (met)
     - 2.4094 (met)
     - 2.5114 (met)
   * - Clamp current peak-to-peak from 50 to 100 ns over its mean, 13 V pulse
     - at most 20 %
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 0 (met)
   * - BigFET gate past 0.9 V after the start of a 4 V pulse with 5 ns rise
     - at most 4 ns
     - 2.0709 (met)
     - 2.3016 (met)
     - 2.1611 (met)
     - 2.0035 (met)
     - 2.1723 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 20 ns
     - at most 1 mA
     - 0.11908 (met)
     - 0.13148 (met)
     - 0.12844 (met)
     - 0.11416 (met)
     - 0.13543 (met)
   * - Peak clamp current over ten power-gate switch-ons, 20 ns edges, 1 us apart
     - at most 1 mA
     - 0.099151 (met)
     - 0.12062 (met)
     - 0.11789 (met)
     - 0.11427 (met)
     - 0.11291 (met)
   * - Peak clamp current over ten power-gate switch-ons, fixed-seed mismatch
     - at most 1 mA
     - 0.099241 (met)
     - 0.12073 (met)
     - 0.118 (met)
     - 0.11436 (met)
     - 0.11302 (met)
   * - Time from the start of a 4 V 10 ns transient on the biased rail until the clamp current stays below 10 uA
     - at most 1 us
     - 0.021254 (met)
     - 0.018714 (met)
     - 0.020639 (met)
     - 0.020907 (met)
     - 0.019464 (met)
   * - Standby leakage at 1.8 V, 27 C, typical corner
     - at most 200 nA
     - 944.99 (missed)
     - 21.006 (met)
     - 21.007 (met)
     - 18.885 (met)
     - 14.258 (met)
   * - Leakage at 1.98 V, 85 C, fast corner
     - at most 2000 nA
     - 944.99 (met (stretch))
     - 21.006 (met (stretch))
     - 21.007 (met (stretch))
     - 18.885 (met (stretch))
     - 14.258 (met (stretch))
   * - Peak VDD, 4, 6 and 9 V 50 ohm 2 ns/100 ns pulses
     - at most 3 V
     - 3.9957 (missed)
     - 5.9993 (missed)
     - 3.9994 (missed)
     - 5.9919 (missed)
     - 5.9993 (missed)
   * - Clamp current 2 us after a triggered clamp's stiff rail is lowered to 1.98 V over 1 us
     - at most 10 uA
     - 1.9186 (met)
     - 0.025262 (met)
     - 0.025262 (met)
     - 0.018885 (met)
     - 0.017449 (met)
   * - Lowest VDD, -13 V 50 ohm 2 ns/100 ns pulse
     - at least -1.5 V
     - -1.1244 (met)
     - -1.2321 (met)
     - -1.236 (met)
     - -1.3345 (met)
     - -1.3386 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 10 ns
     - at most 1 mA
     - 0.3178 (met)
     - 0.24679 (met)
     - 0.24355 (met)
     - 0.21595 (met)
     - 0.25329 (met)
   * - Mean \|clamp current\| over the last 0.1 us after a 4 V 10 ns transient, rail fed through 0.5 ohm and 50 nH
     - at most 10 uA
     - 0.94499 (met)
     - 0.021006 (met)
     - 0.021007 (met)
     - 0.018885 (met)
     - 0.014258 (met)
   * - Time from the end of a 4 V event on the biased rail until the clamp current stays below 10 uA, 2 and 10 ns flat
     - at most 20 ns
     - 7.1902 (met)
     - 4.8276 (met)
     - 6.7004 (met)
     - 7.1992 (met)
     - 5.5939 (met)
   * - VDD 1.5 us into a 300 V, 100 pF, 1.5 kohm discharge
     - at most 3 V
     - 2.6397 (met (stretch))
     - 6.8417 (missed (stretch))
     - 3.9704 (missed (stretch))
     - 5.6189 (missed (stretch))
     - 4.9116 (missed (stretch))
