model coupling: charge from VDD into a held body
.include @HEADER@
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/layout/tub.spice
.include @ROOT@/build/models/junctions.spice

* Ramp VDD with body and gate held at VSS
Vdd vdd 0 PWL(0 0 30n 3)
Vbody body 0 0
Vgate gate 0 0
xcoupling vdd body coupling
xbigfet vdd gate 0 body bigfet

* Add the drawn tub with the kit's junction, as the top level does
xtub body vdd arlclamp_pw2dn area={tub_area} perim={tub_perim}

.control
set wr_singlescale
set wr_vecnames
tran 50p 30n
wrdata coupling.dat v(vdd) i(vbody)
.endc
.end
