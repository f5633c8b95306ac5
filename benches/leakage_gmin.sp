arlclamp leakage_gmin: standby current with the ngspice default gmin
.include spice/arlclamp.spice

* Return gmin to the ngspice default for this deck only. The sign-off gmin of
* 1e-10 S sits across every junction and adds about 0.2 nA per junction at 1.8 V.
.options gmin=1e-12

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
