Design failures
===============

Each failure met while the clamp was designed, with its cause and fix. Figures
are from the schematic netlist unless a line says otherwise.

Hold relaxes with a 400 um BigFET
---------------------------------

The first cut had 100 fingers of 4 um. In a hand netlist of the same circuit
with the tlp stimulus at tt, the rail settled
near 2.2 V, the body sat at 0.5 to 0.8 V and the clamp current swung by 180 mA
around 214 mA (ripple near 85 %). The on-voltage was below the release voltage,
so the stage never saturated and the hold loop relaxed.

The BigFET was narrowed so that its on-voltage lies well above the release
voltage. 64 fingers held at every corner in that hand netlist (2.48 to 2.63 V).

Too little margin between on-voltage and release voltage
--------------------------------------------------------

With 64 fingers the hold bench (schematic) gave V_on = 2.47 V and V_h = 2.29 V at tt, a
margin of 0.18 V against the 0.2 V needed. 56 fingers widened the margin but
oscillated in hold at ss_cold (ripple 46 % in the tlp bench, schematic) and put V_on at
2.80 V at ff_hot (hold bench). 60 fingers were chosen. The hold bench gives
on the schematic:

=========  =======  =======  ======
Corner     V_on     V_h      Margin
=========  =======  =======  ======
tt         2.57 V   2.30 V   0.27 V
ss_cold    2.51 V   2.36 V   0.14 V
ff_hot     2.68 V   2.32 V   0.36 V
=========  =======  =======  ======

The margin at ss_cold was under 0.2 V. There the on-voltage is lowest and the
release voltage highest, because Mn needs the most body voltage at -40 C. The
release voltage at ss_cold barely moves with the stage. Mn at 16 to 30 um or Mnd
left out (60 fingers, hand netlist), and Rn at 80 squares or Mp at 40 um (58
fingers, hold bench) all gave 2.36 to 2.39 V. Each finger taken off raises the
on-voltage by about 0.03 V at every corner. With 58 fingers, Rbody at 14 or 15
squares lowered the release voltage at ss_cold to 2.33 V (hold bench), but at
15 squares the body on the 20 ns ramp rose to 0.27 V at ff_hot (ramp bench),
over its 0.25 V budget.

57 fingers (228 um) were chosen, with Rbody unchanged. The hold bench gives on
the schematic:

=========  =======  =======  ======
Corner     V_on     V_h      Margin
=========  =======  =======  ======
tt         2.66 V   2.30 V   0.35 V
ss_cold    2.60 V   2.38 V   0.22 V
ff_hot     2.77 V   2.40 V   0.36 V
=========  =======  =======  ======

The tlp bench (schematic) then gives a peak VDD of 2.70 V at tt, 2.66 V at
ss_cold and 2.80 V at ff_hot, with ripple under 0.1 % at every corner.

ngspice takes sub-picosecond steps in hold
------------------------------------------

With the trapezoidal rule the tlp run (schematic) took 100 s at tt. In hold the body is
forward biased and the time step collapsed to about 0.25 ps, with the body
chattering by 1 mV from step to step. Gear integration (``method=gear`` in the
sign-off configuration) brought the run to 14 to 18 s with the same figures
within 0.01 V.

The clamp with no hold stops ngspice
------------------------------------

With the BigFET body tied to VSS (the planted fault) the tlp run stopped at
2.06 ns with "Timestep too small" under gear integration. A crash is no catch,
so ``gmin`` was raised to 1e-10 S for every run. The faulted clamp then gives
9.16 V (tlp bench at tt, schematic), and the healthy tlp figures moved by less
than 0.01 V. Because gmin adds a conductance across every junction, the leakage
figures are pessimistic. With the reverse diode in place the leakage bench gives
4.07 nA at tt and 949 nA at ff_hot on the schematic. The leakage_gmin bench runs
the same schematic and stimulus with its own ``.options gmin=1e-12`` and gives
2.64 nA at tt and 948 nA at ff_hot, in line with the 2.6 nA of an earlier hand
netlist. The deck's line follows the configuration's ``.option`` line in the
run deck, and ngspice's ``option`` command, added to a scratch copy of the tt
and ff_hot runs, listed the device gmin as 1e-12. Note that the ``$gmin``
variable still shows the first value (1e-10), so it cannot serve as the check.
Each junction instance carries its own gmin, so the one reverse diode adds
0.18 nA at tt with the sign-off gmin and 2 pA with the default.

Trigger bench stalls past the top of its edge
---------------------------------------------

With 4 V through 1 ohm the clamp is driven to about 3.65 V and 0.35 A. In an
earlier build the time step collapsed past about 5.5 ns at some corners, and a
20 ns run did not end in 10 minutes, so the bench stopped at 5 ns.

With gear integration and gmin at 1e-10 S, the settings of every run, the
trigger bench (schematic, one 60-finger BigFET) ran to 20 ns and to 100 ns at
tt, ss_cold and ff_hot in under 1 s each, with gate_delay_ns the same as in the
5 ns run (2.23, 2.45 and 2.09 ns). Hand netlists of the same circuit were run
to 20 ns with the other integration settings:

=========  =====  ===================  ==============  ===================
Corner     gear   gear, gmin 1e-10 S   trapezoidal     trap., gmin 1e-10 S
=========  =====  ===================  ==============  ===================
tt         ends   ends                 ends            no end in 60 s
ss_cold    ends   ends                 no end in 60 s  no end in 60 s
ff_hot     ends   ends                 no end in 60 s  ends
=========  =====  ===================  ==============  ===================

The stall follows the trapezoidal rule, not the gmin. In hold the body is
forward biased into the BigFET source junction, and the trapezoidal rule rings
on that stiff node (see the tlp note above). The trigger case was not traced
node by node, and the body network of the next note was not tried on it.

Gear integration removes the stall, so the bench now runs to 20 ns. With the
BigFET split into six devices (next note) it gives gate_delay_ns = 2.25 ns at
tt, 2.46 ns at ss_cold and 2.11 ns at ff_hot, and VDD holds at 3.66 V from 15
to 20 ns.

HBM discharge stalls ngspice
----------------------------

The hbm bench (100 pF from 300 V through 1.5 kohm, schematic, one BigFET of
W = 240 um with nf = 60) did not end within its 5 minute time-out at tt. The
clamp holds the first 150 ns, then the source falls below the floor of the hold
and the clamp relaxes. The rail recharges at about 0.12 V/ns, too slowly to
trigger it again, and climbs to 7 to 8 V. There the off BigFET's
impact-ionisation current lifts the body until the clamp fires and dumps the
rail at about 1 A. In each firing ngspice took 12 000 to 18 000 steps, and at
386 ns the step fell to a few femtoseconds.

The saved device nodes show the cause. The kit's nfet_01v8 uses the BSIM4 body
resistance network (rbodymod 1, rbpb, rbpd, rbps, rbdb and rbsb all 50 ohm),
which is not scaled by nf. One device of 60 fingers therefore sends the
impact-ionisation current of the whole array (about 0.2 A at 6.7 V) through a
single finger's 50 ohm network. Its inner body node reached 9.7 V with the drain
at 6.6 V and the external body at 6.2 V, so the inner drain and source junctions
were forward biased with only 50 ohm as their path.

A hand netlist with the five resistances scaled by 1/6 or 1/60 on the same
device ended in about 1 s at tt (VDD end 8.0 and 7.9 V) and at ff_hot. The fix
is in the bigfet leaf: the array is now six devices of ten fingers (W = 40 um
each), one for each body tap stripe, with the junction areas shared out so the
totals are unchanged. The hbm bench then ends at every corner. At ss_cold the
rail climbs to 10.5 V, close to the junction breakdown of the model, and the run
takes 166 s. Hand netlists of the same case with the resistances scaled by
1/12, 1/20 and 1/60 ended in 3 to 5 s, and with 1/6 in 174 s, so the run time
at ss_cold depends on how the array is split. VDD at the end moves between 5.5
and 8.7 V in those runs, because the rail is left by the last of a chain of
relaxation firings. The [spice] options were not changed.

The drawn clamp keeps the six groups of fingers between tap stripes, and Magic
extracts every finger as its own device with its own body network, so the
schematic went back to one device of 57 fingers for LVS. On the extracted clamp
the hbm bench ends in about 11 s at ss_cold (signoff sim).

