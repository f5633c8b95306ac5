v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Body coupling} -200 -200 0 0 0.6 0.6 {}
T {Four 6 um x 12.5 um n+/p-well diodes, 300 um2 in all, give about
405 fF at zero bias (1.35 fF/um2). The kit's tub junction (about
0.39 fF/um2 over 900 um2) and the BigFET drain-body junction add to
it. 300 um2 keeps the trigger at ss_hot under 4 ns (3.52 ns) while the
10 ns, 1.98 V ramp at ff_hot draws 0.32 mA, not firing the clamp
(trigger and ramp_fast benches, CI run of commit caa29a7, extracted
clamp with the kit's tub and the straps).} -200 140 0 0 0.25 0.25 {}
N -200 -80 0 -80 {lab=VDD}
N 0 -80 240 -80 {lab=VDD}
N 240 -80 480 -80 {lab=VDD}
N 480 -80 720 -80 {lab=VDD}
N 0 -80 0 -30 {lab=VDD}
N 240 -80 240 -30 {lab=VDD}
N 480 -80 480 -30 {lab=VDD}
N 720 -80 720 -30 {lab=VDD}
N -200 80 0 80 {lab=BODY}
N 0 80 240 80 {lab=BODY}
N 240 80 480 80 {lab=BODY}
N 480 80 720 80 {lab=BODY}
N 0 30 0 80 {lab=BODY}
N 240 30 240 80 {lab=BODY}
N 480 30 480 80 {lab=BODY}
N 720 30 720 80 {lab=BODY}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DC1
model=diode_pw2nd_05v5
area=75
perim=37
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 240 0 0 0 {name=DC2
model=diode_pw2nd_05v5
area=75
perim=37
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 480 0 0 0 {name=DC3
model=diode_pw2nd_05v5
area=75
perim=37
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 720 0 0 0 {name=DC4
model=diode_pw2nd_05v5
area=75
perim=37
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=BODY}
