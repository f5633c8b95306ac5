arlclamp5v mn: Mn's threshold against the body's ceiling
* Threshold: gate voltage at 100 nA x W/L with 0.1 V on the drain, for MN as
* drawn (body on BODY, so body and gate move together), with its body on VSS,
* and for the kit's native nfet_05v0_nvt. Ceiling: the body of the BigFET as
* sized (22 devices of one 10 um finger, as drawn) with 1 mA, about the coupling current on the
* 10 V, 4.5 ns edge, forced into it and every other pin at 0 V.

Vgate g 0 0
Vtied dtied 0 0.1
Vvss dvss 0 0.1
Vnat dnat 0 0.1
xtied dtied g 0 g sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=6.5 as=13 pd=1.3 ps=22.6
xvss dvss g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=6.5 as=13 pd=1.3 ps=22.6
xnat dnat g 0 0 sky130_fd_pr__nfet_05v0_nvt L=1 W=20 nf=2 ad=6.5 as=13 pd=1.3 ps=22.6

Ibody 0 body 1m
xbig0 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig1 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig2 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig3 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig4 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig5 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig6 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig7 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig8 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig9 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig10 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig11 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig12 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig13 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig14 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig15 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig16 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig17 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig18 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig19 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig20 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065
xbig21 0 0 0 body sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.25 as=3.55 pd=0.65 ps=1.6 nrd=0.065 nrs=0.065

.control
op
let ceiling = v(body)
echo "ceiling_1ma_v = $&ceiling"
set ceiling = "$&ceiling"
dc vgate -0.3 1.3 0.001
let itied = -i(vtied)
let ivss = -i(vvss)
let inat = -i(vnat)
meas dc vth_mn_tied_v when itied=4e-6 cross=1
meas dc vth_mn_vss_v when ivss=4e-6 cross=1
meas dc vth_native_v when inat=2e-6 cross=1
let margin = $ceiling - vth_mn_tied_v - 0.1
echo "margin_tied_v = $&margin"
let margin = $ceiling - vth_mn_vss_v - 0.1
echo "margin_vss_v = $&margin"
.endc
.end
