arlclamp5v, the 5 V clamp: characterisation, drawing and sign-off
==================================================================

arlclamp5v carries arlclamp's technique to a 5 V rail with the kit's g5v0d10v5
devices (gate rated 5.5 V, drain 10.5 V, L at least 0.5 um). This page records
the characterisation that chose its devices and sizes, the window arithmetic,
the first cut on its schematic at the five corners, with its straps, wire loads
and tub estimated, and then the drawn clamp and its sign-off on the extraction
(`Drawn and extracted`_), which changed the reverse diode and Rp.

Unless a line says otherwise, the figures come from ``make char5v`` (the
``mn5v``, ``isub5v`` and ``hold5v`` benches of ``signoff/arlclamp5v.toml`` at
the five corners, kit devices or the schematic) on the sources of commit
9eeb576, and from ``signoff run signoff/arlclamp5v.toml`` on the schematic in
the CI run on a clean clone of that commit. "Trial netlist" marks figures from a hand-typed netlist of the same
devices used while sizing, with the kit's diodes at their own rs and the BigFET
as one device of 22 fingers. It is not kept in the project, so those figures are
what led to a size, not sign-off figures.

Circuit
-------

The blocks are arlclamp's, with the changes that the 5 V devices forced:

- ``bigfet5v``: 22 devices of one 10 um finger of nfet_g5v0d10v5 at L = 0.5 um
  in the isolated p-well (BODY) over deep n-well.
- ``coupling5v``: one diode_pw2nd_11v0 of 150 um2, n+ on VDD in the p-well.
- ``control5v``: MN (nfet_g5v0d10v5, 2 fingers of 10 um) with its gate *and its
  body* on BODY, RN 10 kohm from VDD to pgate, MP (pfet_g5v0d10v5, 8 fingers of
  10 um), RP from GATE to VSS: 10 kohm in the first cut, 6.5 kohm as drawn.
- ``discharge5v``: MND (diode-connected, 1 um by 1 um), RBODY 1 kohm, and a hold
  shunt MNH (nfet_g5v0d10v5, 6 fingers of 10 um, body on BODY) from BODY to VSS
  with its gate on GATE. Its ports are BODY, VSS and GATE.
- ``reverse5v``: diode_pd2nw_11v0, p+ on VSS in the VDD n-well: 1050 um2 (ten
  stripes of 70 um by 1.5 um) in the first cut, 600 um2 (eight stripes of 50 um
  by 1.5 um) as drawn.
- RBODY is the kit's res_high_po_5p73 as drawn, which Magic extracts at that
  width; the first cut had the generic res_high_po at W = 5.73 um.

Mn against the body's ceiling (finding 31)
------------------------------------------

The body is the BigFET's p-well, so the BigFET's n+ sources clamp it. With the
kit's junction figures for nfet_g5v0d10v5 (jss = 3.75e-4 A/m2, jsws = 5.84e-11
A/m, n = 1.077) and the planned source diffusions (78 um2, 35.6 um of edge), the
saturation current at 27 C is 3.1e-14 A, so 1 mA of coupling current holds the
body at 1.077 x 25.85 mV x ln(1e-3 / 3.1e-14) = 0.67 V. The thick device's
threshold with its body on VSS is 0.65 to 0.93 V (below), so a thick-oxide Mn
whose gate is on BODY and whose body is on VSS cannot turn on, as the design
review found.

The ``mn5v`` bench confirms the hand figure and compares the three candidates
at each corner. The threshold is the gate voltage at 100 nA x W/L with 0.1 V on
the drain. The ceiling is BODY with 1 mA forced into the 22 BigFET devices as
sized and every other pin at 0 V.

