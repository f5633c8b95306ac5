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
     - 2.6211 (met)
     - 2.5945 (met)
     - 2.4088 (met)
     - 2.5115 (met)
   * - Peak VDD, 13 V 50 ohm 2 ns/100 ns pulse
     - at most 3 V
     - 2.6864 (met)
     - 2.6211 (met)
     - 2.5945 (met)
     - 2.4088 (met)
     - 2.5115 (met)
   * - Clamp current peak-to-peak from 50 to 100 ns over its mean, 13 V pulse
     - at most 20 %
     - 4.848e-07 (met)
     - 0.00034459 (met)
     - 3.3636e-06 (met)
     - 0.0016152 (met)
     - 0 (met)
   * - BigFET gate past 0.9 V after the start of a 4 V pulse with 5 ns rise
     - at most 4 ns
     - 2.0715 (met)
     - 2.3035 (met)
     - 2.1635 (met)
     - 2.0051 (met)
     - 2.1754 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 20 ns
     - at most 1 mA
     - 0.19642 (met)
     - 0.21074 (met)
     - 0.20654 (met)
     - 0.18915 (met)
     - 0.21351 (met)
   * - Peak clamp current over ten power-gate switch-ons, 20 ns edges, 1 us apart
     - at most 1 mA
     - 0.16319 (met)
     - 0.19306 (met)
     - 0.18928 (met)
     - 0.1893 (met)
     - 0.17746 (met)
   * - Peak clamp current over ten power-gate switch-ons, fixed-seed mismatch
     - at most 1 mA
     - 0.16334 (met)
     - 0.19323 (met)
     - 0.18946 (met)
     - 0.18945 (met)
     - 0.17763 (met)
   * - Time from the start of a 4 V 10 ns transient on the biased rail until the clamp current stays below 10 uA
     - at most 1 us
     - 0.021226 (met)
     - 0.018572 (met)
     - 0.020584 (met)
     - 0.020868 (met)
     - 0.01951 (met)
   * - Standby leakage at 1.8 V, 27 C, typical corner
     - at most 200 nA
     - 951.15 (missed)
     - 24.345 (met)
     - 24.345 (met)
     - 22.617 (met)
     - 164.28 (met)
   * - Leakage at 1.98 V, 85 C, fast corner
     - at most 2000 nA
     - 951.15 (met (stretch))
     - 24.345 (met (stretch))
     - 24.345 (met (stretch))
     - 22.617 (met (stretch))
     - 164.28 (met (stretch))
   * - Peak VDD, 4, 6 and 9 V 50 ohm 2 ns/100 ns pulses
     - at most 3 V
     - 3.6206 (met)
     - 3.352 (met)
     - 3.1473 (met)
     - 2.9636 (met)
     - 3.0563 (met)
   * - VDD at which the clamp current first passes 1 mA, rail raised 0 to 6 V in 10 us through 1 kohm
     - at least 2.5 V
     - 3.4348 (met)
     - 3.175 (met)
     - 3.1101 (met)
     - 3.1019 (met)
     - 2.7431 (met)
   * - Highest VDD, rail raised 0 to 6 V in 10 us through 1 kohm
     - at most 4 V
     - 3.5947 (missed (stretch))
     - 3.4513 (missed (stretch))
     - 3.3979 (missed (stretch))
     - 3.3578 (missed (stretch))
     - 2.992 (met (stretch))
   * - Peak VDD over 1.5 us of a 300 V, 100 pF, 1.5 kohm discharge, tail included
     - at most 4 V
     - 3.7093 (missed (stretch))
     - 3.6466 (missed (stretch))
     - 3.6041 (missed (stretch))
     - 3.3994 (missed (stretch))
     - 3.0658 (missed (stretch))
   * - Clamp current 2 us after a triggered clamp's stiff rail is lowered to 1.98 V over 1 us
     - at most 10 uA
     - 1.9542 (met)
     - 0.034504 (met)
     - 0.034504 (met)
     - 0.022617 (met)
     - 8.7208 (met)
   * - Lowest VDD, -13 V 50 ohm 2 ns/100 ns pulse
     - at least -1.5 V
     - -1.0611 (met)
     - -1.1819 (met)
     - -1.1856 (met)
     - -1.3049 (met)
     - -1.3091 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 10 ns
     - at most 1 mA
     - 0.47 (met)
     - 0.39949 (met)
     - 0.39169 (met)
     - 0.36112 (met)
     - 0.40364 (met)
   * - Mean \|clamp current\| over the last 0.1 us after a 4 V 10 ns transient, rail fed through 0.5 ohm and 50 nH
     - at most 10 uA
     - 0.95115 (met)
     - 0.024345 (met)
     - 0.024345 (met)
     - 0.022617 (met)
     - 0.18766 (met)
   * - Time from the end of a 4 V event on the biased rail until the clamp current stays below 10 uA, 2 and 10 ns flat
     - at most 20 ns
     - 7.2426 (met)
     - 4.8562 (met)
     - 6.7369 (met)
     - 7.2266 (met)
     - 5.8085 (met)
   * - VDD 1.5 us into a 300 V, 100 pF, 1.5 kohm discharge
     - at most 3 V
     - 2.7513 (met (stretch))
     - 2.4838 (met (stretch))
     - 2.1897 (met (stretch))
     - 2.2542 (met (stretch))
     - 2.5163 (met (stretch))
