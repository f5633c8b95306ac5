arlclamp hold: on-voltage and release voltage
.include spice/arlclamp.spice

* Trigger level and the gate voltage that marks the release (3 V and 0.9 V by default)
.param hold_top=3 gate_on=0.9

* Trigger with a fast edge to hold_top, then lower the stiff rail slowly to 0.3 V below the supply
Vsource source 0 PWL(0 0 2n {hold_top} 200n {hold_top} 3.2u {vdd - 0.3})
Rsource source vdd 0.1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.tran 1n 3.2u

* On-voltage at 200 mA and release voltage (gate through gate_on) on the falling rail
.meas tran v_on_v find v(vdd) when i(vsense)=0.2 fall=1 from=200n
.meas tran v_h_v find v(vdd) when v(xdut.xcore.gate)={gate_on} fall=1 from=200n
.meas tran i_at_release find i(vsense) when v(xdut.xcore.gate)={gate_on} fall=1 from=200n
.meas tran body_at_on_v find v(xdut.body) when i(vsense)=0.2 fall=1 from=200n
.end
