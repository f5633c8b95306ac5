v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp5v body discharge and hold shunt} 20 -170 0 0 0.35 0.35 {}
T {Clamps BODY after a stress
and pulls it back to VSS
Long and narrow to add little
capacitance and leakage} 260 60 0 0 0.25 0.25 {}
T {About 1 kohm (res low 0.93, res high 1.08 kohm),
on the kit's own 5.73 um width, its res_high_po_5p73
With the coupling's 0.65 pF it lifts the body to
the source junction on the 10 V, 4.5 ns edge while
the 10 ns supply ramp lifts it 0.15 to 0.30 V
(trial runs, schematic, five corners)} 580 -185 0 0 0.25 0.25 {}
T {Hold shunt. While GATE is high it puts about
100 ohm beside RBODY, so the BigFET's body current
must be ten times larger to hold the body at MN's
threshold. The g5v0d10v5 device's impact ionisation
grows tenfold in about 1 V of drain, so the release
voltage V_h rises to 6.2 to 6.5 V, above 5.8 V at
ff_hot and ff_cold, while GATE low leaves RBODY alone
for the trigger. With RBODY alone the coupling must
carry the hold's body current on the trigger edge,
which the 10 ns ramp's 1 mA does not allow
(hold5v, trigger5v and ramp_fast5v benches).
6 fingers of 10 um; 2 fingers gave V_h 5.5 V} 940 -185 0 0 0.25 0.25 {}
N 0 -200 240 -200 {lab=BODY}
N 240 -200 560 -200 {lab=BODY}
N 560 -200 920 -200 {lab=BODY}
N 920 -200 920 -30 {lab=BODY}
N 240 -200 240 -80 {lab=BODY}
N 240 -80 240 -30 {lab=BODY}
N 160 -80 240 -80 {lab=BODY}
N 160 -80 160 0 {lab=BODY}
N 160 0 200 0 {lab=BODY}
N 560 -200 560 -30 {lab=BODY}
N 240 0 380 0 {lab=BODY}
N 540 0 500 0 {lab=VSS}
N 920 0 1040 0 {lab=BODY}
N 0 0 60 0 {lab=GATE}
N 800 0 880 0 {lab=GATE}
N 0 200 240 200 {lab=VSS}
N 240 200 560 200 {lab=VSS}
N 560 200 920 200 {lab=VSS}
N 240 30 240 200 {lab=VSS}
N 560 30 560 200 {lab=VSS}
N 920 30 920 200 {lab=VSS}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=BODY}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p3 lab=GATE}
C {devices/lab_pin.sym} 60 0 0 1 {name=l5 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=MND
L=1
W=1
nf=1
ad=0.65
as=0.65
pd=3.3
ps=3.3
nrd=0.65
nrs=0.65
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=BODY}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 0 0 0 {name=RBODY
L=15.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l3 lab=GATE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MNH
L=0.5
W=60
nf=6
ad=19.5
as=26
pd=3.9
ps=27.8
nrd=0.01
nrs=0.01
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l4 lab=BODY}
