v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp guard} 20 -560 0 0 0.35 0.35 {}
T {Written by xschem/guards.py; edit the script, not this file} 20 -520 0 0 0.2 0.2 {}
T {Diode-connected thick-oxide pfets, each in its
own n-well with the body on its source, so the stack
has no body effect. Long and narrow, so each drops
about 1 V at tens of nA and the stack draws about
35 nA at 1.98 V at ff_hot} 300 -420 0 0 0.25 0.25 {}
T {Native nfets in series with their gates on VSS sink
a few nA (ss_cold) to about 0.3 uA (ff_hot). The sink
rises with the corners that lower the stack's drop, so
the level stays near 3.0 to 3.4 V at every corner.
The upper device runs at negative Vgs, which trims the
sink most where the native is strongest} 300 20 0 0 0.25 0.25 {}
T {Pulls pgate once the stack outruns the sink and
SENSE rises. Thick oxide, because its steeper turn-on
at -40 C keeps it under 1 uA at the 0.9 V that a
switch-on to 1.98 V leaves on SENSE, where the sink
takes microseconds to drain it, and SENSE can pass
2 V on a stiff rail. Two fingers of 1 um draw the
40 uA that fires the stage near 1.2 V} 700 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -440 0 1 {name=p2 lab=PGATE}
C {devices/iopin.sym} 0 -400 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -330 0 0 {name=MP1
L=8
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0
sb=0
sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -170 0 0 {name=MP2
L=8
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0
sb=0
sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l6 lab=SENSE}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l8 lab=mid}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 60 0 0 {name=MS1
L=0.9
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0
sb=0
sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 lab=SENSE}
C {devices/lab_pin.sym} 180 60 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 220 0 0 {name=MS2
L=0.9
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0
sb=0
sd=0
mult=1
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 180 220 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 250 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 220 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -60 0 0 {name=MG
L=0.5
W=2
nf=2
ad=0.29
as=0.58
pd=2.58
ps=5.16
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l17 lab=PGATE}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 lab=SENSE}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l20 lab=VSS}