The split left the other rows close to their earlier values (schematic):
tlp 2.63 V at tt and 2.58 V at ss_cold with ripple 0.012 % and 0 %, trigger
within 0.03 ns, ramp 0.086 to 0.096 mA, latchon 0.017 to 0.019 us, and standby
leakage 4.8 nA at tt, where the five extra devices add their gmin paths.
The planted fault (every segment's body tied to VSS) gives 9.36 V on the tlp
bench at tt.

The HBM tail is not held
------------------------

With the split BigFET the hbm bench (schematic) gives:

=========  ==========  =========  =============
Corner     Peak VDD    VDD end    Last 1 mA
=========  ==========  =========  =============
tt         8.19 V      4.41 V     0.646 us
ss_cold    10.54 V     8.60 V     0.439 us
ff_hot     4.55 V      3.38 V     0.645 us
=========  ==========  =========  =============

The clamp stops conducting at tens of milliamperes, where the source is still
at 30 to 40 V, and the charge left on the 100 pF source is shared with the
rail. The topology has no level-sensitive path below the coupling threshold, so
the stretch row hbm_end (VDD at most 3.0 V at 1.5 us) is printed as unmet at
every corner.

Measures after a control block are evaluated twice
--------------------------------------------------

In decks that write a waveform from a ``.control`` block, ngspice evaluates the
``.meas`` lines twice, and a ``param`` measure fails the second time. Those decks
print their figures in the unit of the measure (``t_200ma_s``, ``i_end_a``) and
leave the conversion out.

Repeated time points in waveform files
--------------------------------------

``wrdata`` writes a time twice where the run lands on a source breakpoint. The
waveform reader refused the file. It now keeps the later of two samples at the
same time, and still refuses a time that goes back.

Low-level stress through 50 ohm is not held
-------------------------------------------

The stress bench (row ``stress_low``, schematic, 57 fingers) prints the peak
VDD, and the mean clamp current and its peak-to-peak swing from 50 to 100 ns:

=======  ======  ========  =========  =========
Corner   Level   Peak VDD  Mean       Swing
=======  ======  ========  =========  =========
tt       4 V     4.00 V    0.0005 mA  0.002 mA
tt       6 V     6.00 V    0.004 mA   0.003 mA
tt       9 V     2.60 V    132 mA     134 mA
ss_cold  4 V     4.00 V    0.0004 mA  0.002 mA
ss_cold  6 V     6.00 V    0.0006 mA  0.003 mA
ss_cold  9 V     2.65 V    132 mA     169 mA
ff_hot   4 V     4.00 V    0.041 mA   0.0003 mA
ff_hot   6 V     3.06 V    68 mA      219 mA
ff_hot   9 V     2.59 V    132 mA     103 mA
=======  ======  ========  =========  =========

At 4 V the stage never fires. The coupling lifts the body to 0.54 V at tt
(0.50 V at ss_cold and ff_hot), under Mn's threshold, and the gate peaks at
0.15 V (0.13 V and 0.38 V), so the rail charges to 4.0 V. At 6 V and tt the
body reaches 0.73 V and the gate passes 0.9 V 4.6 ns into the pulse, with VDD
at 1.79 V. The BigFET then draws about 100 mA and holds the rail near 1.8 V,
far below the release voltage, so its body current cannot hold the body. The
gate falls back through 0.9 V at 6.7 ns (VDD 1.97 V), and the rail recharges to
6.0 V without a second firing. The 60-finger clamp behaves the same way (fires
at 1.82 V, lets go at 1.97 V, stress bench at tt). At ss_cold the 6 V pulse lifts
the body to 0.70 V and never fires the stage. At ff_hot it fires at 1.57 V and
then relaxes every 6.6 ns between about 2.29 and 3.05 V. At 9 V the clamp
relaxes around 132 mA at every corner and keeps VDD under 3.0 V. The hold has
a floor in current. A 6 V source through 50 ohm delivers only about 75 mA at the
release voltage, too little body current to keep Mn on, and the slope of its
recharge after a release is no faster than a power-up edge, so the coupling does
not fire the stage again.

Attempt 1 (hand netlist of the same circuit, tt, ss_cold and ff_hot): Rbody
raised from 11 to 16 and 22 squares, and the coupling diodes from 400 to 600 um2.
The larger Rbody lowered V_h by up to 0.09 V and lifted the body on the 4 V
pulse to 0.69 to 0.90 V, and the larger Cc lifted it to 0.57 to 0.67 V. No
variant kept the 4 V pulse under 3.0 V at any corner, and none fixed the 6 V
pulse at ss_cold. The best figure is still 4.0 V. The fix needs a hold that
works at tens of milliamperes, or a level-sensitive path, which the threshold
spread of a diode or MOS stack does not allow inside the 1.98 to 3.0 V window.

Attempt 2 (stress, hold, 10 ns ramp, inductive supply and on-time benches at
tt, ss_cold and ff_hot, schematic with 57 fingers): Mn moved into the isolated
p-well with its body on BODY, so its threshold falls as the body rises. The 4 V
pulse now fires the stage at tt and ff_hot (gate up to 1.56 V and 1.33 V) but
the clamp lets go at once and VDD still reaches 4.0 V at every corner. The 6 V
pulse is held at ff_hot (2.84 V, mean 74 mA) but still reaches 6.0 V at tt and
ss_cold. The 9 V pulse gives 2.52, 2.56 and 2.51 V. The margins were kept: 0.19
mA at most on the 10 ns, 1.98 V ramp, release on the 50 nH supply with 4 nA, 1 nA
and 0.95 uA left at 5 us, and the current under 10 uA within 5.6 ns of the end
of a 2 ns or 10 ns event. The on-voltage at ff_hot rose to 2.80 V, at the edge
of its budget. The best figure stays 6.0 V.

Attempt 3 (same benches and corners): attempt 2 with Rbody raised from 11 to
15 squares, so that the body rises further on the recharge after a release. The
6 V pulse now relaxes with a peak of 3.01 V at tt (mean 69 mA) and 2.70 V at
ff_hot, but does not fire the stage at ss_cold (6.0 V), and the 4 V pulse still
reaches 4.0 V at every corner. The 10 ns, 1.98 V ramp fires the clamp at ff_hot (100.7 mA), so
the variant fails its margin, and it was not carried further.

The 4 V level is out of reach by slope. After a release near V_h (2.3 V) the
rail recharges at (4 - 2.3) V / (50 ohm x 200 pF), about 0.17 V/ns, which is
slower than the 10 ns ramp to 1.98 V (0.2 V/ns) that must not fire the clamp.
The design keeps the 57-finger clamp of the margin work, and the row stays
pending with its best figure of 6.0 V.

With the guard (see the next note) the stage fires on every pulse, and the
rail relaxes between the release voltage and the guard's level. The stress
bench (``signoff sim``, drawn clamp with its guard, tub and straps, five
corners) gives peaks of 2.95 to 3.62 V at 4 V and 2.77 to 3.39 V at 6 V, so the
best figure is now 3.62 V (4 V at ff_hot). The 3.0 V row would need a level
under about 2.7 V at every corner, and the level spreads over 2.88 to 3.43 V
with the 2.5 V no-fire level below it, so the row stays unmet.

The rail is not bounded in the tail of a discharge
--------------------------------------------------

Without a level path the clamp is held only by the slope path and the hold. On
the drawn clamp with its tub and straps (``signoff sim`` on commit 8ee6659,
extracted clamp, the hbm bench on a 0.1 ns step), every discharge that decays
through the hold's floor, or never reaches it, charges the rail until the
BigFET's drain junction breaks down:

=========  ==========  ===========  ==========  ==========  ===========  ===========  ============
Corner     level_v     Level peak   HBM peak    HBM end     Stress 4 V   Stress 6 V   Ring (ind.)
=========  ==========  ===========  ==========  ==========  ===========  ===========  ============
tt         none        5.99 V       7.62 V      6.31 V      4.00 V       6.00 V       2.51 V
ss_cold    none        6.00 V       10.55 V     8.56 V      4.00 V       6.00 V       2.27 V
ss_hot     none        6.00 V       9.23 V      5.62 V      4.00 V       6.00 V       2.43 V
ff_cold    none        5.91 V       6.16 V      3.71 V      4.00 V       5.99 V       2.94 V
ff_hot     4.11 V      4.15 V       4.15 V      2.98 V      4.00 V       2.78 V       2.64 V
=========  ==========  ===========  ==========  ==========  ===========  ===========  ============

The level bench raises the rail from 0 to 6 V in 10 us through 1 kohm; "none"
means the clamp current never passed 1 mA. The 9 V stress pulse was held at
2.63 to 2.89 V. The leakage bench read 1920 nA at ff_hot (1.98 V, 85 C), the
stretch row leakage_hot.

Fix: a guard, a level path that fires the stage once VDD passes about 3.0 to
3.5 V whatever the slope. Its element was chosen by a hand check of three kinds
of element (``guard_elements`` bench, ``make char``; the datasheet's section on
the ceiling gives the figures). No element alone spans the window from 50 nA at
1.98 V at ff_hot to the stage's firing current at ss_cold, so a sense nfet (MG)
pulls pgate and the element only has to lift the sense node. Each candidate
below ran on the extracted clamp of commit 8ee6659 with the guard's schematic
added beside it (``signoff sim`` headers, five corners), before the guard was
drawn:

- Diode-connected sense device with a mirror into pgate: the level spread was
  small, but the mirror's sense node sits near 0.45 V at 1.98 V, and MG leaked
  0.2 to 0.76 uA at ff_hot, which leaves leakage_hot above 2 uA. A thick-oxide
  MG still leaked 0.3 uA. Dropped.
- A 300 kohm load on the sense node: levels of 3.8 to 5.0 V, so the ceiling
  rows fail at the slow corners. Dropped.
- Two thick-oxide pfets (W 0.42, L 8) into two native nfets (nfet_03v3_nvt,
  W 0.42, L 0.9, gates on VSS) as the sense load, with MG at W 1, L 0.5: levels
  of 3.02 to 3.43 V and every row met. Kept.
- The kept guard with a capacitor on the sense node, to hold it down on the
  10 ns supply ramp (the pfets' capacitance couples about 48 % of VDD onto it,
  0.83 to 0.94 V at the ramp's end against about 1.0 V to fire): the guard then
  fired late, and the HBM peak rose to 4.45 to 8.2 V. Dropped.
- Three native nfets of W 1 in the load, so that the sense node settles
  faster at -40 C: HBM peaks of 4.06 to 4.33 V. Dropped.
- Two thick-oxide pfets of W 1, L 4, three natives and MG of W 2: levels of
  2.97 to 3.06 V and peaks up to 3.58 V, but 132 nA more leakage at ff_hot, so
  leakage_hot above 2 uA. Dropped.
- Three thick-oxide pfets in the stack: levels of 3.5 to 4.1 V and HBM peaks
  of 4.3 to 5.8 V. Dropped.

The native load sinks a few nanoamperes at ss_cold and about 0.3 uA at ff_hot,
so it rises with the same corners that lower the pfets' drop, and the level
stays within about 0.4 V over the corners. The sense node settles slowly at
-40 C after a fast power-up, where the natives sink the least. The leakage bench
at ss_cold, 4 us after a 1 us ramp, read 260 nA on the candidate runs, against
18 nA without the guard. That bench has no row at ss_cold.

Reversed pulse drives VDD to -5 V and more
------------------------------------------

The isolated p-well leaves the BigFET no body diode from VSS to VDD. A -13 V
pulse through 50 ohm (reverse bench, schematic without the reverse diode) took
VDD to -5.42 V at tt, -5.10 V at ss_cold and -5.94 V at ff_hot, with 0.14 to
0.16 A flowing. The only paths left are Rbody behind the forward-biased coupling
junctions and the BigFET, turned on weakly in reverse.

A p+/n-well diode (sky130_fd_pr__diode_pd2nw_05v5) from VSS to VDD was added as
the reverse leaf. In the schematic study one stripe 1 um wide and 200 um long
(200 um2, 402 um of edge), at VSS inside the VDD n-well ring round the tub, held VDD at
-0.98 V at tt, -1.11 V at ss_cold and -0.85 V at ff_hot while it carries 0.24 A
(reverse row). The kit's model has no series resistance, so the drawn well and
contacts must stay under about 2 ohm, which the layout has to show.

Reversed pulse stalls ngspice as the rail recovers
--------------------------------------------------

The reverse bench run to 150 ns stopped with "Timestep too small" at every
corner, with or without the reverse diode (schematic). With the diode it stopped
at 129.6 ns at tt, 128.5 ns at ss_cold and 127.5 ns at ff_hot, and without it at
139.0, 135.5 and 140.6 ns. The node that ngspice named changed from run to run
(Mnd's source, the body, the current sense). No node was floating and every
forward-biased junction had a path. Each run stopped where the body sat exactly
0.100 V above VDD (body +0.031 V, VDD -0.069 V), while the rail recovered
slowly through the 50 ohm source.

That voltage is 0.5 x php (0.2 V) of the kit's diode_pw2nd_05v5 model, where
ngspice-45 changes the coupling diodes' sidewall charge to its forward-bias
form. That form uses the bottom junction's F1 term (about 0.42 V) where the
sidewall's own (0.10 V) belongs, so the charge steps by about 1.8 fC across the
four coupling diodes and no time step can cross it slowly. A lone
diode_pw2nd_05v5 ramped slowly through 0.1 V through 4 kohm stops at 0.1000 V at
tt, ss_cold and ff_hot, with gear or trapezoidal integration and with either
gmin. In a scratch copy of the ff_hot run with the coupling diodes' perimeter
set to zero, the 150 ns run completed with the same lowest VDD. The pd2nw model
has a smaller step at 0.37 V, which the rail crosses quickly, and no run stopped
there.

The defect is in the simulator, so no circuit change removes it without
misstating the coupling junctions. The reverse bench stops at 110 ns, 6 ns
after the pulse has ended and well before the slow crossing, and completes at
every corner. The simulator options are unchanged.

Once the coupling diodes' sidewall became a linear capacitor in their copy at
rs = 0 (see "Crossing: the reversed pulse stalls at tt with res and cap low" below), nothing
steps at 0.1 V any more. The reverse bench now runs to 300 ns, through the
recovery, and completes at every corner of the extracted clamp with its tub and
straps, with the body and the gate back within 1 nV of VSS and the clamp
current near 1 pA at 300 ns (``signoff sim signoff/arlclamp.toml reverse``, five
corners, redrawn reverse path).

Layout: tap rings of different kit cells may not overlap
--------------------------------------------------------

The first drawing let the bottom tap rings of the coupling diodes lie on the top
tap ring of the BigFET groups. Magic's full rules flagged 28 places where a
layer partially overlaps between subcells. The diodes were moved up by 0.6 um,
so each kit cell keeps its own ring. Rings of the same cell (the BigFET groups,
the four diodes) still coincide and are shared.

Layout: via end rules
---------------------

Magic's via areas carry the enclosure on every side, but met1, met2 and met3
also need a longer enclosure at one pair of ends (793 errors in the first
drawing, mostly via.5a and met2.5). The via helpers now extend metal1 and
metal2 by 0.03 um along the via, metal2 by 0.045 um and metal3 by 0.025 um
around via2, and metal3 by 0.03 um around via3. The slots in the VDD plane over
the reverse diodes were widened to 0.5 um, since a plane over 3 um wide needs
0.4 um to an unrelated metal3 island.

Layout: the folded Rn lost both ends
------------------------------------

The kit's generator draws a folded res_high_po (snake) with bare poly
contacts, no local interconnect or metal1, so the first extraction left Rn
unconnected at both ends. The script now draws li, mcon and metal1 over each
end. Where a via1 was painted over the mcon area, the mcon image in metal1 was
replaced and the li end came out as its own net. The via1 now sits on the outer
part of each end pad, away from the mcon. Five segments of 11.456 um extracted
as l = 57.17 um and of 12.022 um as l = 59.22 um, outside LVS's 1 % against the
schematic's 60 um, and 12.18 um gives a match.

Layout: resistive extraction of the drawn clamp
-----------------------------------------------

An earlier note said that a resistive extraction ties the body to VSS. That
came from the 60-finger drawing. On the 57-finger drawing, ``signoff extract``
with ``parasitics = "rc"`` (a scratch copy of ``signoff/arlclamp_layout.toml``)
keeps the body apart: its pieces are named ``BODY__*`` and no resistor joins
them to VSS. The netlist holds 2900 resistors and 40 capacitors. The tlp deck at
tt on it, with the kit's tub junction in the top level, stopped at 1.11 ns with
a time step too small at ``vsense#branch`` after 24 s, before the junction copies
of the next note existed. Without the tub junction the same run did not end in
15 minutes. The sign-off runs keep capacitance-only extraction, and the drawn
straps are split out of it by ``strap.bench`` instead.

Planted body fault moved into the layout
----------------------------------------

Once every row runs on the extracted clamp, a slip in the bigfet schematic no
longer reaches the simulated netlist, so the body_to_vss patch was moved to the
layout script. It straps the BigFET's left tap ring to the source stripe beside
it, which puts the whole isolated p-well at VSS.

Once BODY became a pin of the drawn cell, that layout slip shorted the BODY and
VSS pins, and signoff refused to extract the cell ("the ports VSS and BODY are
shorted"), so the fault crashed instead of being caught (CI run). The patch now
ties BODY to VSS in the hand-written top level, where the drawn cell still
extracts, and clamp_typical fails with 8.87 V at tt (faults check, CI run).

Crossing: the 10 ns ramp fires with the kit's tub junction
----------------------------------------------------------

With the tub junction at the kit's 0.39 fF/um2 instead of the 0.12 fF/um2 that
Magic extracts (crossing ff_hot_tub, 216 fF more from body to VDD over the
801 um2 tub, extracted clamp), the 0 to 1.98 V ramp in 10 ns lifts the body to
about 0.6 V at ff_hot and the clamp fires, 72.1 mA (ramp_fast bench). The 20 ns
ramp and the power-gate edges stay at 0.16 mA.

The attempts were run with ``signoff sim`` on copies of the extracted netlist,
not drawn:

1. The coupling diodes cut to 75 um2 each, with the tub 110 um2 smaller. The
   ramp still fired at ff_hot_tub (50.4 mA, body 0.55 V), and the trigger at
   ss_hot slowed to 4.28 ns, past the 4 ns limit.
2. Rbody cut from 11 to 8 squares. The ramp at ff_hot_tub fell to 0.35 mA, but
   the trigger at ss_hot took 4.12 ns, and the release voltage at ss_cold rose
   to 2.37 V, 0.15 V under the on-voltage (hold bench).
3. Mnd widened from 1 um to 4 um. The ramp at ff_hot_tub still fired
   (86.5 mA), with the trigger at ss_hot unchanged (3.97 ns).

On the trigger edge at ss_hot the body settles at 0.63 V, Mn barely conducts
and the gate rises late through the pgate lag, while on the 10 ns ramp at
ff_hot with the kit's tub value the body reaches about 0.6 V against a lower
threshold. The slope ratio of 4 between the two edges is taken up by Rbody
(res low against res high), the lower coupling at the trigger edge's higher
reverse bias, the tub value and Mn's threshold, so no choice of Cc, Rbody or
Mnd serves both crossings. The drawn clamp was kept, with 72.1 mA as the
figure at this crossing. That crossing modelled the kit's tub as a constant
capacitor. Every row now runs with the kit's junction over the tub, copied at
rs = 0, and the 10 ns ramp at ff_hot draws well under 1 mA on the 64-finger
clamp (ramp_fast row, README).

Crossing: the reversed pulse stalls at tt with res and cap low
--------------------------------------------------------------

At tt with res and cap low the reverse bench stops at 1.08 ns with a time step
too small at the gate (extracted clamp). At that point VDD is -0.36 V and the
body -0.26 V, so the coupling diodes sit 0.10 V forward, which is where ngspice
switches their sidewall charge to its forward-bias form (the recovery stall
above). Three attempts on the extracted clamp left it unmended:

1. Tolerances and iteration limits in a copy of the tt_rc_low deck (trtol = 20,
   reltol = 3e-3, chgtol = 1e-13, rshunt = 1e12, itl4 = 100 and 500,
   maxord = 2, xmu = 0.4, a 5 ps time step limit, a 1 ps print step) each
   stopped at the same point.
2. The trapezoidal rule completed at tt with res and cap low (copy of the
   deck), but in the reverse deck it stopped at 1.12 ns at tt and at 1.14 ns at
   ff_hot, which CI runs (ss_cold completed).
3. ``uic`` in the reverse deck (the rail is unpowered, so every node starts at
   0 V), run at the three CI corners and the six crossings, completed at
   ff_hot, ss_hot, ff_hot_low, tt_rc_low and ff_hot_tub, and stopped at tt,
   ss_cold, ff_cold and tt_rc_high.

Which corners stop depends on the step history as the body passes 0.1 V above
VDD, so the deck keeps gear integration, under which the three CI corners and
five crossings complete. The case stays listed.

On the 64-finger clamp, with the straps split out and every drawn junction on
its copy at rs = 0, the reverse bench stops at ss_hot at 1.24 ns with a time
step too small at the gate (CI run), where the coupling diodes again pass 0.1 V
forward on the falling edge. The copies at rs = 0 (the fourth attempt) remove
the rail-current noise of the junction note below but not this charge step.

The coupling diodes' sidewall grades with mjsw = 0.0009, so its capacitance is
flat within 0.3 % from 0 to 3 V reverse. Their copy now carries the sidewall as
a linear capacitor over the perimeter, with the kit's cjsw and its corner
factor, and the diode model keeps only the bottom junction. At 0 V and ss_hot a
75 um2, 37 um diode gives 121.59 fF of bottom junction and 1.53 fF of sidewall,
123.12 fF in all, the same as the kit's model (ngspice operating point). The
reverse bench then completes at ss_hot (-1.12 V), tt, ss_cold and ff_hot (CI
run), but now stops at ff_cold, 1.88 ns into the pulse, with a time step too
small at the gate as VDD falls below VSS (the fifth attempt). At that moment the body sits 0.32 V forward of
VDD, just past the 0.27 to 0.29 V where the tub junction's sidewall and bottom
charge change to their forward form, and the tub's sidewall (0.37 fF/um over
126 um, mjsw 0.23) has the same charge step of about 2 fC. It grades too much
to be a linear capacitor, so the tub's copy now carries its sidewall as a
second diode over the perimeter, with the kit's cjsw, mjsw, php, ctp, tphp and
jsw as that diode's bottom terms. Both parts then take their forward charge
from their own terms. At 0, 1.5 and 3 V reverse and 0.2 V forward, at ff_cold
and tt, the pair gives the kit's capacitance to seven digits (ngspice operating
point, 900 um2 and 126 um), and the second diode adds one more gmin path. The
reverse bench then completes at ff_cold, -1.33 V (``signoff sim``, extracted),
and at every corner in the CI run.

Model channel current stopped growing above 171 mA
--------------------------------------------------

The first fitted model held the 13 V pulse at 4.46 V against 2.64 V for the
extracted clamp (model bench, tt), an error of 69 %. Its gate was at 4.35 V and
its body at 0.85 V, yet it carried only 171 mA. The smooth overdrive
``ln(1 + limexp(x))`` was the cause. limexp continues linearly past its limit,
so for a large overdrive the logarithm grew only slowly. The overdrive is now
``max(x, 0) + ln(1 + exp(-|x|))``, which is exact at both ends.

Model body current and channel fit
----------------------------------

With the overdrive mended the model peaked at 2.76 V at tt (4.7 %). Three
faults in the fit were found and mended in turn, each checked with the model
bench at tt (model against extracted clamp).

1. The channel, fitted as ``k Vov^alpha`` over every point above 0.1 mA, had an
   RMS error of 17.5 %. A velocity-saturated form, ``k Vov^2 / (Vov + Vc)``,
   fitted where the drain and gate are at least 1.0 V and 0.9 V, gives 5.2 %.
2. The body-to-source junction was fitted as an ideal diode between 1 nA and
   100 uA. At the hold bias of 0.81 V the kit's junction carries 0.82 mA, not the
   2.1 mA of the ideal diode, because of the well's series resistance (32 ohm at
   tt). The junction now has that resistance.
3. The impact-ionisation law was fitted on the diagonal at every body voltage.
   With the body at 0.7 V and above, the source junction carries less current
   when the channel conducts, because the source rises with the drain current,
   and the difference looked like body current at low drain voltage. The law
   is now fitted with the body at 0.5 V or below (``bimp`` 25.5 V against
   17.4 V), and a source resistance ``rsrc`` (0.60 ohm at tt) lowers the
   junction's forward bias by the channel current.

The model then peaks at 2.73 V at tt against 2.64 V (3.3 %).

A model fault that ngspice could not run
----------------------------------------

The first planted slip for the model typed the BigFET's W per finger (W = 4
with nf = 57) in the leaf schematic. The kit has no bin for 0.07 um fingers, so
ngspice stopped in the first characterisation deck and the row was not
measured rather than missed. A fault must be caught by its figure, so the slip
was replaced by Rbody typed a decade short (L = 1.1 um), which the model
carries (Rbody 618 ohm, model bench at ss_cold) and which moves the model's
peak to 13.0 V against 2.59 V for the extracted clamp.

