v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reverse diode} -200 -200 0 0 0.6 0.6 {}
T {One p+ stripe at VSS, 1 um wide and 200 um long, runs round the
inside of the VDD n-well ring that surrounds the BigFET tub (inner
perimeter about 220 um), with n+ taps on both sides. The isolated
p-well leaves no body diode from VSS to VDD, so this stripe carries
a reversed pulse. It holds VDD at -0.98 V tt, -1.11 V ss_cold and
-0.85 V ff_hot under -13 V through 50 ohm (reverse bench).

The model has no series resistance, so the drawn n-well and contacts
between the stripe and its taps must stay under about 2 ohm to keep
VDD above -1.5 V at 240 mA. One instance keeps the leakage that
gmin adds across each junction to one share.} -200 140 0 0 0.25 0.25 {}
N -200 -80 0 -80 {lab=VDD}
N 0 -80 0 -30 {lab=VDD}
N -200 80 0 80 {lab=VSS}
N 0 30 0 80 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DR1
model=diode_pd2nw_05v5
area=200
perim=402
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=VSS}
