arlclamp isub: body current of candidate BigFET fingers
* Gate tied to drain, body and source at 0. Each candidate is one finger, or the
* whole array for the chosen size (W=228, nf=57).

Vdrain drain 0 {vdd}
Vbody body 0 0
xl018w10 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xl020w10 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.20 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xl020w4 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xl020w2 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xl025w10 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.25 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xl030w10 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.30 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xl030w4 drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.30 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xchosen drain drain 0 body sky130_fd_pr__nfet_01v8 L=0.20 W=228 nf=57 ad=33.64 as=33.64 pd=248.82 ps=248.82 nrd=0.0013 nrs=0.0013
.op

* Print the bin limits of every candidate, then Isub/Id at the supply and at
* 2.0, 2.5 and 3.0 V (vds20, vds25, vds30)
.control
run
foreach name xl018w10 xl020w10 xl020w4 xl020w2 xl025w10 xl030w10 xl030w4 xchosen
  echo "bin limits of $name"
  showmod m.{$name}.msky130_fd_pr__nfet_01v8 : lmin lmax wmin wmax
end
foreach name xl018w10 xl020w10 xl020w4 xl020w2 xl025w10 xl030w10 xl030w4 xchosen
  let ratio = @m.{$name}.msky130_fd_pr__nfet_01v8[isub] / @m.{$name}.msky130_fd_pr__nfet_01v8[id]
  echo "isub_id_{$name}_supply = $&ratio"
end
foreach decivolts 20 25 30
  let drain_volts = $decivolts / 10
  alter vdrain = $&drain_volts
  op
  foreach name xl018w10 xl020w10 xl020w4 xl020w2 xl025w10 xl030w10 xl030w4 xchosen
    let ratio = @m.{$name}.msky130_fd_pr__nfet_01v8[isub] / @m.{$name}.msky130_fd_pr__nfet_01v8[id]
    echo "isub_id_{$name}_vds{$decivolts} = $&ratio"
  end
end
.endc
.end
