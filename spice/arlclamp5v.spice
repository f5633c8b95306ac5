* arlclamp5v top level

* Hand-written. It joins the five leaves that xschem netlists from their
* schematics (bigfet5v, coupling5v, control5v, discharge5v, reverse5v). The
* 5 V clamp is not drawn yet, so its straps, wire loads and tub are estimates
* here, each with its reason. The kit's tub junction is copied at rs = 0
* (build/models/junctions.spice); the benches put the leaves' drawn diodes
* on their copies at rs = 0 as well (strap.bench --clamp arlclamp5v).
.include ../build/models/junctions.spice

* The leaves joined, with the BigFET's and the reverse diode's pins apart
* for their straps
.subckt arlclamp5v_core VDD VSS BODY DRAIN SOURCE ANODE CATHODE
xbigfet DRAIN gate SOURCE BODY bigfet5v
xcoupling VDD BODY coupling5v
xcontrol VDD BODY gate VSS control5v
xdischarge BODY VSS gate discharge5v
xreverse CATHODE ANODE reverse5v

* Estimated wire loads
* gate: about 150 um of metal1 and metal2 from MP to the 22 gate fingers
* and to the hold shunt, with its crossings, at 0.2 fF/um
Cwire_gate gate VSS 30f
* body: the tap ring and the straps to MN, MND, MNH and RBODY, about 50 um
Cwire_body BODY VSS 10f
.ends arlclamp5v_core

.subckt arlclamp5v VDD VSS
xcore VDD VSS body bigfet_drain bigfet_source reverse_anode reverse_well arlclamp5v_core

* Estimated straps, with the stage on the pad's rails as it will be drawn.
* Drain and source: 0.6 ohm each, about what arlclamp's drawing gives
* (0.57 and 0.56 ohm), 0.26 V at 220 mA in all, inside the 0.3 V that the
* window leaves them.
Rstrap_drain VDD bigfet_drain 0.6
Rstrap_source bigfet_source VSS 0.6
* Reverse diode: contacts as arlclamp's drawn stripes (0.11 and 0.12 ohm),
* and the n-well under the p+ at the kit's own floor, 600 ohm um2 over
* 1050 um2 (0.57 ohm), which 1.5 um stripes tapped on both sides reach.
Rstrap_anode VSS reverse_anode 0.11
Rstrap_cathode reverse_cathode VDD 0.12
Rstrap_well reverse_well reverse_cathode 0.57

* Tub junction over the planned tub: the BigFET (about 30 um x 12 um), the
* coupling diode, MN, MND and MNH with the tap ring and the p-well's
* enclosure, about 40 um x 30 um
xtub body VDD arlclamp_pw2dn area=1200 perim=140
.ends arlclamp5v
