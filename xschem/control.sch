v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp control stage} 20 -450 0 0 0.35 0.35 {}
T {Pulls pgate well below VDD - |Vtp|
against RN once BODY passes about 0.6 V
(4 fingers of 5 um)} 260 180 0 0 0.25 0.25 {}
T {About 20 kohm at 325 ohm/sq with heads
Holds MP off at rest
RN x C(pgate) near 1 ns keeps the pgate lag
under 0.1 V on a 20 ns supply ramp} 260 -420 0 0 0.25 0.25 {}
T {Drives GATE (about 0.6 pF of BigFET)
past 0.9 V within 1 ns of MN turning on,
then holds it near VDD against RP.
60 um keeps the first edge of the 13 V pulse
under 3.0 V at ss_hot with 64 fingers
(12 fingers of 5 um)} 720 -420 0 0 0.25 0.25 {}
T {About 4.3 kohm
Holds GATE at VSS at rest and
discharges it after the stage turns off} 720 180 0 0 0.25 0.25 {}
N 0 -480 240 -480 {lab=VDD}
N 240 -480 700 -480 {lab=VDD}
N 240 -480 240 -330 {lab=VDD}
N 700 -480 700 -330 {lab=VDD}
N 700 -300 840 -300 {lab=VDD}
N 220 -300 180 -300 {lab=VSS}
N 240 -270 240 -120 {lab=PGATE}
N 240 -120 240 90 {lab=PGATE}
N 240 -120 400 -120 {lab=PGATE}
N 400 -120 480 -120 {lab=PGATE}
N 480 -120 620 -120 {lab=PGATE}
N 620 -120 620 -300 {lab=PGATE}
N 620 -300 680 -300 {lab=PGATE}
N 0 120 220 120 {lab=BODY}
N 240 120 380 120 {lab=VSS}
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
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=MN
L=0.15
W=20
nf=4
ad=2.9
as=4.35
pd=21.16
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 1 {name=l2 lab=VSS}
C {devices/lab_wire.sym} 400 -120 0 0 {name=l5 lab=PGATE}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=MP
L=0.15
W=60
nf=12
ad=8.7
as=10.15
pd=63.48
ps=74.06
nrd=0.0048
nrs=0.0048
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 120 0 0 {name=RP
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 120 0 0 {name=l4 lab=VSS}
C {devices/iopin.sym} 0 -120 0 1 {name=p5 lab=PGATE}
