arlclamp tlp: level (13 V by default) through 50 ohm, 2 ns edges, 100 ns flat
.include spice/arlclamp.spice

.param level=13

* Stress on the unpowered rail
Vsource source 0 PWL(0 0 2n {level} 102n {level} 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 20p 150n

.meas tran vdd_max_v max v(vdd) from=0 to=104n
.meas tran t_200ma_s when i(vsense)=0.2 cross=1
.meas tran body_hold_v avg v(xdut.body) from=50n to=100n
.meas tran gate_hold_v avg v(xdut.xcore.gate) from=50n to=100n
.meas tran vdd_hold_v avg v(vdd) from=50n to=100n

* Write the clamp current for the ripple measurement
.control
set wr_singlescale
set wr_vecnames
run
wrdata tlp.dat i(vsense)
.endc
.end
