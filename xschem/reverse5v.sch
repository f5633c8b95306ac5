v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reverse diode, 5 V} -200 -200 0 0 0.6 0.6 {}
T {Eight p+ stripes at VSS, 50 um x 1.5 um each (600 um2, 824 um of edge in
all), as wide as the tub's ring that they sit above, in the VDD n-well with
n+ taps on both sides of each stripe, lumped here as one device. The
isolated p-well leaves no body diode from VSS to VDD, so this carries the
reversed pulse (reverse5v).
pd2nw_11v0 has almost no sidewall current (4.0e-18 A/um against 8.0e-16
for pd2nw_05v5), so it is sized by area, and its junction charge is most
of the clamp's current on the 10 ns supply ramp (ramp_fast5v). 600 um2
meets both on the extracted clamp: -1.43 V at ss_cold and ff_cold, where
the kit's 600 ohm um2 gives 1.0 ohm, and 0.975 mA at ss_hot; fourteen
stripes (1050 um2) drew 1.35 mA on that ramp (tub and straps drawn).} -200 140 0 0 0.25 0.25 {}
N -200 -80 0 -80 {lab=VDD}
N -200 80 0 80 {lab=VSS}
N 0 -80 0 -30 {lab=VDD}
N 0 30 0 80 {lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=DR1
model=diode_pd2nw_11v0
area=600
perim=824
spiceprefix=X
}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=VSS}
