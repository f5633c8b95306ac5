model bigfet: drain and body current at a held body voltage
.include @HEADER@
.include @ROOT@/build/bigfet@SUFFIX@.spice

Vdrain drain 0 0
Vgate gate 0 0
Vbody body 0 @BODY@
xbigfet drain gate 0 body bigfet@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
dc Vdrain 0 @TOP@ @STEP@ Vgate 0 @TOP@ @GATESTEP@
wrdata bigfet_@INDEX@.dat v(drain) v(gate) i(vdrain) i(vbody)
.endc
.end
