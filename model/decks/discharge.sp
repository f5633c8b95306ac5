model discharge: Rbody and Mnd against body voltage
.include @HEADER@
.include @ROOT@/build/discharge@SUFFIX@.spice

Vbody body 0 0
xdischarge @DISCHARGE@

.control
set wr_singlescale
set wr_vecnames
dc Vbody 0 1.2 0.01
wrdata discharge.dat v(body) i(vbody)
.endc
.end
