model body: charge from the body to VSS
.include @HEADER@
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/control.spice

* Move VDD with the body, so that only the body's load to VSS charges
Vdd vdd 0 PWL(0 0 10n 0.5)
Vbody body 0 PWL(0 0 10n 0.5)
Vgate gate 0 0
xcoupling vdd body coupling
xbigfet vdd gate 0 body bigfet
xcontrol vdd body stage 0 control

.control
set wr_singlescale
set wr_vecnames
tran 20p 10n
wrdata body.dat v(body) i(vbody)
.endc
.end
