model reverse: VDD below VSS through every path of the clamp
.include @HEADER@
.include @ROOT@/build/bigfet@SUFFIX@.spice
.include @ROOT@/build/coupling@SUFFIX@.spice
.include @ROOT@/build/control@SUFFIX@.spice
.include @ROOT@/build/discharge@SUFFIX@.spice
.include @ROOT@/build/reverse@SUFFIX@.spice

* Draw current out of VDD into VSS
Ireverse vdd 0 0
xbigfet vdd gate 0 body bigfet@SUFFIX@
xcoupling vdd body coupling@SUFFIX@
xcontrol @CONTROL@
@GUARD@
xdischarge @DISCHARGE@
xreverse vdd 0 reverse@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
dc Ireverse 0 1m 5u
wrdata reverse_low.dat v(vdd)
dc Ireverse 0 0.4 2m
wrdata reverse_high.dat v(vdd)
.endc
.end
