* arlclamp5v top level

* Hand-written. It adds to the drawn cell the tub junction that Magic leaves
* out, with the tub's area and edge measured from the GDS as tub5v_area and
* tub5v_perim (build/layout/tub5v.spice) and the kit's junction copied at rs = 0
* (build/models/junctions.spice). The
* benches put the drawn straps between the cell's pins and the BigFET and the
* reverse diode (strap.bench --clamp arlclamp5v).
.include ../build/layout/tub5v.spice
.include ../build/models/junctions.spice
.subckt arlclamp5v VDD VSS
xcore VDD VSS body arlclamp5v_core

* Tub junction, counted once
* Magic extracts the tub as 0.12 fF/um2 of plain capacitance, so that share
* is taken back out beside the kit's junction.
xtub body VDD arlclamp_pw2dn area={tub5v_area} perim={tub5v_perim}
ctub_magic body VDD {-0.12e-15 * tub5v_area}
.ends arlclamp5v
