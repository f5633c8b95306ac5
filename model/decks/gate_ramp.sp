model gate ramp: gate that a VDD ramp lifts through the stage's coupling, body held at VSS
.include @HEADER@
.include @ROOT@/build/control@SUFFIX@.spice
.include @ROOT@/build/bigfet@SUFFIX@.spice

Vdd vdd 0 PWL(0 0 1n 0 @END@ @TOP@)
Vbody body 0 0
xcontrol @CONTROL@
xbigfet vdd gate 0 body bigfet@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
tran 10p @END@
wrdata @TABLE@ v(vdd) v(gate)
.endc
.end
