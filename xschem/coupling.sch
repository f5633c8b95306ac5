v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Body coupling} -200 -200 0 0 0.6 0.6 {}
T {Four 8 um x 12.5 um n+/p-well diodes, 400 um2 in all, give about
546 fF at zero bias (1.35 fF/um2) and 336 fF at 1.5 V reverse
bias. This sets Cc so that Rbody x Cc is about 2 ns with Rbody near
4 kohm. The BigFET drain-body junction and the tub junction add to it.

On the extracted clamp the gate passes 0.9 V 2.31 ns after the start
of the 4 V / 5 ns edge at tt and 2.53 ns at ss_cold (trigger bench).
On the 20 ns supply ramp the body peaks at 0.22 V at tt and 0.24 V
at ff_hot (ramp bench).} -200 140 0 0 0.25 0.25 {}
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
area=100
perim=41
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 240 0 0 0 {name=DC2
model=diode_pw2nd_05v5
area=100
perim=41
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 480 0 0 0 {name=DC3
model=diode_pw2nd_05v5
area=100
perim=41
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 720 0 0 0 {name=DC4
model=diode_pw2nd_05v5
area=100
perim=41
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=BODY}
