model leakage: standby current of the leaves at three supplies
.include @HEADER@
.include @ROOT@/build/bigfet@SUFFIX@.spice
.include @ROOT@/build/coupling@SUFFIX@.spice
.include @ROOT@/build/control@SUFFIX@.spice
.include @ROOT@/build/discharge@SUFFIX@.spice
.include @ROOT@/build/reverse@SUFFIX@.spice
.temp @TEMP@

* Return gmin to the ngspice default, so that the standby current is the
* junctions' own and not the sign-off gmin across each of them
.options gmin=1e-12

* Raise each rail slowly, so that nothing triggers, then let the nodes settle
@CLAMPS@
.tran 10n 6u
@MEASURES@
.end
