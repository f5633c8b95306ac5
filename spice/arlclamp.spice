* arlclamp top level

* Hand-written. The leaves are xschem schematics netlisted into build/.
.subckt arlclamp VDD VSS
xbigfet VDD gate VSS body bigfet
xcoupling VDD body coupling
xcontrol VDD body gate VSS control
xdischarge body VSS discharge
xreverse VDD VSS reverse
.ends arlclamp
