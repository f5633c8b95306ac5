arlclamp ramp: supply 0 to ramp_top in ramp_time through source_res, 1.98 V, 20 ns and 1 ohm by default
.include spice/arlclamp.spice

.param ramp_time=20e-9 source_res=1 ramp_top={1.98 + 0}

* Power-up
Vsource source 0 PWL(0 0 {ramp_time} {ramp_top} 400n {ramp_top})
Rsource source vdd {source_res}
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 20p 300n

.meas tran i_peak max i(vsense) from=0 to=300n
.meas tran i_peak_ma param='i_peak*1e3'
.meas tran body_peak_v max v(xdut.body) from=0 to=300n
.meas tran gate_peak_v max v(xdut.xcore.gate) from=0 to=300n

* 10-90 % rise of the rail
.meas tran rise_time trig v(vdd) val={0.1*ramp_top} rise=1 targ v(vdd) val={0.9*ramp_top} rise=1
.meas tran rise_ns param='rise_time*1e9'
.end
