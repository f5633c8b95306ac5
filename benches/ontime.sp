arlclamp ontime: 4 V event of set length with 2 ns edges on the biased rail
.include spice/arlclamp.spice
.param flat=10

* Slow power-up, then the event at 1 us, flat for the set length
Vsource source 0 PWL(0 0 500n {vdd} 1u {vdd} 1.002u 4 {1.002u + flat*1n} 4 {1.004u + flat*1n} {vdd} 2u {vdd})
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(source) v(vdd) i(vsense) v(xdut.xcore.gate)
.tran 0.1n 2u

.meas tran i_event_a max i(vsense) from=1u to=1.1u
.meas tran gate_fall_s when v(xdut.xcore.gate)=0.9 fall=last

* Write the stimulus and the clamp current for the on-time
.control
set wr_singlescale
set wr_vecnames
run
wrdata ontime.dat v(source) i(vsense)
.endc
.end
