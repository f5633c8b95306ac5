arlclamp guard elements: candidate stacks and the guard against VDD
* Three kinds of element from VDD to VSS, each in its own wells, and the guard
* leaf on a copy of the controlling stage with the body at VSS, so that only the
* guard can fire the stage. Currents are printed at the top of the supply range
* (1.98 V), the no-fire level (2.5 V) and the ceiling less 0.4 V/ns x 2 ns (3.2 V),
* and the VDD at which the stage drives the BigFET gate past 0.6 V.
.include $ROOT/build/guard.spice
.include $ROOT/build/control.spice
.include $ROOT/build/models/junctions.spice

Vsupply vdd 0 0

* Two thick-oxide pfets, as drawn in the guard
Vthick vdd thick 0
xthick1 thick_mid thick_mid thick thick sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xthick2 0 0 thick_mid thick_mid sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* Three thin-oxide pfets, W 1 L 1, each in its own n-well
Vthin vdd thin 0
xthin1 thin_a thin_a thin thin sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xthin2 thin_b thin_b thin_a thin_a sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xthin3 0 0 thin_b thin_b sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Five n+/p-well diodes of 1 um x 1 um, each in its own isolated p-well
Vdiode vdd diode 0
xdiode1 diode diode_a arlclamp_pw2nd area=1 perim=4
xdiode2 diode_a diode_b arlclamp_pw2nd area=1 perim=4
xdiode3 diode_b diode_c arlclamp_pw2nd area=1 perim=4
xdiode4 diode_c diode_d arlclamp_pw2nd area=1 perim=4
xdiode5 diode_d 0 arlclamp_pw2nd area=1 perim=4

* Guard on a copy of the stage, body held off
Vguard vdd guard_vdd 0
Vstage vdd stage_vdd 0
xcontrol stage_vdd 0 gate 0 pgate control
xguard guard_vdd pgate 0 guard
Cgate gate 0 1p

* Bare copy of the stage, whose current is taken out of the guard's
Vbare vdd bare_vdd 0
xbare bare_vdd 0 bare_gate 0 bare_pgate control

.control
dc Vsupply 0 4.5 0.01
let i_thick = i(vthick) * 1e9
let i_thin = i(vthin) * 1e9
let i_diode = i(vdiode) * 1e9
let i_guard = (i(vguard) + i(vstage) - i(vbare)) * 1e9
foreach decivolts 198 250 320
  let volts = $decivolts / 100
  meas dc thick_na_{$decivolts} find i_thick at=$&volts
  meas dc thin_na_{$decivolts} find i_thin at=$&volts
  meas dc diode_na_{$decivolts} find i_diode at=$&volts
  meas dc guard_na_{$decivolts} find i_guard at=$&volts
  meas dc sense_v_{$decivolts} find v(xguard.sense) at=$&volts
end
let fired = v(gate) - 0.6
meas dc guard_fire_v when fired=0 rise=1
.endc
.end
