* arlclamp5v drawn cell

* Hand-written. It holds only what Magic extracts, so LVS matches it. The
* leaves are xschem schematics netlisted into build/.
.subckt arlclamp5v_core VDD VSS BODY
xbigfet VDD gate VSS BODY bigfet5v
xcoupling VDD BODY coupling5v
xcontrol VDD BODY gate VSS control5v
xdischarge BODY VSS gate discharge5v
xreverse VDD VSS reverse5v
.ends arlclamp5v_core
