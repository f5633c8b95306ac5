arlclamp level: rail raised from 0 to 6 V in 10 us through 1 kohm
.include spice/arlclamp.spice
.param level_top=6 level_time=10e-6

* Slow rise, far below the slope path's threshold
Vsource source 0 PWL(0 0 {level_time} {level_top} {level_time + 2u} {level_top})
Rsource source vdd 1k
Cdomain vdd 0 200p
Vsense vdd clamp 0
xdut clamp 0 arlclamp

.save v(vdd) i(vsense)
.tran 1n {level_time + 2u} 0 2n

* Level at which the clamp first passes 1 mA, and the highest rail of the run
.meas tran level_v find v(vdd) when i(vsense)=1m rise=1
.meas tran vdd_max_v max v(vdd) from=0 to={level_time + 2u}
.end
