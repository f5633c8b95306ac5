model coupling: charge from VDD into a held body
.include @HEADER@
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/bigfet.spice

* Ramp VDD with body and gate held at VSS
Vdd vdd 0 PWL(0 0 30n 3)
Vbody body 0 0
Vgate gate 0 0
xcoupling vdd body coupling
xbigfet vdd gate 0 body bigfet

.control
set wr_singlescale
set wr_vecnames
tran 50p 30n
wrdata coupling.dat v(vdd) i(vbody)
.endc
.end