Strap resistance at ss, 85 C, 1.62 V
------------------------------------

The tlp_straps bench puts the 1.28 ohm of drawn straps and contacts (``make
straps``) in series with the extracted clamp. At ff_hot it gives a peak of
2.96 V. At the ss_hot crossing (``signoff sim crossings/arlclamp_crossings.toml
tlp_straps --corner ss_hot --at rstrap=1.28``, after ``make crossings``) the peak
is 3.18 V and the current never reaches 200 mA, against 2.99 V without the
straps. The on-voltage of the BigFET is highest slow and hot, and the straps add
0.19 V. Most of the resistance is in the diffusion contacts (185 ohm per cut),
so more contacts per finger or a wider BigFET would lower it. The contacts of
each 4 um stripe are already at the kit's pitch, so only more stripes, that is
more fingers, lower the resistance. Three attempts were run on copies of the
ss_hot crossing netlist, with fingers added and the strap resistance scaled by
57 over the new count (tlp_straps bench, ss_hot):

=======  =========  ========  =========
Fingers  Straps     Peak VDD  Hold VDD
=======  =========  ========  =========
57       1.28 ohm   3.18 V    3.18 V
60       1.21 ohm   3.09 V    3.09 V
64       1.14 ohm   3.09 V    3.00 V
70       1.04 ohm   3.10 V    2.89 V
=======  =========  ========  =========

