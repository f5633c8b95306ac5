model guard: the stage's gate against VDD with the body held, fired by the guard alone
.include @HEADER@
.include @ROOT@/build/guard.spice
.include @ROOT@/build/control.spice
.include @ROOT@/build/bigfet.spice

Vdd vdd 0 0
Vbody body 0 0
xguard vdd pgate 0 guard
xcontrol vdd body gate 0 pgate control
xbigfet vdd gate 0 body bigfet

.control
set wr_singlescale
set wr_vecnames
dc Vdd 0 6 0.005
wrdata guard.dat v(vdd) v(gate)
.endc
.end