.. list-table:: Mn's threshold against the body's ceiling at 1 mA (mn5v)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Body's ceiling at 1 mA
     - 0.686 V
     - 0.802 V
     - 0.582 V
     - 0.582 V
     - 0.802 V
   * - Vth, thick Mn with body on VSS
     - 0.783 V
     - 0.925 V
     - 0.754 V
     - 0.653 V
     - 0.824 V
   * - Vth, thick Mn with body on BODY (chosen)
     - 0.566 V
     - 0.653 V
     - 0.547 V
     - 0.482 V
     - 0.601 V
   * - Vth, native nfet_05v0_nvt, L = 1 um
     - 0.111 V
     - 0.212 V
     - 0.071 V
     - 0.018 V
     - 0.161 V
   * - Ceiling less Vth + 0.1 V, body on BODY
     - +0.020 V
     - +0.049 V
     - -0.065 V
     - +0.000 V
     - +0.101 V
   * - Ceiling less Vth + 0.1 V, body on VSS
     - -0.198 V
     - -0.223 V
     - -0.272 V
     - -0.172 V
     - -0.122 V

- With its body on VSS the thick Mn misses by 0.12 to 0.27 V at every corner.
- The native device passes the check by 0.4 V and more, but its threshold of
  0.02 to 0.21 V lies below the 0.15 to 0.30 V that the 10 ns supply ramp lifts
  the body to (ramp_fast5v, ``body_peak_v``), so it would fire on power-up.
- The thin-oxide Mn under a thick cascode needs a cascode bias near 2 V, which a
  clamp with only VDD and VSS does not have. With the cascode's gate on VDD its
  source rests near VDD less a threshold, about 4.5 V across a 1.8 V device.
- Mn in the isolated p-well with its body on BODY (chosen) passes at tt,
  ss_cold and ff_cold, meets it to 0.3 mV at ff_hot, and misses by 0.065 V at
  ss_hot. That shortfall stays open in ``signoff/pending``
  (``arlclamp5v-mn-ceiling``), and ``doc/failures.rst`` records the attempts.

The check is pessimistic for the two jobs Mn does, and the simulations at every
corner show Mn firing and holding. On the 10 V, 4.5 ns edge the coupling and the
BigFET's drain junction carry more than 1 mA, and BODY passes the source
junction through the kit's body resistance network, so the gate passes 2.5 V
within 3.22 to 3.74 ns (trigger5v, worst at ss_hot). In the hold the body
current is tens of mA and BODY sits at 0.56 to 0.73 V on the flat of the 18 V
pulse (tlp5v, ``body_hold_v``).

Body current of nfet_g5v0d10v5 (isub5v)
---------------------------------------

Gate tied to drain, source and body at 0 V. Each instance's bin is printed by
the bench:

- L = 0.5 um: W = 5 um is nhv_model.28, W = 7 and 10 um are nhv_model.21 (L 0.5
  to 0.6 um, W 7 to 15 um), W = 20 um is nhv_model.7.
- L = 0.6, 0.8 and 1.0 um with W = 10 um are nhv_model.20, .19 and .18.

Every bin gives body current. Isub/Id of one 10 um finger:

.. list-table:: Isub/Id, one finger, gate on drain (isub5v)
   :header-rows: 1

   * - Device, Vds
     - tt 27 C
     - tt -40 C
     - tt 85 C
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - L = 0.5 um, 5.5 V
     - 0.0155
     - 0.0221
     - 0.0114
     - 0.0238
     - 0.0120
     - 0.0108
     - 0.0204
   * - L = 0.5 um, 6.0 V
     - 0.0363
     - 0.0497
     - 0.0280
     - 0.0532
     - 0.0292
     - 0.0266
     - 0.0462
   * - L = 0.5 um, 6.5 V
     - 0.0748
     - 0.0988
     - 0.0595
     - 0.105
     - 0.0620
     - 0.0568
     - 0.0922
   * - L = 1.0 um, 6.0 V
     - 0.0121
     - 0.0243
     - 0.0064
     - 0.0240
     - 0.0063
     - 0.0065
     - 0.0246

