arlclamp record leakage: standby current of the Verilog-A model at @TEMP@ C
.include @HEADER@
.include @PARAMETERS@
.temp @TEMP@

* Raise each rail slowly, then let it settle
@CLAMPS@

.control
pre_osdi @OSDI@
save @SAVES@
tran 2n 5u
@MEASURES@
.endc
.end
