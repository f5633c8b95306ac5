model supply: charge that a VDD ramp draws into the leaves at rest
.include @HEADER@
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/control.spice
.include @ROOT@/build/discharge.spice
.include @ROOT@/build/reverse.spice
.include @ROOT@/build/guard.spice

* Hold the body, so that its current is the coupling and the rest is the rail's own load
Vdd vdd 0 PWL(0 0 40n 2)
Vbody body 0 0
xbigfet vdd gate 0 body bigfet
xcoupling vdd body coupling
xcontrol vdd body gate 0 pgate control
xguard vdd pgate 0 guard
xdischarge body 0 discharge
xreverse vdd 0 reverse

.control
set wr_singlescale
set wr_vecnames
tran 50p 40n
wrdata supply.dat v(vdd) i(vdd) i(vbody)
.endc
.end