The body current grows about tenfold from 5.5 to 6.5 V, and the cold corners
give the most. L = 1 um gives 1.9 to 4.7 times less at 6 V, at 1.4 times less drive (tt),
so a BigFET of L = 1 um needs about 1.4 times the width at twice the length. The
tub's junction is capacitance that the 10 ns ramp must charge, so L = 0.5 um was
chosen. The kit gives one device of 22 fingers about half the body current per
um of a single finger (``xnf22``), and a body resistance network that nf does
not scale, so the BigFET is 22 devices of one finger.

On-voltage, release voltage and the window (findings 28 and 30)
---------------------------------------------------------------

The hold bench (``hold5v``) triggers the clamp with a stiff 9 V rail and lowers
it over 3 us to the supply less 0.3 V. V_on is VDD where the clamp current
falls through 200 mA, with the estimated straps (0.6 ohm on each side of the
BigFET). V_h is VDD where the gate falls through 2.5 V.

.. list-table:: On-voltage and release voltage as sized (hold5v, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - V_on at 200 mA, with straps
     - 7.21 V
     - 7.05 V
     - 7.47 V
     - 7.33 V
     - 7.01 V
   * - V_h
     - 6.18 V
     - 6.17 V
     - 6.30 V
     - 6.15 V
     - 6.21 V
   * - Gate below VDD on the 18 V pulse's flat (tlp5v)
     - 0.39 V
     - 0.64 V
     - 0.22 V
     - 0.17 V
     - 0.83 V

The plan's arithmetic, with these figures:

- V_h must be at least 5.8 V at ff_hot and ff_cold: 6.15 and 6.21 V, 0.35 V of
  room. The project row ``release5v`` holds it.
- V_on at ss_hot with the straps must stay under 8.0 V: 7.47 V, and the 18 V
  pulse peaks at 7.71 V there on its first edge (clamp5v). Without the straps'
  0.24 V, V_on at ss_hot is about 7.23 V.
- V_on spreads by 1.07 from ff_cold to ss_hot, not the 1.26 of arlclamp,
  because the hold is regulated: the gate sits 0.17 to 0.83 V below VDD, and
  the clamp settles where the body current just holds MN on, which the
  steep voltage dependence above pins within a few tenths of a volt. A
  saturated hold would put V_on on the BigFET's drive, which spreads more.
- The hold mode is therefore regulated, chosen by the figures, and
  hold_stability5v shows no ripple above 4e-6 % at any corner.

How the sizes were reached (trial netlist, five corners):

- Rbody alone (the plan's discharge) with 30 fingers and 300 ohm released at
  5.12 to 5.33 V, and never at ff_hot and ff_cold above 5.2 V. With 22 fingers
  and 100 ohm V_h rose to 5.96 to 6.23 V, but the trigger then needs a coupling
  current of about 6 mA on the 10 V edge, about 3 pF. With 3000 um2 of coupling
  diode even the 20 ns ramp drew 1.03 to 1.55 mA, nearly all of it capacitive. The trigger and
  the hold ask for the same body resistance at the same body voltage, so a
  linear Rbody cannot serve both.
- The hold shunt MNH, switched by the gate, puts about 100 ohm beside RBODY only
  while the clamp is on. With 2 fingers V_h was 5.54 to 6.06 V, with 6 fingers
  6.17 to 6.52 V, with 15 fingers 6.88 to 7.15 V but V_on 7.46 to 7.73 V.
  6 fingers were chosen.
- MP of 40 um let the 18 V pulse reach 11.4 V at ss_cold on its first edge; 80
  um held it at 7.05 V there.
- With 150 um2 of coupling diode and 1 kohm, the 10 ns ramp draws 0.67 to 0.86
  mA (ramp_fast5v), most of it the capacitance of the reverse diode and the tub,
  and the trigger takes 3.22 to 3.74 ns.

Reverse diode (finding 40)
--------------------------

pd2nw_11v0 has almost no sidewall current, so it is sized by area. At 0.23 A
the kit's own 600 ohm um2 over 1050 um2 is 0.57 ohm, which the top level puts
in series with the diode's cathode as the n-well's estimate, with 0.11 and 0.12
ohm of contacts. The -13 V pulse through 50 ohm holds VDD at -1.20 to -1.29 V
(reverse5v, worst at ss_cold) against -1.5 V. The diode's 0.93 pF at zero bias
is the largest share of the 10 ns ramp's current, so it was not made larger.
The bench runs through the recovery to 300 ns at every corner, with the 11v0
diodes' graded sidewalls as diodes of their own in the copies at rs = 0
(``strap/junctions.py``); with the sidewall in the model the recovery stopped on
a time step too small at 124 ns.

On the extracted clamp the ramp left no room for that area, and the diode is
drawn as 600 um2, where the reversed pulse reaches -1.34 to -1.43 V with the
drawn contacts and n-well (`Drawn and extracted`_).

First cut on the schematic
--------------------------

``signoff run signoff/arlclamp5v.toml`` on the schematic, five corners, 20
fixed-seed mismatch samples at tt on the power-gate row, with the estimated
straps, wire loads and tub (SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - clamp5v, peak VDD on 18 V through 50 ohm
     - at most 8.0 V
     - 7.33 V
     - 7.18 V
     - 7.71 V
     - 7.46 V
     - 7.15 V
   * - hold_stability5v
     - at most 20 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
   * - trigger5v, gate past 2.5 V on 10 V in 4.5 ns
     - at most 4 ns
     - 3.34 ns
     - 3.34 ns
     - 3.74 ns
     - 3.35 ns
     - 3.22 ns
   * - ramp5v, 0 to 5.5 V in 20 ns
     - at most 1 mA
     - 0.412 mA
     - 0.438 mA
     - 0.470 mA
     - 0.376 mA
     - 0.359 mA
   * - ramp_fast5v, 0 to 5.5 V in 10 ns
     - at most 1 mA
     - 0.762 mA
     - 0.815 mA
     - 0.863 mA
     - 0.715 mA
     - 0.673 mA
   * - powergate5v, ten switch-ons
     - at most 1 mA
     - 0.378 mA
     - 0.365 mA
     - 0.393 mA
     - 0.376 mA
     - 0.359 mA
   * - powergate5v_mismatch, 20 samples at tt
     - at most 1 mA
     - 0.378 mA (all)
     -
     -
     -
     -
   * - latchon5v, release after 10 V for 10 ns
     - at most 1 us
     - 0.027 us
     - 0.024 us
     - 0.025 us
     - 0.031 us
     - 0.025 us
   * - leakage5v, 5.0 V, 27 C
     - at most 200 nA
     - 15.5 nA
     -
     -
     -
     -
   * - leakage5v_hot (stretch), 5.5 V, 85 C
     - at most 2 uA
     -
     -
     -
     - 0.047 uA
     -
   * - reverse5v, -13 V through 50 ohm
     - at least -1.5 V
     - -1.25 V
     - -1.29 V
     - -1.20 V
     - -1.20 V
     - -1.29 V
   * - release5v, V_h
     - at least 5.8 V
     -
     -
     -
     - 6.15 V
     - 6.21 V

The power-gate and ramp currents are almost all capacitive, so the 20 mismatch
samples differ by less than 0.1 %. The leakage carries the configuration's gmin
of 1e-10 S across every junction, as arlclamp's does.

Drawn and extracted
-------------------

.. figure:: layout5v.png
   :width: 600

   arlclamp5v_core as ``make layout`` draws it (``doc/layout5v.png``, ``make
   picture``).

``layout/arlclamp5v.tcl`` draws the clamp as one cell, ``arlclamp5v_core``,
78.75 um by 43.83 um in its bounding box and 3447 um2 as sign-off measures it,
with the kit's own generators for every device and the drawing procedures that
arlclamp's script uses (``layout/draw.tcl``):

- One row in the isolated p-well over deep n-well, left to right: Mnd, Mn, the
  hold shunt (6 fingers), the BigFET in three groups of 8, 7 and 7 fingers of
  10 um, and the coupling diode (12 um by 12.5 um). Each thick-oxide device has
  its own p+ tap ring, 0.7 um from the next, since the kit's tip implant keeps
  0.7 um apart beside a p+ tap, so the tap stripes between groups are two rings
  wide. The tub is 841.6 um2 with 138.4 um of edge (``layout/tub.py``), where
  the first cut assumed 1200 um2.
- The VDD n-well ring round the deep n-well, and above it the reverse diode:
  eight p+ stripes of 50 um by 1.5 um, each with n+ tap rows on both sides.
- To the left, on the substrate: Mp (8 fingers of 10 um) in an n-well that joins
  the ring's, Rn (29 um), Rp (18.85 um) and Rbody (5.73 um by 15.3 um), whose
  tap rings tie the substrate to VSS at their VSS ends.
- The BigFET's drains reach the VDD metal3 and its sources the VSS metal4
  through metal2 bars over each half of the fingers, with via1 over 4.3 um of
  each 10 um finger; the drains and sources are the kit's single contact column.
  A second column would halve the contacts' share of the straps (about 0.3 ohm
  a side by the arithmetic of ``layout/straps.py``, not drawn) but widen every
  diffusion, whose junction charge the 10 ns ramp sees, and ramp_fast5v has the
  least room of the rows, so it does not pay here.
- VDD metal3 covers the tub's upper half, Mp, the coupling diode and the reverse
  diode, with a slot round each p+ stripe; VSS metal4 covers the rest. The two
  overlap only over the reverse diode.

``layout/straps.py`` measures the straps over the BigFET's 22 fingers (``--span
-11.75 11.75 --height 10``): 0.703 ohm from VDD to the drains and 0.656 ohm from
the sources to VSS, 0.27 V at 200 mA, and for the reverse diode 0.137 ohm of
anode contacts, 0.153 ohm of cathode contacts and 1.046 ohm of n-well (the kit's
floor over 600 um2 is 1.000 ohm). ``strap.bench --clamp arlclamp5v`` splits them
out of the extracted rails, and ``spice/arlclamp5v.spice`` adds the kit's tub
junction over the drawn tub, as for arlclamp. ``signoff run
signoff/arlclamp5v_layout.toml`` finds zero errors in Magic's full rules and
the kit's KLayout deck and an LVS match against ``build/arlclamp5v_core.spice``.

The extraction changed two sizes (``doc/failures.rst``). Magic put 1.13 pF
between VDD and VSS on the first drawing, and ramp_fast5v drew 1.44 mA at
ss_hot; keeping the planes apart and cutting the reverse diode to 600 um2
brought it to 0.98 mA, with the reversed pulse at -1.43 V. At ff_hot the same
row drew 2.26 mA, because Mp leaks into the gate while pgate lags the ramp and
Rp of 10 kohm turned that into 0.70 V of gate; Rp of 6.5 kohm holds it to
0.85 mA, while the 18 V pulse's first edge stays at 7.75 V at ss_hot.

Every row on the extracted clamp, CI run on a clean clone of commit 57d6c5c
(``signoff run signoff/arlclamp5v.toml``, SIGNOFF PASS, with the two faults
caught):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - clamp5v
     - at most 8.0 V
     - 7.04 V
     - 7.72 V
     - 7.75 V
     - 7.19 V
     - 6.86 V
   * - hold_stability5v
     - at most 20 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
   * - trigger5v
     - at most 4 ns
     - 3.38 ns
     - 3.41 ns
     - 3.76 ns
     - 3.34 ns
     - 3.24 ns
   * - ramp5v
     - at most 1 mA
     - 0.473 mA
     - 0.492 mA
     - 0.515 mA
     - 0.445 mA
     - 0.434 mA
   * - ramp_fast5v
     - at most 1 mA
     - 0.903 mA
     - 0.945 mA
     - 0.978 mA
     - 0.851 mA
     - 0.838 mA
   * - powergate5v
     - at most 1 mA
     - 0.432 mA
     - 0.407 mA
     - 0.427 mA
     - 0.445 mA
     - 0.434 mA
   * - powergate5v_mismatch, 20 samples at tt
     - at most 1 mA
     - 0.4319 to 0.4321 mA
     -
     -
     -
     -
   * - latchon5v
     - at most 1 us
     - 0.025 us
     - 0.022 us
     - 0.023 us
     - 0.028 us
     - 0.023 us
   * - leakage5v
     - at most 200 nA
     - 26.5 nA
     -
     -
     -
     -
   * - leakage5v_hot (stretch)
     - at most 2 uA
     -
     -
     -
     - 0.059 uA
     -
   * - reverse5v
     - at least -1.5 V
     - -1.38 V
     - -1.43 V
     - -1.34 V
     - -1.34 V
     - -1.42 V
   * - release5v
     - at least 5.8 V
     -
     -
     -
     - 6.10 V
     - 6.13 V

Against the first cut, the extraction adds Magic's wiring and well capacitance
to the ramps and the power-gate row and the drawn leakage paths (26.5 nA at tt
against 15.5 nA), and the drawn straps (1.36 ohm, against 1.2 ohm estimated)
to the pulse. The hold bench gives V_on at 200 mA of 7.03 and 6.73 V and V_h of
6.10 and 6.13 V at ff_hot and ff_cold, where the clamp lets go at 61 and 76 mA.

Crossing corners (finding 30)
-----------------------------

``make crossings5v`` runs every 5 V bench once on the extracted clamp at
arlclamp's crossing corners with the 5 V supplies, ff_hot at 4.5 V, tt with res
and cap low and high, and ff_cold and ss_cold with res and cap high, where
RBODY, RN and RP are highest and the hold's loop gain with them
(``crossings/arlclamp5v_crossings.toml``, not in CI). Every row is met at each;
the table is in ``doc/crossings5v.rst``. The 18 V pulse peaks at 6.85 to 7.19 V
with a ripple of at most 4.5e-7 %, V_h is 6.06 to 6.13 V, and ramp_fast5v draws
at most 0.928 mA (ss_cold with res and cap high). On the schematic, before the
drawing, the same benches at ff_cold and ss_cold with res and cap high gave
7.13 and 7.17 V and V_h of 6.19 and 6.15 V.

What is not done
----------------

- Mn's hand check misses at ss_hot (above); it stays in ``signoff/pending`` as
  ``arlclamp5v-mn-ceiling``.
- No simulated row tells a thin-oxide device in the stage from a thick one
  (``doc/failures.rst``). ``make oxide5v`` checks the device kinds, and the gap
  in signoff stays in ``signoff/pending`` as ``oxide-5v``.
- arlclamp's Verilog-A model, fitted from the 5 V leaves by the model5v
  bench, does not fire on the 18 V pulse, and model_agreement5v stands in
  ``signoff/pending`` (``doc/failures.rst``). The 5 V clamp's LEF abstract,
  symbol and abutment test are described in the README, and its rise-time
  sweep is in ``doc/rise_time5v.rst`` (``make rise``).
- The 5 V clamp has no guard, so the tail of a 300 V discharge and weak
  sources through 50 ohm charge the rail to 11 to 13.5 V, past the 10.5 V drain
  rating (``signoff sim`` on commit f09b9ad, extracted). A guard of six
  thick-oxide pfets into a 5 V native, carried from arlclamp's, met the 9.0 V
  ceiling as a schematic, but the charge on its drawn stack kept the stage on
  after a stress at ff_cold (``doc/failures.rst``). It stays in
  ``signoff/pending`` as ``arlclamp5v-guard``.
