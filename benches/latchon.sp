arlclamp latchon: transient to level (4 V by default) for 10 ns on the biased rail
.include spice/arlclamp.spice

.param level=4 rail={vdd} rise=500n start=1u source=1

* Power-up, then the transient at start
Vsource source 0 PWL(0 0 {rise} {rail} {start} {rail} {start + 2n} {level} {start + 12n} {level} {start + 14n} {rail} 5u {rail})
Rsource source vdd {source}
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense)
.tran 1n 5u

.meas tran i_transient_a max i(vsense) from={start} to={start + 100n}
.meas tran i_end_a avg i(vsense) from=4u to=5u

* Write the clamp current for the release time
.control
set wr_singlescale
set wr_vecnames
run
wrdata latchon.dat i(vsense)
.endc
.end
