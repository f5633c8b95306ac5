v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BigFET, 5 V} -160 -240 0 0 0.6 0.6 {}
T {nfet_g5v0d10v5 at L = 0.5 um with 10 um fingers sits in bin nhv_model.21
(L 0.5 to 0.6 um, W 7 to 15 um per finger). Its body current is the same
per um as the 5 um and 20 um bins' at L = 0.5 um, and 3 to 5 times that of
L = 1 um (isub5v bench, kit device, gate on drain):
Isub/Id at Vds = 6 V: 0.036 tt, 0.053 ss_cold, 0.029 ss_hot, 0.027 ff_hot.
The short channel keeps the tub small, which the 10 ns ramp's
capacitive current needs.

W = 220 um as 22 devices of one finger, since the kit's body resistance
network does not scale with nf, so one device of 22 fingers would put a
finger's body resistance in front of the whole array. 220 um is the width for V_on at 200 mA of 7.0 to 7.4 V
at ss_hot with the straps' estimate (hold5v bench), under the 8.0 V of
clamp5v, while the hold shunt in discharge5v keeps V_h above 5.8 V.
18 fingers reach 7.84 V at ss_hot.

Drain and source areas: 0.65 um diffusions shared by two fingers,
estimated until drawn.
The body is the isolated p-well over deep n-well, its own net.} -160 180 0 0 0.25 0.25 {}
N -160 -120 20 -120 {lab=VDD}
N 20 -120 200 -120 {lab=VDD}
N 20 -120 20 -30 {lab=VDD}
N -160 0 -20 0 {lab=GATE}
N 20 30 20 120 {lab=VSS}
N -160 120 20 120 {lab=VSS}
N 20 0 200 0 {lab=BODY}
N 200 0 280 0 {lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MBIG[21:0]
L=0.5
W=10
nf=1
ad=3.25
as=3.55
pd=0.65
ps=1.6
nrd=0.065
nrs=0.065
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/iopin.sym} -160 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 0 0 1 {name=p2 lab=GATE}
C {devices/iopin.sym} -160 120 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} 280 0 0 0 {name=p4 lab=BODY}
