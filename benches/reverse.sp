arlclamp reverse: -13 V through 50 ohm, 2 ns edges, 100 ns flat
.include spice/arlclamp.spice

* Reversed stress on the unpowered rail
Vsource source 0 PWL(0 0 2n -13 102n -13 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)

* Run through the recovery, so a clamp left on after the pulse shows
.tran 20p 300n

.meas tran vdd_min_v min v(vdd) from=0 to=104n
.meas tran vdd_flat_v avg v(vdd) from=50n to=100n
.meas tran i_flat_a avg i(vsense) from=50n to=100n
.meas tran body_flat_v avg v(xdut.body) from=50n to=100n
.meas tran gate_flat_v avg v(xdut.xcore.gate) from=50n to=100n
.meas tran vdd_end_v find v(vdd) at=300n
.meas tran body_end_v find v(xdut.body) at=300n
.meas tran gate_end_v find v(xdut.xcore.gate) at=300n
.meas tran i_end_a find i(vsense) at=300n
.meas tran i_end_ua param='abs(i_end_a)*1e6'
.end
