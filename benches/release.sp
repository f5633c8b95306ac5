arlclamp release: triggered clamp on a stiff rail lowered to the top of the supply range
.include spice/arlclamp.spice

* Trigger at 3 V, then lower the rail to 1.98 V over 1 us and hold it there
Vsource source 0 PWL(0 0 2n 3 100n 3 1.1u {1.98 + 0} 4u {1.98 + 0})
Rsource source vdd 0.1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.xcore.gate)
.tran 1n 4u

.meas tran i_hold_a avg i(vsense) from=50n to=100n
.meas tran i_end avg i(vsense) from=3u to=4u
.meas tran i_end_ua param='i_end*1e6'
.end
