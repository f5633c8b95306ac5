arlclamp latchon: transient to level (4 V by default) for 10 ns on the biased rail
.include spice/arlclamp.spice

.param level=4

* Slow power-up, then the transient at 1 us
Vsource source 0 PWL(0 0 500n {vdd} 1u {vdd} 1.002u {level} 1.012u {level} 1.014u {vdd} 5u {vdd})
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense)
.tran 1n 5u

.meas tran i_transient_a max i(vsense) from=1u to=1.1u
.meas tran i_end_a avg i(vsense) from=4u to=5u

* Write the clamp current for the release time
.control
set wr_singlescale
set wr_vecnames
run
wrdata latchon.dat i(vsense)
.endc
.end
