model coupling: charge from VDD into a held body
.include @HEADER@
.include @ROOT@/build/coupling@SUFFIX@.spice
.include @ROOT@/build/bigfet@SUFFIX@.spice
.include @ROOT@/build/layout/tub@SUFFIX@.spice
.include @ROOT@/build/models/junctions.spice

* Ramp VDD with body and gate held at VSS
Vdd vdd 0 PWL(0 0 30n @TOP@)
Vbody body 0 0
Vgate gate 0 0
xcoupling vdd body coupling@SUFFIX@
xbigfet vdd gate 0 body bigfet@SUFFIX@

* Add the drawn tub with the kit's junction, as the top level does
xtub body vdd arlclamp_pw2dn area={tub@SUFFIX@_area} perim={tub@SUFFIX@_perim}

.control
set wr_singlescale
set wr_vecnames
tran 50p 30n
wrdata coupling.dat v(vdd) i(vbody)
.endc
.end
