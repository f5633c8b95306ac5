arlclamp hbm: 100 pF charged to 300 V, discharged through 1.5 kohm
.include spice/arlclamp.spice

* Charged capacitor on the unpowered rail; uic starts every other node at 0 V
Chbm charge 0 100p ic=300
Rhbm charge vdd 1.5k
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(charge) v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
* Step at most 0.1 ns, so that the peaks of a sawtooth in the tail are resolved
.tran 0.1n 1.5u 0 0.1n uic

.meas tran charge_start_v max v(charge) from=0 to=1n
.meas tran vdd_peak_v max v(vdd) from=0 to=1.5u
.meas tran vdd_end_v find v(vdd) at=1.5u
.meas tran t_last_1ma when i(vsense)=1m fall=last
.meas tran t_last_1ma_us param='t_last_1ma*1e6'
.end