The hold voltage falls with width, but from 64 fingers on the peak is the
overshoot before the clamp takes the current, because the wider gate is slower
to drive, and it stays above 3.0 V. 60 fingers already left only 0.14 V between
on-voltage and release voltage at ss_cold (hold bench, schematic, above), so
width alone cannot close the case. These runs put the whole strap resistance
in series with the clamp. With the straps split as drawn and the junction
copies at rs = 0, 64 fingers and Mp 60 um closed the case (``Window: the 13 V
pulse at ss_hot with the straps`` below).

Model records: standby current counted twice
--------------------------------------------

``make records`` at tt checks the model's standby current against the
extracted clamp of the model bench at three points. The first model gave
21.7 nA at -40 C and 1.62 V, 24.5 nA at 27 C and 1.8 V and 128 nA at 85 C and
1.98 V, against 11.8, 15.8 and 116 nA extracted, and below about 20 C its
current hardly moved with temperature or supply.

The model's reverse diode carried its fitted saturation current in standby,
where VDD reverse biases it (isr was 20.3 nA at tt, with nr at 2.5). That fit is
made on the reversed current from 1 mA upward and means nothing at reverse
bias, and the leakage fit already holds that diode's real leakage. The reverse
diode is now limited to forward bias.

The extracted figures carried the configuration's gmin of 1e-10 S across each
of the 57 fingers' junctions, where the leaves have one device. The leakage
decks of the model bench and of the records now return gmin to the ngspice
default of 1e-12 S, as the leakage_gmin bench does, and the temperature law has
a square term, because one exponential missed the three temperatures by 23 %.
``make records`` at tt then gives 2.62 nA against 2.75 nA at 27 C and 1.8 V and
112 nA against 102 nA at 85 C and 1.98 V. At -40 C and 1.62 V the model gives
18.7 pA against 122 pA, and even the default gmin across the extracted
junctions (about 70 of them at 1.62 V) accounts for most of that.

