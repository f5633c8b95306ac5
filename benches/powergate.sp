arlclamp powergate: ten switch-ons through 1 ohm, 20 ns edges, 1 us apart
.include spice/arlclamp.spice

* Power-gate switch, on for 500 ns in every 1 us
Vsource source 0 PULSE(0 {vdd} 0 20n 20n 500n 1u 10)
Rsource source vdd 1
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense)
.tran 100p 10u

* Write the clamp current for the per-cycle peaks
.control
set wr_singlescale
set wr_vecnames
run
wrdata powergate.dat i(vsense)
.endc
.end
