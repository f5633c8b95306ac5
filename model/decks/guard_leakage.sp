model guard leakage: current of the guard's stack and sink at @TEMP@ C
.include @HEADER@
.include @ROOT@/build/guard.spice
.temp @TEMP@

* Return gmin to the ngspice default, as the leakage deck does
.options gmin=1e-12

* Hold pgate at VDD from its own source, as Rn does in standby, so that the
* rail's current is the stack's alone and not MG's once SENSE rises
Vdd vdd 0 0
Epgate pgate 0 vdd 0 1
xguard vdd pgate 0 guard

.control
set wr_singlescale
set wr_vecnames
dc Vdd @LOW@ @HIGH@ 0.01
wrdata @TABLE@ v(vdd) i(vdd)
.endc
.end