Model records: slow ramps draw too little
-----------------------------------------

The first model drew 173 uA against 254 uA on the 10 ns ramp and 44.3 against
70.8 uA on the 40 ns ramp (``make records``, tt), about 0.88 pF of charging
capacitance against 1.3 to 1.4 pF extracted. It had a constant coupling
capacitance, taken as the average over 0 to 2 V, and no other rail load but the
extracted VDD-to-VSS overlap. The coupling and the rest of the rail's load are
now graded junctions, fitted to the charge of a ramp on the leaves (``cc`` is
647 fF at 0 V against 457 fF averaged, at tt). The model then draws 209 against
254 uA at 10 ns and 58.6 against 70.8 uA at 40 ns, still 17 % low. On the 40 ns
ramp the extracted clamp peaks 10 ns in, at 0.5 V, while the model's current is
flatter. The leaf schematics with the extracted capacitors added by hand, on the
same deck at tt, peak at 70.6 uA near 0.6 V, so the gap lies in the model's
form and not in the extraction. The rest of the rail's load has a bump between
about 0.3 and 1 V that a graded junction cannot follow, and its source was not
found. The 2 ns edge, which fires both, agrees within 8 %.

Model released 0.2 V too high
-----------------------------

With the body-current law ``aimp exp(-bimp / Vds)`` fitted on the diagonal
(gate at drain), the model released at 2.48 V and 30.7 mA on the hold bench's
falling rail at tt, against 2.27 V and 25.0 mA for the extracted clamp. Near
release the stage lets the BigFET's gate fall, and with the gate below the
drain the kit's body current per unit drain current is several times the
diagonal's. With the drain at 2.4 V and the body at 0.5 V (bigfet deck, tt) it is
5.05e-3 at a 1.2 V gate against 7.67e-4 at a 2.4 V gate. The law now uses the drain's excess over saturation, ``Vx = Vds -
kimp Vov``, as ``aimp Vx exp(-bimp / Vx)``, fitted where the drain is at least
2.0 V, with an RMS error of 18 % in the logarithm. The model then releases at
2.31 V and 33.7 mA (``make records``, tt).

Tub junction stopped the tlp and trigger runs
---------------------------------------------

