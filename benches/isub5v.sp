arlclamp5v isub: body current of nfet_g5v0d10v5 candidates for the BigFET
* Gate tied to drain, body and source at 0. Each candidate is one finger; the
* BigFET is 22 devices like xl050w10. xnf22 is the same width as one device of
* 22 fingers, which the kit's model gives about half the body current per um.

Vdrain drain 0 5
xl050w5 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=3.25 as=3.25 pd=11.3 ps=11.3
xl050w7 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=7 nf=1 ad=4.55 as=4.55 pd=15.3 ps=15.3
xl050w10 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=6.5 as=6.5 pd=21.3 ps=21.3
xl050w20 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=13 as=13 pd=41.3 ps=41.3
xl060w10 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=10 nf=1 ad=6.5 as=6.5 pd=21.3 ps=21.3
xl080w10 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=10 nf=1 ad=6.5 as=6.5 pd=21.3 ps=21.3
xl100w10 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1.0 W=10 nf=1 ad=6.5 as=6.5 pd=21.3 ps=21.3
xnf22 drain drain 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=220 nf=22 ad=71.5 as=78 pd=14.3 ps=35.6 nrd=0.003 nrs=0.003
.op

* Print the bin of every candidate, then Id and Isub/Id at 5.0 to 8.0 V (vds50 ... vds80)
.control
set names = ( xl050w5 xl050w7 xl050w10 xl050w20 xl060w10 xl080w10 xl100w10 xnf22 )
run
foreach name $names
  echo "bin limits of $name"
  showmod m.{$name}.msky130_fd_pr__nfet_g5v0d10v5 : lmin lmax wmin wmax
end
foreach decivolts 50 55 60 65 70 80
  let drain_volts = $decivolts / 10
  alter vdrain = $&drain_volts
  op
  foreach name $names
    let current = @m.{$name}.msky130_fd_pr__nfet_g5v0d10v5[id]
    let ratio = @m.{$name}.msky130_fd_pr__nfet_g5v0d10v5[isub] / current
    echo "id_{$name}_vds{$decivolts} = $&current"
    echo "isub_id_{$name}_vds{$decivolts} = $&ratio"
  end
end
.endc
.end
