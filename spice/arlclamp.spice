* arlclamp top level

* Hand-written. It adds to the drawn cell the tub junction that Magic leaves
* out, with the tub's area and edge measured from the GDS as tub_area and
* tub_perim (build/layout/tub.spice) and the kit's junction copied at rs = 0
* (build/models/junctions.spice).
.include ../build/layout/tub.spice
.include ../build/models/junctions.spice
.subckt arlclamp VDD VSS
xcore VDD VSS body arlclamp_core

* Tub junction, counted once
* Magic extracts the tub as 0.12 fF/um2 of plain capacitance, so that share
* is taken back out beside the kit's junction.
xtub body VDD arlclamp_pw2dn area={tub_area} perim={tub_perim}
ctub_magic body VDD {-0.12e-15 * tub_area}
.ends arlclamp
