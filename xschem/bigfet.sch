v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BigFET} -160 -240 0 0 0.6 0.6 {}
T {L = 0.2 um with 4 um fingers sits inside bin nshort_model.23
(L 0.18 to 0.25 um, W 3 to 5 um per finger), clear of its edges.
Isub/Id of one finger at Vgs = Vds = 2.5 V, body at 0 V (isub bench, kit device):
1.26e-3 tt, 1.75e-3 ss_cold, 0.96e-3 ff_hot. L = 0.18 um with 10 um
fingers (bin 7) gives no body current at ff_hot. L = 0.25 and 0.30 um
give 3.3 to 3.4 times less at tt and 5 times less at ff_hot.

W = 228 um (57 fingers) sets the on-voltage at 200 mA with the gate
at VDD to 2.58 V tt, 2.52 V ss_cold, 2.69 V ff_hot, and the release
voltage to 2.27, 2.32 and 2.28 V, at least 0.20 V below (hold bench,
extracted clamp). In the schematic runs 60 fingers left 0.14 V between
them at ss_cold, and 56 fingers put the on-voltage at 2.80 V at ff_hot.

Diffusion values assume 29 shared drain and 29 source stripes
of 0.29 um. nrd = nrs = 0.29 / W. The layout draws the fingers in
six groups (10, 10, 10, 9, 9, 9) between body tap stripes, and the
tub junction comes from the extraction.} -160 170 0 0 0.25 0.25 {}
N -160 -120 20 -120 {lab=VDD}
N 20 -120 200 -120 {lab=VDD}
N 20 -120 20 -30 {lab=VDD}
N -160 0 -20 0 {lab=GATE}
N 20 30 20 120 {lab=VSS}
N -160 120 20 120 {lab=VSS}
N 20 0 200 0 {lab=BODY}
N 200 0 280 0 {lab=BODY}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MESD
L=0.2
W=228
nf=57
ad=33.64
as=33.64
pd=248.82
ps=248.82
nrd=0.0013
nrs=0.0013
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} -160 -120 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 0 0 1 {name=p2 lab=GATE}
C {devices/iopin.sym} -160 120 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} 280 0 0 0 {name=p4 lab=BODY}
