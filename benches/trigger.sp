arlclamp trigger: 0 to 4 V through 1 ohm, 5 ns rise
.include spice/arlclamp.spice

* Edge on the unpowered rail
Vsource source 0 PWL(0 0 5n 4 100n 4)
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

* Run 15 ns past the top of the edge into the hold
.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 10p 20n

.meas tran gate_at when v(xdut.xcore.gate)=0.9 cross=1
.meas tran gate_delay_ns param='gate_at*1e9'
.meas tran body_at when v(xdut.body)=0.6 cross=1
.meas tran body_0v6_ns param='body_at*1e9'
.meas tran vdd_hold_v avg v(vdd) from=15n to=20n
.end
