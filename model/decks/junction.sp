model junction: BigFET body to source, drain reverse biased
.include @HEADER@
.include @ROOT@/build/bigfet@SUFFIX@.spice

Vdd vdd 0 2
Vgate gate 0 0
Vbody body 0 0
xbigfet vdd gate 0 body bigfet@SUFFIX@

.control
set wr_singlescale
set wr_vecnames
dc Vbody 0 0.9 0.01
wrdata junction.dat v(body) i(vbody)
.endc
.end
