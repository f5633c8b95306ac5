model pulse: @LEVEL@ V through 50 ohm on the extracted clamp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/@CLAMP@.spice

Vsource source 0 PWL(0 0 2n @LEVEL@ 102n @LEVEL@ 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 @CLAMP@

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
tran 20p 150n
meas tran vdd_max max v(vdd) from=0 to=104n
wrdata pulse_extracted.dat v(vdd) i(vsense) v(xdut.body) v(xdut.xcore.gate)
.endc
.end
