model leakage: standby current of the leaves at three supplies
.include @HEADER@
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/control.spice
.include @ROOT@/build/discharge.spice
.include @ROOT@/build/reverse.spice
.temp @TEMP@

* Return gmin to the ngspice default, so that the standby current is the
* junctions' own and not the sign-off gmin across each of them
.options gmin=1e-12

* Raise each rail slowly, so that nothing triggers, then let the nodes settle
@CLAMPS@
.tran 10n 6u
@MEASURES@
.end
