arlclamp record leakage: standby current of the Verilog-A model at @TEMP@ C
.include @HEADER@
.include @PARAMETERS@
.temp @TEMP@

* Use the ngspice default gmin, as the model's leakage fit does
.options gmin=1e-12

* Raise each rail slowly, then let it settle
@CLAMPS@

.control
pre_osdi @OSDI@
save @SAVES@
tran 2n 5u
@MEASURES@
.endc
.end
