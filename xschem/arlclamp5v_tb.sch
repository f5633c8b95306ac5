v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp5v symbol: 18 V through 50 ohm, 2 ns edge} -300 -300 0 0 0.5 0.5 {}
T {The symbol netlists as the top level spice/arlclamp5v.spice, which the
deck includes. The drawn cell under it comes from sign-off (extracted)
or from build/arlclamp5v_core.spice.} -300 -250 0 0 0.25 0.25 {}
C {vsource.sym} -200 0 0 0 {name=Vsource value="PWL(0 0 2n 18 102n 18 104n 0)"}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=source}
C {gnd.sym} -200 30 0 0 {name=l2 lab=0}
C {res.sym} -100 0 0 0 {name=Rsource value=50 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l3 lab=source}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=vdd}
C {capa.sym} 0 0 0 0 {name=Cdomain value=200p m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l6 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vsense value=0}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=clamp}
C {arlclamp5v.sym} 250 0 0 0 {name=xdut}
C {lab_pin.sym} 250 -40 0 0 {name=l9 lab=clamp}
C {gnd.sym} 250 40 0 0 {name=l10 lab=0}
C {code_shown.sym} -300 100 0 0 {name=s1 only_toplevel=true value="
.include spice/arlclamp5v.spice
.save v(vdd) i(vsense) v(xdut.body)
.tran 20p 30n
.meas tran vdd_max_v max v(vdd) from=0 to=30n
.meas tran body_max_v max v(xdut.body) from=0 to=30n
"}
