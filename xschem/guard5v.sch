v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlclamp5v guard} 20 -560 0 0 0.35 0.35 {}
T {Written by xschem/guards.py; edit the script, not this file} 20 -520 0 0 0.2 0.2 {}
T {Six diode-connected thick-oxide pfets, each in its own
n-well with the body on its source. L 4 um keeps the stack
under 50 nA at 5.5 V at ff_hot. Longer devices couple more
of a fast power-up onto SENSE, shorter ones leak more} 300 -420 0 0 0.25 0.25 {}
T {One 5 V native nfet with its gate on VSS sinks the
stack's current: a few nA at ss_cold, far more at
ff_hot, so it rises with the corners that lower the
stack's drop and the level stays within 7.0 to 7.6 V.
W 1 um drains SENSE within microseconds at -40 C} 300 60 0 0 0.25 0.25 {}
T {Pulls pgate against RN once SENSE rises. 2 um / 0.5 um
stays off at the 1.3 V that a fast ramp to 5.5 V leaves on
SENSE (4 um fires there at ff_cold), and fires the stage
within the 1 V/ns edge of a 300 V discharge} 700 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -440 0 1 {name=p2 lab=PGATE}
C {devices/iopin.sym} 0 -400 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -330 0 0 {name=MP1
L=4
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
C {devices/lab_pin.sym} 220 -300 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -170 0 0 {name=MP2
L=4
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
C {devices/lab_pin.sym} 220 -140 0 1 {name=l5 lab=n2}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l6 lab=n2}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l8 lab=n1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -10 0 0 {name=MP3
L=4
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
C {devices/lab_pin.sym} 220 20 0 1 {name=l9 lab=n3}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l10 lab=n3}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l11 lab=n2}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l12 lab=n2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 150 0 0 {name=MP4
L=4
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
C {devices/lab_pin.sym} 220 180 0 1 {name=l13 lab=n4}
C {devices/lab_pin.sym} 180 150 0 0 {name=l14 lab=n4}
C {devices/lab_pin.sym} 220 120 0 1 {name=l15 lab=n3}
C {devices/lab_pin.sym} 220 150 0 1 {name=l16 lab=n3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 310 0 0 {name=MP5
L=4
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
C {devices/lab_pin.sym} 220 340 0 1 {name=l17 lab=n5}
C {devices/lab_pin.sym} 180 310 0 0 {name=l18 lab=n5}
C {devices/lab_pin.sym} 220 280 0 1 {name=l19 lab=n4}
C {devices/lab_pin.sym} 220 310 0 1 {name=l20 lab=n4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 470 0 0 {name=MP6
L=4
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
C {devices/lab_pin.sym} 220 500 0 1 {name=l21 lab=SENSE}
C {devices/lab_pin.sym} 180 470 0 0 {name=l22 lab=SENSE}
C {devices/lab_pin.sym} 220 440 0 1 {name=l23 lab=n5}
C {devices/lab_pin.sym} 220 470 0 1 {name=l24 lab=n5}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 700 0 0 {name=MS1
L=0.9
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
model=nfet_05v0_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l25 lab=SENSE}
C {devices/lab_pin.sym} 180 700 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 220 730 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -60 0 0 {name=MG
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l29 lab=PGATE}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l30 lab=SENSE}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l32 lab=VSS}
