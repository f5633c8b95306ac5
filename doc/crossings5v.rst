Crossing results of arlclamp5v
==============================

This page is written by ``crossings/table.py`` from the sign-off tables of the runs
that ``make crossings5v`` makes. Each bench was run once with ``signoff sim`` on the extracted clamp at each
crossing corner of ``crossings/arlclamp5v_crossings.toml``, the power-gate row with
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
     - 4.5 V
     - 85 C
     - res high, cap high
   * - tt_rc_low
     - tt
     - 5.0 V
     - 27 C
     - res low, cap low
   * - tt_rc_high
     - tt
     - 5.0 V
     - 27 C
     - res high, cap high
   * - ff_cold_rc_high
     - ff
     - 5.5 V
     - -40 C
     - res high, cap high
   * - ss_cold_rc_high
     - ss
     - 4.5 V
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
   * - Peak VDD, 18 V 50 ohm 2 ns/100 ns pulse, with the straps
     - at most 8 V
     - 7.1936 (met)
     - 7.0735 (met)
     - 7.0391 (met)
     - 6.8517 (met)
     - 6.8829 (met)
   * - Clamp current peak-to-peak from 50 to 100 ns over its mean, 18 V pulse
     - at most 20 %
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 4.4975e-07 (met)
   * - BigFET gate past 2.5 V after the start of a 0 to 10 V edge of 4.5 ns through 1 ohm
     - at most 4 ns
     - 3.3416 (met)
     - 3.4371 (met)
     - 3.329 (met)
     - 3.1865 (met)
     - 3.2874 (met)
   * - Peak clamp current, supply ramp 0 to 5.5 V in 20 ns through 1 ohm
     - at most 1 mA
     - 0.44539 (met)
     - 0.47645 (met)
     - 0.46935 (met)
     - 0.42903 (met)
     - 0.48534 (met)
   * - Peak clamp current, supply ramp 0 to 5.5 V in 10 ns through 1 ohm
     - at most 1 mA
     - 0.85059 (met)
     - 0.91237 (met)
     - 0.89583 (met)
     - 0.82611 (met)
     - 0.92763 (met)
   * - Peak clamp current over ten switch-ons to the supply, 20 ns edges, 1 us apart
     - at most 1 mA
     - 0.36865 (met)
     - 0.43541 (met)
     - 0.42902 (met)
     - 0.42904 (met)
     - 0.40153 (met)
   * - Peak clamp current over ten switch-ons to the supply, fixed-seed mismatch
     - at most 1 mA
     - 0.3688 (met)
     - 0.43557 (met)
     - 0.42921 (met)
     - 0.42919 (met)
     - 0.4017 (met)
   * - Time from the start of a 10 V 10 ns transient on the biased rail until the clamp current stays below 10 uA
     - at most 1 us
     - 0.027622 (met)
     - 0.023133 (met)
     - 0.026483 (met)
     - 0.02633 (met)
     - 0.024918 (met)
   * - Standby leakage at 5.0 V, 27 C, typical corner
     - at most 200 nA
     - 43.403 (met)
     - 26.457 (met)
     - 26.457 (met)
     - 29.246 (met)
     - 23.411 (met)
   * - Leakage at 5.5 V, 85 C, fast corner
     - at most 2000 nA
     - 43.403 (met (stretch))
     - 26.457 (met (stretch))
     - 26.457 (met (stretch))
     - 29.246 (met (stretch))
     - 23.411 (met (stretch))
   * - Lowest VDD, -13 V 50 ohm 2 ns/100 ns pulse
     - at least -1.5 V
     - -1.339 (met)
     - -1.3837 (met)
     - -1.3853 (met)
     - -1.4252 (met)
     - -1.4275 (met)
   * - Release voltage (gate through 2.5 V) on a stiff rail lowered slowly from 9 V
     - at least 5.8 V
     - 6.1003 (met)
     - 6.1319 (met)
     - 6.1043 (met)
     - 6.11 (met)
     - 6.0641 (met)
