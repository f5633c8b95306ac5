arlclamp record hold: on-voltage and release voltage of the extracted clamp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/arlclamp.spice

* Trigger with a fast edge to 3 V, then lower the stiff rail slowly to 1.5 V
Vsource source 0 PWL(0 0 2n 3 200n 3 3.2u 1.5)
Rsource source vdd 0.1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.control
save v(vdd) i(vsense) v(xdut.xcore.gate)
tran 1n 3.2u
meas tran v_on find v(vdd) when i(vsense)=0.2 fall=1 from=200n
meas tran v_release find v(vdd) when v(xdut.xcore.gate)=0.9 fall=1 from=200n
meas tran i_release find i(vsense) when v(xdut.xcore.gate)=0.9 fall=1 from=200n
.endc
.end
