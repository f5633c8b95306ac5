v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Body coupling, 5 V} -200 -200 0 0 0.6 0.6 {}
T {One n+/p-well diode of 12.5 um x 12 um (150 um2) with its n+ on VDD in the
isolated p-well: about 128 fF at zero bias (0.85 fF/um2). The kit's tub
junction (about 0.38 fF/um2 over the planned 1200 um2) and the BigFET's
drain-body junction add to it, about 0.65 pF in all.
With the 1 kohm of RBODY it lifts the body to the source junction on the
10 V, 4.5 ns edge (trigger5v) and to 0.15 to 0.30 V on the 10 ns ramp,
where the 1 mA of ramp_fast5v bounds the clamp's capacitance
(trial runs, schematic, five corners).} -200 140 0 0 0.25 0.25 {}
N -200 -80 0 -80 {lab=VDD}
N 0 -80 0 -30 {lab=VDD}
N -200 80 0 80 {lab=BODY}
N 0 30 0 80 {lab=BODY}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DC1
model=diode_pw2nd_11v0
area=150
perim=49
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=BODY}
