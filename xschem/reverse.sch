v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reverse diode} -200 -200 0 0 0.6 0.6 {}
T {Seven p+ stripes at VSS, 70 um x 1.5 um each (105 um2, 143 um of
edge), lie in one array above the BigFET tub in the VDD n-well, with
n+ tap rows on both sides of each stripe. The isolated p-well leaves
no body diode from VSS to VDD, so these carry a reversed pulse
(reverse bench).

At 1.5 um the n-well's spreading under the p+ out to the taps on
both sides (1350 ohm/sq, the kit's high corner) equals the kit's own
600 ohm um2 over the area, about 0.82 ohm for the seven. The benches
run the diode on the kit's model copied at rs = 0, with the contacts
and that spreading in series (strap split).} -200 140 0 0 0.25 0.25 {}
N -200 -80 960 -80 {lab=VDD}
N -200 80 960 80 {lab=VSS}
N 0 -80 0 -30 {lab=VDD}
N 0 30 0 80 {lab=VSS}
N 160 -80 160 -30 {lab=VDD}
N 160 30 160 80 {lab=VSS}
N 320 -80 320 -30 {lab=VDD}
N 320 30 320 80 {lab=VSS}
N 480 -80 480 -30 {lab=VDD}
N 480 30 480 80 {lab=VSS}
N 640 -80 640 -30 {lab=VDD}
N 640 30 640 80 {lab=VSS}
N 800 -80 800 -30 {lab=VDD}
N 800 30 800 80 {lab=VSS}
N 960 -80 960 -30 {lab=VDD}
N 960 30 960 80 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DR1
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 160 0 0 0 {name=DR2
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 320 0 0 0 {name=DR3
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 480 0 0 0 {name=DR4
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 640 0 0 0 {name=DR5
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=DR6
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 960 0 0 0 {name=DR7
model=diode_pd2nw_05v5
area=105
perim=143
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=VSS}
