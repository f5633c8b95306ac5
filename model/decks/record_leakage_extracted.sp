arlclamp record leakage: standby current of the extracted clamp at @SUPPLY@ V, @TEMP@ C
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/arlclamp.spice
.temp @TEMP@

* Return gmin to the ngspice default, so that the standby current is the
* junctions' own and not the sign-off gmin across each of them
.options gmin=1e-12

* Raise the rail slowly, then let it settle
Vsource source 0 PWL(0 0 1u @SUPPLY@ 5u @SUPPLY@)
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.control
save v(vdd) i(vsense)
tran 2n 5u
meas tran leak avg i(vsense) from=4u to=5u
.endc
.end
