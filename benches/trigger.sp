arlclamp trigger: 0 to level through 1 ohm in rise, gate past gate_on (4 V, 5 ns, 0.9 V by default)
.include spice/arlclamp.spice

.param level=4 rise=5e-9 gate_on=0.9

* Edge on the unpowered rail
Vsource source 0 PWL(0 0 {rise} {level} 100n {level})
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

* Run 15 ns past the top of the edge into the hold
.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 10p 20n

.meas tran gate_at when v(xdut.xcore.gate)={gate_on} cross=1
.meas tran gate_delay_ns param='gate_at*1e9'
.meas tran body_at when v(xdut.body)=0.6 cross=1
.meas tran body_0v6_ns param='body_at*1e9'
.meas tran vdd_hold_v avg v(vdd) from=15n to=20n
.end
