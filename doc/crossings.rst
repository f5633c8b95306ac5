Crossing results
================

This page is written by ``crossings/table.py`` from the runs of ``make crossings``.
Each bench was run once with ``signoff sim`` on the extracted clamp at each
crossing corner of ``crossings/arlclamp_crossings.toml``, the power-gate row with
its 20 mismatch samples too. ff_hot_tub is ff_hot with the tub junction raised from
the 0.12 fF/um2 that Magic extracts to the kit's 0.39 fF/um2, as a capacitor from
body to VDD. Each cell gives the figure that sign-off printed and its verdict,
worst over the levels of a row that has several. The specification sets the
leakage rows at tt and ff_hot only, so their verdicts here are for information.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - res low, cap low
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - res high, cap high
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
   * - ff_hot_tub
     - ff
     - 1.98 V
     - 85 C
     - res high, cap high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - tt_rc_low
     - tt_rc_high
     - ff_hot_tub
   * - Peak VDD, 13 V 50 ohm 2 ns/100 ns pulse, typical corner
     - at most 3 V
     - 2.9924 (met)
     - 2.3369 (met)
     - 2.733 (met)
     - 2.6456 (met)
     - 2.6337 (met)
     - 2.7335 (met)
   * - Peak VDD, 13 V 50 ohm 2 ns/100 ns pulse
     - at most 3 V
     - 2.9924 (met)
     - 2.3369 (met)
     - 2.733 (met)
     - 2.6456 (met)
     - 2.6337 (met)
     - 2.7335 (met)
   * - Clamp current peak-to-peak from 50 to 100 ns over its mean, 13 V pulse
     - at most 20 %
     - 0 (met)
     - 0.11443 (met)
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 0 (met)
   * - BigFET gate past 0.9 V after the start of a 4 V pulse with 5 ns rise
     - at most 4 ns
     - 3.9608 (met)
     - 2.1227 (met)
     - 2.099 (met)
     - 2.4633 (met)
     - 2.266 (met)
     - 1.9755 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 20 ns
     - at most 1 mA
     - 0.14392 (met)
     - 0.12204 (met)
     - 0.13185 (met)
     - 0.13254 (met)
     - 0.1337 (met)
     - 0.1584 (met)
   * - Peak clamp current over ten power-gate switch-ons, 20 ns edges, 1 us apart
     - at most 1 mA
     - 0.11715 (met)
     - 0.12253 (met)
     - 0.10021 (met)
     - 0.11905 (met)
     - 0.12418 (met)
     - 0.15324 (met)
   * - Peak clamp current over ten power-gate switch-ons, fixed-seed mismatch
     - at most 1 mA
     - 0.11849 (met)
     - 0.124 (met)
     - 0.1077 (met)
     - 0.12345 (met)
     - 0.12531 (met)
     - 0.15828 (met)
   * - Time from the start of a 4 V 10 ns transient on the biased rail until the clamp current stays below 10 uA
     - at most 1 us
     - 0.020293 (met)
     - 0.019239 (met)
     - 0.018805 (met)
     - 0.017538 (met)
     - 0.018962 (met)
     - 0.020336 (met)
   * - Standby leakage at 1.8 V, 27 C, typical corner
     - at most 200 nA
     - 18.378 (met)
     - 15.186 (met)
     - 481.32 (missed)
     - 15.762 (met)
     - 15.763 (met)
     - 976.74 (missed)
   * - Leakage at 1.98 V, 85 C, fast corner
     - at most 2000 nA
     - 18.378 (met (stretch))
     - 15.186 (met (stretch))
     - 481.32 (met (stretch))
     - 15.762 (met (stretch))
     - 15.763 (met (stretch))
     - 976.74 (met (stretch))
   * - Peak VDD, 4, 6 and 9 V 50 ohm 2 ns/100 ns pulses
     - at most 3 V
     - 5.9997 (missed)
     - 5.9968 (missed)
     - 3.9977 (missed)
     - 5.9996 (missed)
     - 5.9995 (missed)
     - 3.9976 (missed)
   * - Clamp current 2 us after a triggered clamp's stiff rail is lowered to 1.98 V over 1 us
     - at most 10 uA
     - 0.025162 (met)
     - 0.015185 (met)
     - 0.97674 (met)
     - 0.018419 (met)
     - 0.01842 (met)
     - 0.97674 (met)
   * - Lowest VDD, -13 V 50 ohm 2 ns/100 ns pulse
     - at least -1.5 V
     - -0.89365 (met)
     - -1.1189 (met)
     - -0.89369 (met)
     -  (not measured)
     - -1.0115 (met)
     - -0.8937 (met)
   * - Peak clamp current, supply ramp 0 to 1.98 V in 10 ns
     - at most 1 mA
     - 0.26506 (met)
     - 0.22597 (met)
     - 0.24617 (met)
     - 0.25039 (met)
     - 0.25912 (met)
     - 72.119 (missed)
   * - Mean \|clamp current\| over the last 0.1 us after a 4 V 10 ns transient, rail fed through 0.5 ohm and 50 nH
     - at most 10 uA
     - 0.018378 (met)
     - 0.015187 (met)
     - 0.48131 (met)
     - 0.015768 (met)
     - 0.015769 (met)
     - 0.97674 (met)
   * - Time from the end of a 4 V event on the biased rail until the clamp current stays below 10 uA, 2 and 10 ns flat
     - at most 20 ns
     - 6.0574 (met)
     - 5.9845 (met)
     - 4.7575 (met)
     - 3.7242 (met)
     - 5.0366 (met)
     - 6.569 (met)
   * - VDD 1.5 us into a 300 V, 100 pF, 1.5 kohm discharge
     - at most 3 V
     - 6.2294 (missed (stretch))
     - 4.7835 (missed (stretch))
     - 3.459 (missed (stretch))
     - 8.09 (missed (stretch))
     - 4.0707 (missed (stretch))
     - 3.1374 (missed (stretch))
