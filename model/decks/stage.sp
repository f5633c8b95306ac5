model stage: gate against body, loaded by the BigFET
.include @HEADER@
.include @ROOT@/build/control.spice
.include @ROOT@/build/bigfet.spice

Vdd vdd 0 @VDD@
Vbody body 0 0
xcontrol vdd body gate 0 pgate control
xbigfet vdd gate 0 body bigfet

.control
set wr_singlescale
set wr_vecnames
dc Vbody 0 1.2 0.005
wrdata @TABLE@ v(body) v(gate)
.endc
.end
