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
     - 2.4092 (met)
     - 2.5115 (met)
   * - Peak VDD, 13 V 50 ohm 2 ns/100 ns pulse
     - at most 3 V
     - 2.6864 (met)
     - 2.621 (met)
     - 2.5945 (met)
     - 2.4092 (met)
     - 2.5115 (met)
   * - Clamp current peak-to-peak from 50 to 100 ns over its mean, 13 V pulse
     - at most 20 %
     - 9.696e-07 (met)
     - 0.00013919 (met)
     - 1.4415e-06 (met)
     - 0.00061276 (met)
     - 0 (met)
   * - BigFET gate past 0.9 V after the start of a 4 V pulse with 5 ns rise
     - at most 4 ns
     - 2.0727 (met)
     - 2.3056 (met)
     - 2.1651 (met)
     - 2.0058 (met)
     - 2.1766 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 20 ns
     - at most 1 mA
     - 0.19648 (met)
     - 0.21079 (met)
     - 0.20659 (met)
     - 0.18921 (met)
     - 0.21356 (met)
   * - Peak clamp current over ten power-gate switch-ons, 20 ns edges, 1 us apart
     - at most 1 mA
     - 0.16324 (met)
     - 0.19311 (met)
     - 0.18933 (met)
     - 0.18936 (met)
     - 0.17751 (met)
   * - Peak clamp current over ten power-gate switch-ons, fixed-seed mismatch
     - at most 1 mA
     - 0.1634 (met)
     - 0.1933 (met)
     - 0.18953 (met)
     - 0.18953 (met)
     - 0.17769 (met)
   * - Time from the start of a 4 V 10 ns transient on the biased rail until the clamp current stays below 10 uA
     - at most 1 us
     - 0.021222 (met)
     - 0.018573 (met)
     - 0.020594 (met)
     - 0.020891 (met)
     - 0.019517 (met)
   * - Standby leakage at 1.8 V, 27 C, typical corner
     - at most 200 nA
     - 951.68 (missed)
     - 24.531 (met)
     - 24.531 (met)
     - 22.816 (met)
     - 24.768 (met)
   * - Leakage at 1.98 V, 85 C, fast corner
     - at most 2000 nA
     - 951.68 (met (stretch))
     - 24.531 (met (stretch))
     - 24.531 (met (stretch))
     - 22.816 (met (stretch))
     - 24.768 (met (stretch))
   * - Peak VDD, 4, 6 and 9 V 50 ohm 2 ns/100 ns pulses
     - at most 3 V
     - 3.5439 (met)
     - 3.2767 (met)
     - 3.1203 (met)
     - 2.9553 (met)
     - 3.2298 (met)
   * - VDD at which the clamp current first passes 1 mA, rail raised 0 to 6 V in 10 us through 1 kohm
     - at least 2.5 V
     - 3.4389 (met)
     - 3.2453 (met)
     - 3.1854 (met)
     - 3.1725 (met)
     - 2.8693 (met)
   * - Highest VDD, rail raised 0 to 6 V in 10 us through 1 kohm
     - at most 4 V
     - 3.5926 (missed (stretch))
     - 3.509 (missed (stretch))
     - 3.463 (missed (stretch))
     - 3.4179 (missed (stretch))
     - 3.1565 (missed (stretch))
   * - Peak VDD over 1.5 us of a 300 V, 100 pF, 1.5 kohm discharge, tail included
     - at most 4 V
     - 3.6566 (missed (stretch))
     - 3.6261 (missed (stretch))
     - 3.5897 (missed (stretch))
     - 3.4107 (missed (stretch))
     - 3.2332 (missed (stretch))
   * - Clamp current 2 us after a triggered clamp's stiff rail is lowered to 1.98 V over 1 us
     - at most 10 uA
     - 1.955 (met)
     - 0.03471 (met)
     - 0.034711 (met)
     - 0.022816 (met)
     - 1.3605 (met)
   * - Lowest VDD, -13 V 50 ohm 2 ns/100 ns pulse
     - at least -1.5 V
     - -1.061 (met)
     - -1.1817 (met)
     - -1.1855 (met)
     - -1.3048 (met)
     - -1.3091 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 10 ns
     - at most 1 mA
     - 0.48344 (met)
     - 0.3996 (met)
     - 0.39177 (met)
     - 0.36124 (met)
     - 0.40374 (met)
   * - Mean \|clamp current\| over the last 0.1 us after a 4 V 10 ns transient, rail fed through 0.5 ohm and 50 nH
     - at most 10 uA
     - 0.95168 (met)
     - 0.024531 (met)
     - 0.024531 (met)
     - 0.022816 (met)
     - 0.025204 (met)
   * - Time from the end of a 4 V event on the biased rail until the clamp current stays below 10 uA, 2 and 10 ns flat
     - at most 20 ns
     - 7.2648 (met)
     - 4.8661 (met)
     - 6.7497 (met)
     - 7.2392 (met)
     - 5.6369 (met)
   * - VDD 1.5 us into a 300 V, 100 pF, 1.5 kohm discharge
     - at most 3 V
     - 2.9841 (met (stretch))
     - 3.1597 (missed (stretch))
     - 2.9202 (met (stretch))
     - 2.1792 (met (stretch))
     - 2.6928 (met (stretch))
