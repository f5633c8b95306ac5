model stage step: gate after a fast body step, loaded by the BigFET
.include @HEADER@
.include @ROOT@/build/control@SUFFIX@.spice
.include @ROOT@/build/bigfet@SUFFIX@.spice

Vdd vdd 0 @VDD@
Vbody body 0 PWL(0 0 1n 0 1.1n @STEP@)
xcontrol @CONTROL@
xbigfet vdd gate 0 body bigfet@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
tran 5p 12n
wrdata stage_step.dat v(body) v(gate)
.endc
.end
