arlclamp loopgain: hold loop broken at the BigFET gate
* The leaves are wired as in the top level, with a series test source between the
* stage output and the BigFET gate. The loop gain is -v(stage)/v(bigfet_gate).
* The extracted clamp has no port at the gate, so the leaves' schematics are used.
.include $ROOT/build/bigfet.spice
.include $ROOT/build/coupling.spice
.include $ROOT/build/control.spice
.include $ROOT/build/discharge.spice
.include $ROOT/build/guard.spice

* Hold point, 13 V through 50 ohm
Vsource source 0 13
Rsource source vdd 50
Cdomain vdd 0 200p
xbigfet vdd bigfet_gate 0 body bigfet
xcoupling vdd body coupling
xcontrol vdd body stage 0 pgate control
xguard vdd pgate 0 guard
xdischarge body 0 discharge
Vtest stage bigfet_gate 0 ac 1

.control
op
print v(vdd) i(vsource) v(body) v(stage)
ac dec 20 1k 10g
let loop = -v(stage) / v(bigfet_gate)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac loop_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity_deg find loop_phase when loop_db=0 fall=1
.endc
.end
