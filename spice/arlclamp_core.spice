* arlclamp drawn cell

* Hand-written. It holds only what Magic extracts, so LVS matches it. The
* leaves are xschem schematics netlisted into build/.
.subckt arlclamp_core VDD VSS BODY
xbigfet VDD gate VSS BODY bigfet
xcoupling VDD BODY coupling
xcontrol VDD BODY gate VSS pgate control
xguard VDD pgate VSS guard
xdischarge BODY VSS discharge
xreverse VDD VSS reverse
.ends arlclamp_core
