v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp5v control stage} 20 -450 0 0 0.35 0.35 {}
T {MN sits in the BigFET's isolated p-well with its body on BODY, so
the body that lifts its gate also lowers its threshold: about 0.57 V
at tt, 0.48 V at ff_hot and 0.65 V at ss_cold (100 nA x W/L at
0.1 V drain, mn5v bench), against the body's ceiling of 0.56 V at
85 C to 0.76 V at -40 C. With its body on VSS the thick device needs
0.65 to 0.93 V and never turns on. 2 fingers of 10 um pull pgate
below VDD - |Vtp| against RN} 260 180 0 0 0.25 0.25 {}
T {About 10 kohm at 325 ohm/sq with heads
Holds MP off at rest
RN x C(pgate) near 0.8 ns keeps the pgate lag
under 0.2 V on the 10 ns supply ramp} 260 -420 0 0 0.25 0.25 {}
T {Drives GATE (about 0.5 pF of BigFET and
hold shunt) past 2.5 V within 4 ns of the
10 V edge's start, then holds it near VDD
against RP. 80 um keeps the first edge of
the 18 V pulse under 8.0 V at ss_cold,
where 40 um let it reach 11.4 V
(8 fingers of 10 um)} 720 -420 0 0 0.25 0.25 {}
T {About 6.5 kohm
Holds GATE at VSS at rest and
discharges it after the stage turns off.
On the 10 ns supply ramp pgate lags VDD,
so MP leaks into GATE: at 10 kohm GATE
rose to 0.70 V at ff_hot and the clamp
drew 2.26 mA; 5 kohm let the 18 V
pulse's first edge reach 7.97 V at ss_hot,
since MP then lifts GATE later. 6.5 kohm:
0.85 mA and 7.75 V (extracted clamp)} 720 180 0 0 0.25 0.25 {}
N 0 -480 240 -480 {lab=VDD}
N 240 -480 700 -480 {lab=VDD}
N 240 -480 240 -330 {lab=VDD}
N 700 -480 700 -330 {lab=VDD}
N 700 -300 840 -300 {lab=VDD}
N 220 -300 180 -300 {lab=VSS}
N 240 -270 240 -120 {lab=pgate}
N 240 -120 240 90 {lab=pgate}
N 240 -120 400 -120 {lab=pgate}
N 400 -120 480 -120 {lab=pgate}
N 480 -120 620 -120 {lab=pgate}
N 620 -120 620 -300 {lab=pgate}
N 620 -300 680 -300 {lab=pgate}
N 0 120 220 120 {lab=BODY}
N 240 120 380 120 {lab=BODY}
N 700 -270 700 -120 {lab=GATE}
N 700 -120 700 90 {lab=GATE}
N 700 -120 900 -120 {lab=GATE}
N 900 -120 1080 -120 {lab=GATE}
N 680 120 640 120 {lab=VSS}
N 0 320 240 320 {lab=VSS}
N 240 320 480 320 {lab=VSS}
N 480 320 700 320 {lab=VSS}
N 700 320 900 320 {lab=VSS}
N 240 150 240 320 {lab=VSS}
N 700 150 700 320 {lab=VSS}
C {devices/iopin.sym} 0 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 120 0 1 {name=p2 lab=BODY}
C {devices/iopin.sym} 1080 -120 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} 0 320 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 0 {name=RN
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 120 0 0 {name=MN
L=0.5
W=20
nf=2
ad=6.5
as=13
pd=1.3
ps=22.6
nrd=0.03
nrs=0.03
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 1 {name=l2 lab=BODY}
C {devices/lab_wire.sym} 400 -120 0 0 {name=l5 lab=pgate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -300 0 0 {name=MP
L=0.5
W=80
nf=8
ad=26
as=32.5
pd=5.2
ps=26.5
nrd=0.008
nrs=0.008
sa=0
sb=0
sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 120 0 0 {name=RP
W=1
L=18.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 120 0 0 {name=l4 lab=VSS}
