arlclamp stress: a lower pulse through 50 ohm, 2 ns edges, 100 ns flat
.include spice/arlclamp.spice
.param level=4

* Stress on the unpowered rail
Vsource source 0 PWL(0 0 2n {level} 102n {level} 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.gate)
.tran 20p 150n

.meas tran vdd_max_v max v(vdd) from=0 to=104n
.meas tran vdd_end_v avg v(vdd) from=90n to=100n
.meas tran i_end_a avg i(vsense) from=90n to=100n
.end
