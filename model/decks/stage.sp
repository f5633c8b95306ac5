model stage: gate against body, loaded by the BigFET
.include @HEADER@
.include @ROOT@/build/control@SUFFIX@.spice
.include @ROOT@/build/bigfet@SUFFIX@.spice

Vdd vdd 0 @VDD@
Vbody body 0 0
xcontrol @CONTROL@
xbigfet vdd gate 0 body bigfet@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
dc Vbody 0 1.2 0.005
wrdata @TABLE@ v(body) v(gate)
.endc
.end