With the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` added from body to
VDD over the drawn tub, ngspice stopped with a time step too small on one or two
tlp and trigger runs at the five corners, a different run for every option set
and junction form tried. The runs that did complete were slow (tlp took 55 s at
tt and over 5 minutes at ss_cold, against 10 s before) and wrong: a DC run of the
lone junction at 1 V forward of its cathode returned -122 uA at every reverse
bias from 0 to 2 V.

The kit writes rs as 600e-12 to 981e-12 and ngspice divides it by the area,
given in um2, so the tub has 1.1e-12 ohm in series and each coupling diode
9.8e-12 ohm. A double holds the voltage across such a resistor only in steps of
about 1e-16 V near 0.8 V, so the branch current moves in steps of 1e-5 to 1e-4 A.
That is above the tolerance on the rail current while the clamp draws microamps
to milliamperes, so Newton cannot settle and the step is cut until it is too
small. A lone tub junction on the trigger edge (0 to 4 V in 5 ns through 1 ohm,
200 pF, 400 fF and 20 kohm on the body) stopped at 1.14 ns with the kit's model,
with or without the negative capacitor, and completed with rs = 0 or with rs at
1.12 ohm, where the two runs agree within 1.6 nA of 161 uA. The negative
capacitor, the PWL corners, the forward-bias switch of the charge (the junction
stays reversed on these edges) and gmin were ruled out. With the tub at rs = 0
but the coupling diodes at the kit's rs, the trigger at ss_hot still stopped at
1.24 ns.

``strap/junctions.py`` now writes copies of the kit's pw2dn, pw2nd_05v5 and
pd2nw_05v5 subcircuits at rs = 0 from the kit's file at build time. Every other
parameter is the kit's, so the junction charge follows the kit at every bias and
corner. The top level uses the pw2dn copy for the tub, and ``strap.bench`` puts
the drawn coupling and reverse diodes of the extracted netlist on their copies.
The tlp bench then takes 4 to 9 s at every corner, and every bench completes at
the five corners (CI run).

Window: the 13 V pulse at ss_hot with the straps
------------------------------------------------

With the kit's tub and the straps split as drawn (0.66 ohm to the drains, 0.62
ohm from the sources), the 57-finger clamp held the 13 V pulse at 3.10 V at
ss_hot (tlp bench, extracted clamp), against the 3.0 V limit. The straps add
0.13 to 0.22 V to the on-voltage, and ss_hot has the highest on-voltage. Each
change below was first tried on probes of the extracted netlist, with fingers,
Mp, coupling and Rn edited, the tub and the straps scaled to the probe, and the
junction copies of the note above in place. The hold arithmetic of the design
review (V_h at least 2.1 V at ff_hot and ff_cold) was checked on the hold bench
first.

1. 64 fingers, Mp 60 um and 4 x 75 um2 of coupling, with the junctions at the
   kit's rs. The 10 ns ramp at ff_hot fired (18.1 mA, ramp_fast bench), and
   several runs stopped or ran past their time-out, which led to the junction
   note above.
2. 64 fingers, Mp 60 um, 4 x 50 um2 of coupling, with the junction copies.
   The pulse at ss_hot held at 2.87 V with the straps and the 10 ns ramp at
   ff_hot drew 0.21 mA, but the trigger at ss_hot took 3.88 ns. Rn raised from
   60 to 80 squares brought the trigger to 3.47 ns (trigger bench, ss_hot), and
   Mp 80 um instead took the pulse to 3.00 V.
3. 64 fingers, Mp 60 um, 4 x 75 um2 of coupling, Rn unchanged, with the
   junction copies. The pulse at ss_hot held at 2.87 V, the trigger at ss_hot
   took 3.61 ns, the 10 ns ramp at ff_hot drew 0.28 mA, and V_h was 2.30 V at
   ff_cold and 2.39 V at ff_hot with V_on 2.43 and 2.64 V (hold bench). On the
   flat of the 13 V pulse the gate sits 0.02 to 0.07 V below VDD, so the hold
   stays saturated, and it is stable with the straps at the five corners and
   at ff_cold and ss_cold with res and cap high.

The third was drawn (2982 um2). Two contact columns a stripe were not needed.
The figures of the drawn clamp at the five corners are in the README.

Model: the body holds higher in the extracted clamp at ff_cold
--------------------------------------------------------------

With the straps and the kit's tub on both sides, the 57-finger model held the
13 V pulse at 2.669 V against 2.480 V for the extracted clamp at ff_cold (model
bench), a 7.6 % error within the 10 % limit. The extracted body sits at 0.98 V
and the model's at 0.70 V. The fit's body levels stop at 0.8 V, below the 0.98
to 1.03 V at which the extracted body holds at -40 C, so the model's body
current is extrapolated there. The row is met, and on the 64-finger clamp the
error at ff_cold is 3.06 % (CI run). Extending the body levels of the bigfet
characterisation past 0.9 V at the cold corners is the next step if the margin
shrinks.

Reverse path: the n-well's spreading was in no figure
-----------------------------------------------------

The two reverse stripes of 36 um by 3 um carried only their contacts (0.36 and
0.64 ohm) in the reverse row. The kit's pd2nw_05v5 writes rs_int as 600e-12, so
ngspice divides it by the area in um2 and the junction copy at rs = 0 drops it.
Read per um2 it is 600 ohm um2, 2.8 ohm over the 216 um2 of those stripes, and
a lateral estimate of the n-well under 3 um stripes tapped on one side gives
about 5.5 ohm. With that much in series the reversed 13 V pulse reaches -1.67 to
-2.24 V over the five corners, against -1.5 V.

layout/straps.py now computes the n-well's spreading from the drawn stripes and
their taps (strap_well). The junction current enters evenly under each stripe,
so half of it crosses a third of the half width and then the gap to the tap on
each side, at 1350 ohm/sq, the high-resistance n-well of the kit's extraction
rules (950 nominal). That figure is never taken below the kit's 600 ohm um2 over
the drawn p+ area. The narrow 0.29 um stripes of the first sizing (about 460 um
of stripe) would sit on that floor at 4.5 ohm, so the width was chosen where
the two figures meet. At 1.5 um with taps 0.34 um away on both sides, both give
about 400 ohm um over the stripe length.

Attempt 1 met the row. Seven stripes of 70 um by 1.5 um in one kit array above
the tub share their tap rows and span the cell's width (735 um2). The straps
are 0.112 ohm on the p+ side, 0.123 ohm on the n+ side and 0.816 ohm of n-well
(0.813 ohm by the drawing, 0.816 by the kit's floor), 1.05 ohm in all against
1.0 ohm of contacts alone before. The reverse bench on the extraction with the
tub and the straps gives -1.18 V at tt, -1.30 V at ss_cold, -1.06 V at ss_hot,
-1.30 V at ff_cold and -1.06 V at ff_hot (``signoff sim signoff/arlclamp.toml
reverse``, five corners). The cell grew from 2982 um2 to 3632 um2, and the 10 ns
ramp at ff_hot draws 0.46 mA against 0.32 mA before (``signoff sim``,
ramp_fast at ff_hot), from the larger diode and n-well.

The pinching of the n-well under the p+ is not in the figure, since the kit
gives no sheet resistance for it, and neither is the deep n-well to substrate
junction, which conducts in parallel through about 37 ohm of p-well.

Layout: the kit's diode array lies below its abutment box
---------------------------------------------------------

The first drawing of the seven-stripe array centred the array's abutment box
above the tub, as for one device. The kit's generator gives an array with ny
above 1 the box of its top device and draws the others below it, so five
stripes lay over the tub and the coupling diodes. layout/tub.py then measured
676 um2 of tub instead of 900 um2. The array is now placed by its top stripe.

Layout: the control stage's VDD plane shorted the reverse anodes
----------------------------------------------------------------

With the stripes spanning the cell's width, the metal3 VDD plane over the
control stage, drawn after the slots of the reverse anodes, filled the slots
left of the tub. LVS reported VDD and VSS shorted (``signoff run
signoff/arlclamp_layout.toml``). That plane now stops below the diode array,
which has its own plane with the slots cut in it.

Model: the ramp threshold is one sweep step early
-------------------------------------------------

``make records`` on commit 834574f finds that the model at tt fires on the 7 ns
supply ramp (44.2 mA). The extracted clamp with its tub and straps draws 0.578
mA on that ramp and fires first at 5 ns (``make rise`` on commit 3e6e7a2, tt).
The records check the model against the extraction only at 2, 10 and 40 ns,
where it agrees within 8 %, so the miss went unseen until the rise-time sweep.

On the 7 ns ramp the extracted body peaks at 0.626 V and its gate at 0.19 V.
Two fits put the model past its threshold there. The stage's threshold was
fitted at 2.5 V, and the stage deck at tt gives 0.647 V at 1.98 V against
0.631 V at 2.5 V, 33 mV lower for each volt of supply, because Mn's drain sits
lower. And ``cb``, the body's load to VSS, was the charge of a 0 to 0.5 V ramp
of the body with VDD following it, which the time steps through the leaves'
inner nodes made uncertain: 96 fC with 20 ps steps, 133 fC with 2 ps and
183 fC under the trapezoidal rule (body deck, tt). The fit took 0.219 pF, while
the body's small-signal load averages 0.295 pF over the same span. With its
stage held off, the model's body ran up to 25 mV above the extracted one on
the 7 ns ramp and peaked at 0.641 V. On the records' edge deck at tt with the
old fit, the threshold at 0.647 V alone brings the 7 ns peak from 44.2 to
4.04 mA, and together with ``cb`` at 0.31 pF to 0.54 mA.

Fix: the stage deck runs at 1.5, 2, 2.5 and 3 V and the model's threshold
moves with the supply by ``kvth`` (-32.7 mV/V at tt), and the body deck takes
the load at 1 MHz at eleven body voltages from 0 to 0.5 V (``cb`` 0.321 pF at
tt with the extracted capacitors). ``make records`` on 8ee6659-dirty at tt then
gives 108.5 mA at 5 ns and 0.540 mA at 7 ns, so the model fires first at 5 ns
as the extracted clamp does. model_agreement is 4.34 % at tt, and 2.06 to
5.63 % over the five corners (``signoff sim signoff/arlclamp.toml model`` on
8ee6659-dirty).

Model: a latch fed through 1 kohm stopped ngspice
-------------------------------------------------

With the guard in the model, the level bench (0 to 6 V in 10 us through
1 kohm) fires the stage near 3.16 V, the body latches and VDD collapses, and
the source then recharges the rail for the next firing. ngspice stopped on a
time step too small at the latch (8.37 us at tt), with warnings of a singular
matrix at the BigFET's inner drain. Smaller steps, the trapezoidal rule, a
tighter reltol and more iterations each stopped it at another latch. A
backward-Euler replica of the model's equations in Python, with its Newton
steps held to 0.2 V, ran the bench to its end (3.157 V at 1 mA), so the
equations hold a solution and the trouble lay in ngspice's steps on the body's
junction, which rose from 0.03 to 0.55 V in 2 ns. The junction's voltage now
passes through ``$limit`` with ``pnjlim``, as SPICE limits its own diodes, and
the bench runs to its end (3.157 V at 1 mA, highest VDD 3.165 V, tt).


arlclamp5v: a thick-oxide Mn cannot reach its threshold on the body
-------------------------------------------------------------------

The plan's Mn for the 5 V clamp was an nfet_g5v0d10v5 with its gate on BODY and
its body on VSS. The BigFET's n+ sources clamp the body at 0.58 V (85 C) to 0.80
V (-40 C) with 1 mA in it, while that Mn needs 0.65 to 0.93 V at 100 nA x W/L
(``mn5v`` bench, ``make char5v``), so it never turns on. The check of Vth(Mn) +
0.1 V below the ceiling at five corners was worked for three connections:

- Attempt 1, the thick device with its body on VSS: misses by 0.12 to 0.27 V at
  every corner.
- Attempt 2, the kit's native nfet_05v0_nvt: passes by 0.4 V and more, but its
  threshold of 0.02 to 0.21 V lies below the 0.15 to 0.30 V that the 10 ns
  supply ramp lifts the body to, so the clamp would fire on power-up. A thin
  device under a thick cascode was not tried: its cascode needs a bias near 2 V
  that a clamp with only VDD and VSS lacks.
- Attempt 3, the thick device in the isolated p-well with its body on BODY
  (chosen): passes at tt (+0.020 V), ss_cold (+0.049 V) and ff_cold (+0.101 V),
  meets it at ff_hot (+0.0003 V) and misses at ss_hot by 0.065 V.

The shortfall at ss_hot is open in ``signoff/pending`` as
``arlclamp5v-mn-ceiling``. The trigger and the hold do not rest on the check's
1 mA: on the 10 V, 4.5 ns edge the gate passes 2.5 V in 3.74 ns at ss_hot
(trigger5v), and in the hold BODY sits at 0.56 to 0.73 V with tens of mA of body
current (tlp5v), both on the schematic.

arlclamp5v: Rbody alone cannot give both the trigger and the release voltage
----------------------------------------------------------------------------

With the plan's discharge (a diode-connected Mnd and Rbody), a trial netlist of
30 BigFET fingers and 300 ohm released at 5.12 to 5.33 V and not at all above
5.2 V at ff_hot and ff_cold, against 5.8 V. Isub/Id of one finger is 0.036 at
6.0 V (tt, isub5v), against 1.26e-3 for arlclamp's BigFET at 2.5 V (isub), so
the body holds down to low voltages unless its resistance is low. At 100 ohm and 22
fingers V_h was 5.96 to 6.23 V, but the 10 V edge must then drive about 6 mA
into the body through the coupling, about 3 pF, and with that coupling even the
20 ns ramp drew 1.03 to 1.55 mA, nearly all of it capacitive. The trigger and
the release ask for the same resistance at the same body voltage.

Fix: a hold shunt MNH (nfet_g5v0d10v5 with its body on BODY) from BODY to VSS
with its gate on GATE, beside a 1 kohm RBODY. It is off while the clamp is off,
so the coupling of 150 um2 lifts the body on the trigger edge, and it puts about
100 ohm beside RBODY while the gate is high, so the hold needs ten times the
body current. With 2, 6 and 15 fingers of 10 um V_h was 5.54 to 6.06 V, 6.17 to
6.52 V and 6.88 to 7.15 V (trial netlist); 6 fingers were kept, and on the
schematic V_h is 6.15 to 6.30 V (hold5v). discharge5v gains the port GATE.

arlclamp5v: 40 um of Mp let the first edge of the 18 V pulse through
--------------------------------------------------------------------

With MP of 40 um the 18 V pulse reached 11.36 V at ss_cold on its first edge
before the gate was up, while the hold settled at 7.0 V (trial netlist). MP of
80 um brings the gate up in time, and the pulse peaks at 7.18 V at ss_cold and
7.71 V at ss_hot on the schematic (tlp5v).

arlclamp5v: the reversed pulse stopped on the 11v0 diodes' sidewall
-------------------------------------------------------------------

The reverse bench on the first schematic stopped with a time step too small at
124 ns at every corner, in the recovery after the -13 V pulse. The copies at rs
= 0 of diode_pw2nd_11v0 and diode_pd2nw_11v0 kept their graded sidewalls
(mjsw = 0.038 and 0.25) in the diode model, whose charge ngspice takes with the
bottom junction's terms past forward bias, as with the tub before.
``strap/junctions.py`` now gives both a sidewall diode of its own, as for the
tub, and the bench runs to 300 ns at every corner (-1.20 to -1.29 V).

arlclamp5v: one BigFET device of 22 fingers
-------------------------------------------

The first bigfet5v was one device with nf = 22. The kit's model gives it about
half the body current per um of a single finger (isub5v, ``xnf22``), and its
body resistance network does not scale with nf, as arlclamp found on the
extraction. It is now 22 devices of one finger, which is how it will be drawn.

arlclamp5v: abutted thick-oxide groups broke the tip implant's spacing
----------------------------------------------------------------------

The first drawing abutted the BigFET's three groups, the hold shunt and Mnd at
their tap rings, as arlclamp's groups are. Magic's full rules then gave 20
errors of hvntm.2 (HVNTM spacing under 0.7 um) and 48 of a tap contact that
partly overlaps between subcells: the kit draws no tip implant within 0.185 um
of a p+ tap, so across a shared ring of 0.29 um the implant of two groups lies
0.66 um apart, and Mnd's short ring meets Mn's taller one. Fix: 0.7 um between
the rings of any two thick-oxide devices, each in its own ring, so that a tap
stripe between groups is two rings wide. DRC is clean in both decks since
(``signoff run signoff/arlclamp5v_layout.toml``).

arlclamp5v: the drawn planes and reverse diode put ramp_fast5v over 1 mA
-------------------------------------------------------------------------

On the first drawing ramp_fast5v drew 1.437 mA at ss_hot against 1 mA (extracted
clamp with its tub and straps, ``signoff sim ... ramp_fast5v --corner ss_hot``),
where the schematic drew 0.863 mA. The peak comes 1.35 ns into the ramp, before
the stage can act, so it is charge: Magic put 1.13 pF between VDD and VSS, of
which about 0.68 pF came from metal4 (VSS) over the whole cell above the
metal3 (VDD) plane and the interleaved contact stacks of the reverse diode, and
0.31 pF from the n-well and deep n-well over the substrate. Attempts, each on
the extracted clamp at ss_hot:

- Attempt 1, VDD and VSS metal kept apart outside the reverse diode (metal3
  only over the tub's upper half, Mp and the coupling diode, metal4 over the
  rest): 1.349 mA. A comb of narrow metal3 fingers over the reverse diode gave
  1.305 mA, but each finger fed from one end adds lateral resistance that the
  strap figures do not count, so the slotted plane was kept.
- Attempt 2, the reverse diode cut from fourteen stripes (1050 um2) to eight
  (600 um2), which removes 0.4 pF of junction and the wiring over it: 0.975 mA.
  The reversed pulse then reaches -1.428 V at ss_cold and -1.426 V at ff_cold
  against -1.5 V, where the n-well's spreading and the kit's 600 ohm um2 give
  1.05 ohm.

Both rows are met at those corners, with 2.5 % and 0.07 V to spare (ff_hot
missed for another cause, in the next note). The two pull the reverse
diode's area in opposite directions: a straight line between the two runs puts
nine stripes at about 1.04 mA (not run), so eight is the size.

arlclamp5v: Rp of 10 kohm let Mp lift the gate on the 10 ns ramp at ff_hot
--------------------------------------------------------------------------

With eight reverse stripes, ramp_fast5v still drew 2.26 mA at ff_hot on the
extracted clamp (0.715 mA on the schematic), and the crossing corner ff_hot_low
the same. The gate rose to 0.70 V by the ramp's end: pgate lags VDD through
Rn and the extracted capacitance on it, so Mp leaks into the gate, and Rp of
10 kohm turns that leak into enough gate voltage for the 22 fingers to conduct
at 85 C. Attempts, each on the extracted clamp (``signoff sim``):

- Rp 5 kohm: 0.853 mA at ff_hot and 0.981 mA at ss_hot, but Mp then lifts the
  gate later on the 18 V pulse, whose first edge reached 7.97 V at ss_hot
  against 8.0 V (7.58 V at 10 kohm).
- Rp 7.5 kohm: 0.960 mA at ff_hot, 7.68 V at ss_hot, trigger5v 3.74 ns.
- Rp 6.5 kohm (kept): 0.851 mA at ff_hot, 0.978 mA at ss_hot, 7.75 V at ss_hot,
  trigger5v 3.76 ns at ss_hot, V_h 6.10 V at ff_hot and 6.13 V at ff_cold.

arlclamp5v: no row tells a thin-oxide Mn from the thick one
-----------------------------------------------------------

The first planted fault for the 5 V clamp left Mn a thin-oxide nfet_01v8 of the
same sizes in both views. With Rp at 10 kohm ramp_fast5v caught it at ff_hot,
but only because the clamp itself missed there (above); with Rp at 6.5 kohm
every row that was run on it was met: ramp_fast5v 0.851, 0.904 and 0.978 mA
at ff_hot, tt and ss_hot, V_h 6.04 and 6.07 V at ff_hot and ff_cold, leakage5v
56.8 nA and powergate5v 0.445 mA at ff_hot. A thin Mn of arlclamp's L = 0.15 um
(leakage5v 26.4 nA at tt, trigger5v 2.23 ns, V_h 5.95 V at ff_hot), a thin
hold shunt (clamp5v 7.94 V and trigger5v 3.91 ns at ss_hot) and a thin Mnd
(trigger5v 3.76 ns at ss_hot) were met as well. With its body on BODY the
thin device's threshold is near the thick one's, and the kit's models carry no
oxide stress, so the 5 V from Mn's drain to its gate at rest shows in no
simulated figure. A thin Mp or reverse diode drawn there comes back thick from
the GDS, since Magic grows the thick-oxide marker over it, and LVS reports it.

Fix: the fault stays, and the device-kind check ``make oxide5v``
(``simulation/oxide.py``) catches it; the gap stands in ``signoff/pending`` as
``oxide-5v``. A second fault, the hold shunt left out as in arlclamp's
discharge, is aimed at a row: latchon5v, where the clamp still carries 94 mA
at tt and 164 mA at ff_cold after 4 us.

arlclamp5v: the rail is not bounded under weak or decaying sources
------------------------------------------------------------------

The 5 V clamp's slope path needs an edge of about 1.5 V/ns, and its hold has a
floor in current. Run by parameter on the drawn 5 V clamp with its tub and
straps (``signoff sim`` on commit f09b9ad, extracted, before the guard):

=========  ==========  ===========  ==========  ==========  ============  ============
Corner     level_v     Level peak   HBM peak    HBM end     Stress 12 V   Ring (ind.)
=========  ==========  ===========  ==========  ==========  ============  ============
tt         12.39 V     12.40 V      11.28 V     11.28 V     12.00 V       5.15 V
ss_cold    11.46 V     11.47 V      11.48 V     10.87 V     11.48 V       4.99 V
ss_hot     11.21 V     11.23 V      11.26 V     10.73 V     11.27 V       4.92 V
ff_cold    none        13.38 V      13.46 V     13.30 V     12.00 V       5.61 V
ff_hot     none        13.27 V      8.69 V      8.69 V      6.55 V        5.58 V
=========  ==========  ===========  ==========  ==========  ============  ============

The level bench raises the rail from 0 to 14 V in 20 us through 1 kohm. The 7
and 9 V pulses through 50 ohm reached their source voltage at every corner. On
the inductive bench (9 V for 10 ns on the corner's supply through 0.5 ohm and
50 nH) the clamp let go with 0.02 to 0.06 uA left.

Fix: a guard of arlclamp's shape, sized for the 5 V window (no firing at 6.0 V,
at most 100 nA added at 5.5 V and 85 C, fired by 9.0 V less the slope times
the delay). Each candidate below ran with the guard's schematic added to the
extracted cell of commit f09b9ad, five corners:

- Six thick-oxide pfets of W 0.42, L 8 into two 5 V natives (nfet_05v0_nvt,
  W 0.42, L 0.9) in series, MG a thick nfet of W 2, L 0.5: levels of 6.18 to
  7.12 V and peaks under 7.7 V, but latchon_inductive5v read 67 uA at ss_cold
  and 14 uA at ff_cold. The sense node, lifted during the 9 V event, drained
  through the natives too slowly at -40 C.
- One native of W 0.42 or W 1: 33.7 and 7.8 uA left at ss_cold, but the 10 ns
  ramp to 5.5 V now fired the clamp (115 and 34 mA at tt, 154 and 112 mA at
  ff_cold). The pfets' capacitance lifts the sense node on a fast power-up.
- Shorter pfets with one native of W 1: seven of L 2 um left the ramp alone and
  gave levels of 7.62 to 8.10 V with HBM peaks up to 8.70 V; six of L 2 um drew
  102 nA at 5.5 V at ff_hot, over the 100 nA share; eight of L 1 um fired at
  7.9 to 8.3 V (DC). Six of L 4 um: levels of 6.98 to 7.60 V, peaks up to
  8.22 V, 44 nA at ff_hot. Kept.
- Against the fast power-up: MG of W 4 fired on the 10 ns ramp at ff_cold
  (42.5 mA); MG of L 1 um, or W 4 and L 2 um, or a 2 um by 2 um capacitor on
  the sense node held the node to 0.46 to 0.97 V there, but left the HBM
  edge to reach 9.6 to 11.4 V; a diode-connected nfet in MG's source raised
  the level to 8.6 to 9.2 V. Dropped.

With that guard the sense node reaches 1.2 to 1.3 V after a fast ramp to
5.5 V whatever its rise time from 6 to 10 ns, under MG's firing point, and the
ramps draw within 0.001 mA of their figures without the guard. That margin is
less than a factor of two in MG's strength (W 4 fires).

Drawn in the cell, it failed. The extraction gives each node of the stack about
2.3 fF to VSS, half of it the pfet's own n-well, and about 1 fF to the next
node. The charge on those five nodes can only leave through the sense node and
the native, which sinks a few nanoamperes at -40 C, so after a stress the sense
node stays near 1 V for microseconds and MG keeps pulling pgate (``signoff sim``
of the drawn cell, ff_cold): latchon5v took 2.11 us against its 1 us (the
BigFET off, 50 uA through RN and MG), the hold bench found no release down to
5.3 V (release5v, at least 5.8 V), and the 300 V discharge peaked at 9.41 V at
ss_cold and 9.14 V at ss_hot against 9.0 V. The same parasitics added to the
schematic guard reproduce the failure, and the following were run with them
(``signoff sim`` headers, extracted cell of commit f09b9ad):

- A native of W 4 um: release at 6.10 V and latchon5v 0.55 us at ff_cold, but
  the level at ff_hot rose to 9.13 V and the discharge peaked at 11.4 V at
  ss_cold. W 8 um: a level of 10.5 V at ff_hot.
- All six pfets in one n-well at VDD, four of them: the well's capacitance to
  VDD couples a fast power-up onto the sense node, and the 10 ns ramp fired the
  clamp at every corner (127 to 162 mA).
- A reset nfet (W 1, L 0.5 um) from the sense node to VSS, driven by the
  BigFET gate, so that the sense node is emptied while the stage is on: release
  at 6.10 and 6.13 V and latchon5v under 0.03 us, but every refiring must
  charge the stack's nodes again, and the level bench peaked at 9.18 V and the
  discharge at 11.3 V at ss_cold. With MG of W 4 or 8 um: 9.13 to 9.14 V and
  10.3 V.

The 5 V window does not close with this element. The stack needs six devices
to keep 100 nA at 5.5 V, and their nodes hold enough charge that any sink fast
enough to empty them after a stress at -40 C also delays the firing on a 1 V/ns
edge past 9.0 V. The 5 V clamp is left without a guard, its ceiling benches
(level5v, hbm5v, stress5v) stay without rows, and the guard stands in
``signoff/pending`` with these figures. latchon_inductive5v, which needs no
guard, is a row now and is met.

arlclamp5v: the model does not fire on the 18 V pulse
-----------------------------------------------------

The model bench runs by parameter for the 5 V clamp (``python3 -m model.bench
--clamp arlclamp5v``): it characterises the 5 V leaves, fits the same Verilog-A
model and runs it against the extracted 5 V clamp on the 18 V pulse
(model_agreement5v). The model reaches the source voltage at every corner.
Attempts, each judged at tt (model5v bench):

- The hold shunt MNH as a conductance from the body to VSS that follows the
  gate past a fitted threshold, and the decks run by parameter: the model
  peaked at 17.99 V. The BigFET fit was 18.8 % rms and the body-current fit
  far off (up to 1600 %), since the 5 V device's body current spans more
  decades than the old form could hold.
- The gate's lift on a rising supply as a fitted term (``tgate``, about 0.57 ns
  of gate per V/ns of slope on the extracted stage): the model's gate now
  follows the extracted one to about 0.8 V at 3 to 4 ns, but its body sags to
  about 0.23 V while the extracted body climbs to 0.66 V at 5 ns.
- Fit windows for the 5 V BigFET (the channel up to 5 V of drain, the body
  current where it is at least 1e-4 of the drain current, fitted on its
  logarithm): 2.6 % rms and 36 % worst, and still no firing (155 % at tt).

In the CI run of commit ec9670c the error is 131 % at ss_hot to 162 % at
ff_cold over the five corners. The shunt's fit is poorest near its threshold (50 to 65 %), so the
model's shunt already conducts about 1 kohm at a 0.8 V gate and holds the body
down while the stage should be firing. At ss_hot and ff_hot the free fit of the
impact-ionisation exponent went negative, which the model card refuses, so that
fit is now repeated with the exponent held at zero or above. The row stands in
``signoff/pending`` with its best figure. arlclamp's model_agreement is
unchanged at every corner (4.35, 5.64, 2.43, 2.06 and 4.52 %).

Guard: a switch-on kept the stage on at ss_cold
-----------------------------------------------

A rail switched on to 1.98 V in 20 ns, with a 4 V, 10 ns transient 0.5 us
later, kept the clamp above 10 uA for 1.32 us through 1 ohm and 2.77 us
through 0.1 ohm at ss_cold, against 1 us (latchon_switch, ``signoff sim`` on
the extracted clamp of commit a422522). The switch-on lifts the guard's sense
node to 0.84 V through the thick-oxide pfets' capacitance. At -40 C the two
natives sink well under a nanoampere, so the node stays there for
microseconds, and the thin MG (W 1, L 0.5 um) already drew 6.5 uA through Rn
at that voltage. The transient lifted the node to 0.89 V and MG's current
past 10 uA. The latchon row missed this because it runs each corner at its own
supply, so slow and cold only ever saw 1.62 V.

The attempts were run on copies of that extraction with the guard's devices
edited, on the decks of its sign-off run:

- Natives four times wider (W 1.68 um): latchon_switch 0.019 us, but the level
  rose to 4.11 V at ff_hot and 4.37 V at ss_hot, and the 300 V discharge
  peaked at 4.92 V at ss_hot. Eight times wider: a level of 5.15 V.
- 10 fF from the sense node to VSS: the switch-on lifts it to 0.41 V and the
  row is met, but the guard fires later on fast stresses (300 V discharge
  4.71 V at ss_cold), and a stiff rail held at 4.5 V for 100 ns and lowered to
  1.8 V over 1 us left 95 mA flowing 2 us later at ss_cold, since the
  capacitor keeps the charge that the stack put on the node.
- 20 Mohm from the sense node to VSS, as a diagnosis (about 63 000 squares of
  res_high_po, far beyond the cell): met, but the discharge peaked at 4.21 V
  at ss_cold, because the node now empties between the tail's refirings.
- The pfets at L 2 um with natives four times wider: levels of 3.20 to
  3.50 V, but the discharge peaked at 4.19 V and the 6 V pulse at 4.14 V at
  ss_hot.

The fix is MG as a thick-oxide nfet (nfet_g5v0d10v5, L 0.5 um). Its turn-on at
-40 C is steeper: at ss_cold, with 1 V on its drain, it draws 0.24 uA per um
of width at 0.9 V on its gate, where the thin device drew 12 uA, and 14 uA per
um at 1.2 V. With 1 um the discharge peaked at 3.89 V at ss_hot. With 3 or
4 um a stiff rail held at 4.5 V and lowered to 1.8 V left 94 to 95 mA flowing
at ss_cold. 2 um in two fingers was drawn.
On the extracted clamp (signoff run on commit dc5b458) latchon_switch reads
0.019 to 0.023 us at every corner through 1 and 0.1 ohm, the level 2.98 to
3.44 V, and the 300 V discharge peaks at 3.38 to 3.66 V.

The sense node still drains in microseconds at ss_cold, so a stiff rail held
well above the level can leave the stage partly on. Held at 4.0 V for 100 ns
and lowered over 1 us to 1.8 or 1.98 V, the clamp draws 11.8 and 22.6 uA 2 us
later; held at 4.5 V, 59 uA and 10.2 mA (release deck with those levels,
ss_cold, extracted clamp of commit dc5b458). At 3.5 V it is 4.7 uA at most,
and at the other four corners 2 uA at most in every case. No row covers it.
