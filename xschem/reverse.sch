v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reverse diode} -200 -200 0 0 0.6 0.6 {}
T {Two p+ stripes at VSS, 36 um x 3 um each (108 um2, 78 um of edge),
lie in the top of the VDD n-well ring round the BigFET tub, each
inside its own n+ tap ring. The isolated p-well leaves no body diode
from VSS to VDD, so these carry a reversed pulse (reverse bench).

The model has no series resistance. The taps close round each stripe
and the stacked vias to both planes keep the drawn path short.} -200 140 0 0 0.25 0.25 {}
N -200 -80 0 -80 {lab=VDD}
N 0 -80 0 -30 {lab=VDD}
N 0 -80 160 -80 {lab=VDD}
N 160 -80 160 -30 {lab=VDD}
N -200 80 0 80 {lab=VSS}
N 0 30 0 80 {lab=VSS}
N 0 80 160 80 {lab=VSS}
N 160 30 160 80 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DR1
model=diode_pd2nw_05v5
area=108
perim=78
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 160 0 0 0 {name=DR2
model=diode_pd2nw_05v5
area=108
perim=78
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=VSS}
