model supply: charge that a VDD ramp draws into the leaves at rest
.include @HEADER@
.include @ROOT@/build/bigfet@SUFFIX@.spice
.include @ROOT@/build/coupling@SUFFIX@.spice
.include @ROOT@/build/control@SUFFIX@.spice
.include @ROOT@/build/discharge@SUFFIX@.spice
.include @ROOT@/build/reverse@SUFFIX@.spice

* Hold the body, so that its current is the coupling and the rest is the rail's own load
Vdd vdd 0 PWL(0 0 40n @TOP@)
Vbody body 0 0
xbigfet vdd gate 0 body bigfet@SUFFIX@
xcoupling vdd body coupling@SUFFIX@
xcontrol @CONTROL@
@GUARD@
xdischarge @DISCHARGE@
xreverse vdd 0 reverse@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
tran 50p 40n
wrdata supply.dat v(vdd) i(vdd) i(vbody)
.endc
.end
