model hold: hold shunt's body current against its gate at held body voltages
.include @HEADER@
.include @ROOT@/build/discharge@SUFFIX@.spice

Vbody body 0 0
Vgate gate 0 0
xdischarge @DISCHARGE@

.control
set wr_singlescale
set wr_vecnames
dc Vgate 0 @TOP@ 0.05 Vbody 0.5 0.8 0.1
wrdata hold.dat v(gate) v(body) i(vbody)
.endc
.end
