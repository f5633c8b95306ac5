arlclamp record edge: supply 0 to 1.98 V through 1 ohm in @RISE@ ns on the extracted clamp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/arlclamp.spice

Vsource source 0 PWL(0 0 @RISE@n 1.98 400n 1.98)
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.control
save v(vdd) i(vsense)
tran 20p 300n
meas tran i_peak max i(vsense) from=0 to=300n
.endc
.end
