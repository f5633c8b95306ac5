arlclamp tlp with straps: the 13 V pulse through the computed strap and contact resistance
.include spice/arlclamp.spice
.param rstrap=1

* Stress on the unpowered rail
Vsource source 0 PWL(0 0 2n 13 102n 13 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
Rstrap clamp strap {rstrap}
xdut strap 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.gate)
.tran 20p 150n

.meas tran vdd_max_v max v(vdd) from=0 to=104n
.meas tran t_200ma_s when i(vsense)=0.2 cross=1
.meas tran body_hold_v avg v(xdut.body) from=50n to=100n
.meas tran gate_hold_v avg v(xdut.gate) from=50n to=100n
.meas tran vdd_hold_v avg v(vdd) from=50n to=100n

.end
