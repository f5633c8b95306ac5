arlclamp stress: a lower pulse through 50 ohm, 2 ns edges, 100 ns flat
.include spice/arlclamp.spice
.param level=4

* Stress on the unpowered rail
Vsource source 0 PWL(0 0 2n {level} 102n {level} 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 20p 150n

.meas tran vdd_max_v max v(vdd) from=0 to=104n
.meas tran vdd_end_v avg v(vdd) from=90n to=100n
.meas tran body_max_v max v(xdut.body) from=0 to=104n
.meas tran gate_max_v max v(xdut.xcore.gate) from=0 to=104n

* Mean clamp current and its peak-to-peak swing in the second half of the pulse
.meas tran i_mean avg i(vsense) from=50n to=100n
.meas tran i_high max i(vsense) from=50n to=100n
.meas tran i_low min i(vsense) from=50n to=100n
.meas tran i_mean_ma param='i_mean*1e3'
.meas tran i_swing_ma param='(i_high-i_low)*1e3'
.end
