model supply: charge that a slow VDD ramp draws into the leaves at rest
.include @HEADER@
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/control.spice
.include @ROOT@/build/discharge.spice
.include @ROOT@/build/reverse.spice

* Ramp too slowly to lift the body, so only the rail's own load charges
Vdd vdd 0 PWL(0 0 40n 2)
xbigfet vdd gate 0 body bigfet
xcoupling vdd body coupling
xcontrol vdd body gate 0 control
xdischarge body 0 discharge
xreverse vdd 0 reverse

.control
set wr_singlescale
set wr_vecnames
tran 50p 40n
wrdata supply.dat v(vdd) i(vdd)
.endc
.end
