arlclamp inductive: 4 V, 10 ns transient on a rail fed through 0.5 ohm and 50 nH
.include spice/arlclamp.spice
.param event=4

* Slow power-up, then the transient at 1 us, through the supply inductance
Vsource source 0 PWL(0 0 500n {vdd} 1u {vdd} 1.002u {event} 1.012u {event} 1.014u {vdd} 5u {vdd})
Rsource source feed 0.5
Lsource feed vdd 50n
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

* Rectify the clamp current, so that a negative current cannot pass the end figure
Bmagnitude magnitude 0 V=abs(i(vsense))

.save v(vdd) i(vsense) v(magnitude) v(xdut.xcore.gate)
.tran 1n 5u

.meas tran i_transient_a max i(vsense) from=1u to=1.1u
.meas tran vdd_ring_v max v(vdd) from=1.1u to=5u
.meas tran i_end avg v(magnitude) from=4.9u to=5u
.meas tran i_end_ua param='i_end*1e6'
.meas tran i_swing pp i(vsense) from=4.5u to=5u
.meas tran i_swing_ua param='i_swing*1e6'
.end
