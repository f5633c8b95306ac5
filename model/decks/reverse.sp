model reverse: VDD below VSS through every path of the clamp
.include @HEADER@
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/control.spice
.include @ROOT@/build/discharge.spice
.include @ROOT@/build/reverse.spice
.include @ROOT@/build/guard.spice

* Draw current out of VDD into VSS
Ireverse vdd 0 0
xbigfet vdd gate 0 body bigfet
xcoupling vdd body coupling
xcontrol vdd body gate 0 pgate control
xguard vdd pgate 0 guard
xdischarge body 0 discharge
xreverse vdd 0 reverse

.control
set wr_singlescale
set wr_vecnames
dc Ireverse 0 1m 5u
wrdata reverse_low.dat v(vdd)
dc Ireverse 0 0.4 2m
wrdata reverse_high.dat v(vdd)
.endc
.end
