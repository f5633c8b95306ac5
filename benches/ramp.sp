arlclamp ramp: supply 0 to 1.98 V through 1 ohm in 20 ns
.include spice/arlclamp.spice

* Fast power-up
Vsource source 0 PWL(0 0 20n {1.98 + 0} 400n {1.98 + 0})
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 20p 300n

.meas tran i_peak max i(vsense) from=0 to=300n
.meas tran i_peak_ma param='i_peak*1e3'
.meas tran body_peak_v max v(xdut.body) from=0 to=300n
.meas tran gate_peak_v max v(xdut.xcore.gate) from=0 to=300n
.end
