arlclamp record tlp: @LEVEL@ V through 50 ohm on the extracted clamp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/arlclamp.spice

Vsource source 0 PWL(0 0 2n @LEVEL@ 102n @LEVEL@ 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsense)
tran 20p 110n
wrdata @TABLE@ v(vdd) i(vsense)
.endc
.end
