v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp body discharge} 20 -170 0 0 0.35 0.35 {}
T {Clamps BODY below about 0.7 V when it is not held
and pulls it back to VSS after a stress
Long and narrow to add little capacitance and leakage} 260 60 0 0 0.25 0.25 {}
T {About 4 kohm (3.4 kohm at res low,
4.4 kohm at res high)
Sets the body time constant
with Cc (about 2 ns)
Turns the BigFET impact-ionisation
current into the body hold voltage
(BODY holds at 0.72 to 0.93 V
in the 13 V pulse, tlp bench,
extracted clamp, every corner)} 580 -185 0 0 0.25 0.25 {}
N 0 -200 240 -200 {lab=BODY}
N 240 -200 560 -200 {lab=BODY}
N 560 -200 900 -200 {lab=BODY}
N 240 -200 240 -80 {lab=BODY}
N 240 -80 240 -30 {lab=BODY}
N 160 -80 240 -80 {lab=BODY}
N 160 -80 160 0 {lab=BODY}
N 160 0 200 0 {lab=BODY}
N 560 -200 560 -30 {lab=BODY}
N 240 0 380 0 {lab=VSS}
N 540 0 500 0 {lab=VSS}
N 0 200 240 200 {lab=VSS}
N 240 200 560 200 {lab=VSS}
N 560 200 900 200 {lab=VSS}
N 240 30 240 200 {lab=VSS}
N 560 30 560 200 {lab=VSS}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=BODY}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MND
L=1
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RBODY
W=1
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l2 lab=VSS}
