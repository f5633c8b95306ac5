arlclamp leakage: standby current on the biased rail
.include spice/arlclamp.spice

* Slow power-up, then settle
Vsource source 0 PWL(0 0 1u {vdd} 5u {vdd})
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense)
.tran 2n 5u

.meas tran i_leak avg i(vsense) from=4u to=5u
.meas tran i_leak_na param='i_leak*1e9'
.end
