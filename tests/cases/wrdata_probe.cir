* wrdata probe for the measure tests
* Writes wrdata_probe.txt, which is kept beside it; the tests run it again and compare.
vin in 0 pwl(0 0 1n 0 2n 1 20n 1 22n 0 30n 0)
vsense in out 0
rload out 0 2k
.control
tran 1n 30n
set wr_singlescale
set wr_vecnames
wrdata wrdata_probe.txt v(in) i(vsense)
.endc
.end
