model leakage: standby current of the leaves at three supplies
.include @HEADER@
.include @ROOT@/build/bigfet.spice
.include @ROOT@/build/coupling.spice
.include @ROOT@/build/control.spice
.include @ROOT@/build/discharge.spice
.include @ROOT@/build/reverse.spice
.temp @TEMP@

* Raise each rail slowly, so that nothing triggers, then let the nodes settle
@CLAMPS@
.tran 10n 6u
@MEASURES@
.end
