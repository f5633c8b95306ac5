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

W = 256 um (64 fingers) holds the 13 V pulse at 2.87 V at ss_hot with the
drawn straps and the kit's tub, where 57 fingers reached 3.10 V. The
hold stays saturated (gate 0.02 to 0.07 V below VDD), and V_h stays at
least 2.1 V at ff_hot and ff_cold, 2.39 and 2.30 V (tlp and hold
benches, extracted clamp).

Diffusion values assume 32 shared drain and 32 source stripes
of 0.29 um. nrd = nrs = 0.29 / W. The layout draws the fingers in
seven groups (10, 9, 9, 9, 9, 9, 9) between body tap stripes, and the
top level adds the tub junction.} -160 170 0 0 0.25 0.25 {}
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
W=256
nf=64
ad=37.12
as=37.12
pd=274.56
ps=274.56
nrd=0.0011
nrs=0.0011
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
