model pulse: @LEVEL@ V through 50 ohm on the Verilog-A model
.include @HEADER@
.include @PARAMETERS@

Vsource source 0 PWL(0 0 2n @LEVEL@ 102n @LEVEL@ 104n 0)
Rsource source vdd 50
Cdomain vdd 0 200p
Vsense vdd clamp 0
Nmodel clamp 0 @MODEL@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
tran 20p 150n
meas tran vdd_max max v(vdd) from=0 to=104n
wrdata pulse_model.dat v(vdd) i(vsense) v(nmodel#body) v(nmodel#gate)
.endc
.end
