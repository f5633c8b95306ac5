# arlclamp build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bigfet coupling control discharge reverse guard
NETLISTS := $(LEAVES:%=build/%.spice)
LEAVES5V := bigfet5v coupling5v control5v discharge5v reverse5v
NETLISTS5V := $(LEAVES5V:%=build/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/arlclamp_core.gds
TUB := build/layout/tub.spice
STRAPS := build/layout/straps.spice
LEF := build/layout/arlclamp_core.lef
LEF5V := build/layout/arlclamp5v_core.lef
LAYOUT5V := build/layout/arlclamp5v_core.gds
TUB5V := build/layout/tub5v.spice
STRAPS5V := build/layout/straps5v.spice
JUNCTIONS := build/models/junctions.spice
CLAMPS := arlclamp arlclamp5v
BENCHES := $(CLAMPS:%=build/%_tb.spice)
ABUTS := $(CLAMPS:%=build/abut/%_abut.gds)
ROW_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
ROW_SYMBOLS := $(PDK_ROOT)/sky130A/libs.tech/xschem/sky130_stdcells
PYTHON ?= python3
JOBS ?= 8
RUN ?= CI run on a clean clone
VALUES := build/signoff/arlclamp/spec/values.csv

.PHONY: all netlists layout views osdi oxide5v test signoff check char char5v crossings crossings5v straps picture discharge plots records rise clean

all: netlists layout osdi

netlists: $(NETLISTS) build/arlclamp_core.spice $(JUNCTIONS) build/arlclamp5v_core.spice

# Kit junctions at rs = 0 for the simulations
$(JUNCTIONS): strap/junctions.py
	@mkdir -p build/models
	@$(PYTHON) -m strap.junctions $@

# Drawn cell for LVS: the leaves and the cell that joins them
build/arlclamp_core.spice: $(NETLISTS) spice/arlclamp_core.spice
	@cat $(NETLISTS) spice/arlclamp_core.spice >$@

# The 5 V clamp's drawn cell for LVS, likewise
build/arlclamp5v_core.spice: $(NETLISTS5V) spice/arlclamp5v_core.spice
	@cat $(NETLISTS5V) spice/arlclamp5v_core.spice >$@

# Draw the clamp with Magic in batch mode. Magic exits 0 after a script
# error, so the log must hold the area line and the GDS must be new.
layout: $(LAYOUT) $(TUB) $(STRAPS) $(LEF) $(LAYOUT5V) $(TUB5V) $(STRAPS5V) $(LEF5V)

# $(call draw,SCRIPT,CELL) runs layout/SCRIPT.tcl into build/layout/CELL.gds
define draw
	@mkdir -p build/layout
	@rm -f $@
	@echo "drawing $<"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$(1).tcl $(2).gds \
	    >$(1).log 2>&1 </dev/null || { cat $(1).log; exit 1; }
	@grep "^$(2): " build/layout/$(1).log || { cat build/layout/$(1).log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }
endef

$(LAYOUT): layout/arlclamp.tcl layout/draw.tcl
	$(call draw,arlclamp,arlclamp_core)

$(LAYOUT5V): layout/arlclamp5v.tcl layout/draw.tcl
	$(call draw,arlclamp5v,arlclamp5v_core)

# Measure the tub for the top level's junction, and the straps for the benches that carry amperes
$(TUB): $(LAYOUT) layout/tub.py
	@$(PYTHON) layout/tub.py $(LAYOUT) $@

$(STRAPS): $(LAYOUT) layout/straps.py
	@$(PYTHON) layout/straps.py $(LAYOUT) --spice $@ >build/layout/straps.txt || { cat build/layout/straps.txt; exit 1; }
	@cat build/layout/straps.txt

# The same for the 5 V clamp, whose BigFET is the 10 um fingers of its row's
# middle 23.5 um, as layout/arlclamp5v.tcl draws it
$(TUB5V): $(LAYOUT5V) layout/tub.py
	@$(PYTHON) layout/tub.py $(LAYOUT5V) $@ --cell arlclamp5v_core --name tub5v

$(STRAPS5V): $(LAYOUT5V) layout/straps.py
	@$(PYTHON) layout/straps.py $(LAYOUT5V) --cell arlclamp5v_core --height 10 --span -11.75 11.75 \
	    --reverse sky130_fd_pr__diode_pd2nw_11v0 --spice $@ >build/layout/straps5v.txt || { cat build/layout/straps5v.txt; exit 1; }
	@cat build/layout/straps5v.txt

# Abstract for placing each clamp, with the outline round every keep-out. VDD and VSS
# are pins on the metal where the strap figures end, which is no higher than metal4
# (metal3 and metal4 in both clamps). BODY is a port of the drawn cell, so it is a
# pin as well, which a user leaves open.
$(LEF) $(LEF5V): build/layout/%.lef: build/layout/%.gds layout/lef.py
	@$(PYTHON) layout/lef.py $< $@ --cell $* --pins VDD VSS BODY --top-metal met4

# Each clamp's symbol bench, and two of the clamp abutted at their outlines inside
# rows of the kit's cells with the LVS netlist of their schematic. xschem/xschemrc
# adds the symbols' folder to the kit's settings.
views: $(BENCHES) $(CLAMPS:%=build/abut/%_lvs.spice)

$(BENCHES): build/%_tb.spice: xschem/%_tb.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build "$(HOME)/.xschem"
	@echo "netlisting $<"
	@PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build $< >build/$*_tb.xschem.log 2>&1 || { cat build/$*_tb.xschem.log; exit 1; }
	@grep -q '^xdut clamp 0 $*$$' $@ || { echo "$@: the symbol did not netlist"; exit 1; }

$(ABUTS): build/abut/%_abut.gds: build/layout/%_core.gds build/layout/%_core.lef layout/abut.py
	@$(PYTHON) layout/abut.py $< build/layout/$*_core.lef $(ROW_CELLS) $(ROW_SYMBOLS) build/abut \
	    --name $*_abut --symbol $*.sym

$(ABUTS:.gds=.sch): build/abut/%_abut.sch: build/abut/%_abut.gds
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# LVS netlist: each symbol becomes the drawn cell with its BODY inside
$(CLAMPS:%=build/abut/%_lvs.spice): build/abut/%_lvs.spice: build/abut/%_abut.sch build/%_core.spice xschem/%.sym xschem/xschemrc
	@mkdir -p build/abut/xschem "$(HOME)/.xschem"
	@echo "netlisting $< for LVS"
	@PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' -o build/abut/xschem $< \
	    >build/abut/$*_xschem.log 2>&1 || { cat build/abut/$*_xschem.log; exit 1; }
	@test "$$(grep -c ' $*_core$$' build/abut/xschem/$*_abut.spice)" = 2 \
	    || { echo "build/abut/xschem/$*_abut.spice: the symbols did not netlist as the drawn cell"; exit 1; }
	@cat build/$*_core.spice build/abut/xschem/$*_abut.spice >$@

# Netlist each leaf as a subcircuit. xschem needs its own folder in HOME,
# and an in-memory undo store when several runs start at once.
build/%.spice: xschem/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	@echo "netlisting $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< >build/$*.xschem.log 2>&1 \
	    || { cat build/$*.xschem.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# Compile the Verilog-A model for ngspice
osdi: build/model/arlclamp.osdi

build/model/arlclamp.osdi: model/arlclamp.va
	@mkdir -p build/model
	@echo "compiling $<"
	@openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# Every MOS and diode of the 5 V clamp of the kit's 5 V kinds: signoff checks no
# voltage across devices, and the kit's models carry no oxide stress
oxide5v: build/arlclamp5v_core.spice
	@$(PYTHON) -m simulation.oxide build/arlclamp5v_core.spice

# The top levels' test reads the drawn cells, their tubs and the junction copies
test: netlists layout
	$(PYTHON) -m pytest -q tests

signoff: netlists layout views osdi
	signoff run signoff/arlclamp_layout.toml -j $(JOBS)
	signoff run signoff/arlclamp5v_layout.toml -j $(JOBS)
	signoff run signoff/arlclamp_abut.toml -j $(JOBS)
	signoff run signoff/arlclamp5v_abut.toml -j $(JOBS)
	signoff run signoff/arlclamp.toml -j $(JOBS)
	signoff run signoff/arlclamp5v.toml -j $(JOBS)

check: netlists layout views osdi oxide5v test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Characterisation benches (no rows): bins and body current, hold, loop gain,
# and the guard's candidate elements
CORNERS := tt ss_cold ff_hot ss_hot ff_cold
char: netlists
	@for corner in $(CORNERS); do \
	    echo "characterising at $$corner"; \
	    signoff sim signoff/arlclamp.toml isub hold loopgain leakage_gmin guard_elements --corner $$corner || exit 1; \
	    grep -h -A8 "bin limits of" build/signoff/arlclamp.sim.isub+hold+loopgain+leakage_gmin+guard_elements/spec/isub/$$corner/run.log \
	        | grep -E "bin limits|lmin|lmax|wmin|wmax"; \
	done

# The 5 V clamp's characterisation at its five corners (no rows): Mn's threshold
# against the body's ceiling, the body current of the BigFET's candidates with
# their bins, and V_on and V_h of the clamp as sized, with tt also at -40 and 85 C
CORNERS5V := tt ss_cold ss_hot ff_hot ff_cold
CHAR5V := build/signoff/arlclamp5v.sim.mn5v+isub5v+hold5v/spec
char5v: netlists
	@for corner in $(CORNERS5V); do \
	    echo "characterising arlclamp5v at $$corner"; \
	    signoff sim signoff/arlclamp5v.toml mn5v isub5v hold5v --corner $$corner >build/char5v_$$corner.log 2>&1 \
	        || { tail -20 build/char5v_$$corner.log; exit 1; }; \
	    grep -h -A6 "bin limits of" $(CHAR5V)/isub5v/$$corner/run.log | grep -E "bin limits|model "; \
	    grep -E "^(mn5v|hold5v) " build/char5v_$$corner.log; \
	    grep -h -E "^isub_id_x(l050w10|l100w10|nf22)_vds(55|60|65) " $(CHAR5V)/isub5v/$$corner/run.log; \
	done
	signoff sim signoff/arlclamp5v.toml isub5v --corner tt --at temp=-40,85 >build/char5v_tt_temp.log 2>&1 \
	    || { tail -20 build/char5v_tt_temp.log; exit 1; }
	@grep -E "^isub_id_x(l050w10|l100w10)_vds(55|60|65) " build/signoff/arlclamp5v.sim.isub5v/spec/isub5v/tt_temp_*/run.log

# Crossing corners, each bench once on the extracted clamp (not in CI).
# A missed row is printed and kept in the table; only a run that cannot be read stops.
# $(call cross,NAME,BENCHES,FOLDER) runs crossings/NAME.toml at $(CROSSINGS) into FOLDER.
CROSSINGS := ff_hot_low tt_rc_low tt_rc_high ff_cold_rc_high ss_cold_rc_high
CROSSING_BENCHES := tlp hold trigger ramp powergate latchon leakage stress release reverse ramp_fast inductive ontime hbm level
CROSSING_BENCHES5V := tlp5v hold5v trigger5v ramp5v ramp_fast5v powergate5v latchon5v leakage5v reverse5v
define cross
	@mkdir -p $(3)
	@for corner in $(CROSSINGS); do \
	    echo "crossing $$corner"; \
	    rm -rf build/signoff/$(1).sim.*; \
	    signoff sim crossings/$(1).toml $(2) --corner $$corner >$(3)/$$corner.log 2>&1; \
	    grep -h "^row" $(3)/$$corner.log | grep -v ", met:"; \
	    grep -q "SIGNOFF ERROR" $(3)/$$corner.log && { tail -5 $(3)/$$corner.log; exit 1; }; \
	    cp build/signoff/$(1).sim.*/spec/table.md $(3)/$$corner.md || exit 1; \
	done
endef

crossings: netlists layout
	$(call cross,arlclamp_crossings,$(CROSSING_BENCHES),build/crossings)
	$(PYTHON) crossings/table.py build/crossings $(CROSSINGS) >doc/crossings.rst

# The 5 V clamp at the same corners with its own supplies, on its extracted cell
crossings5v: netlists layout
	$(call cross,arlclamp5v_crossings,$(CROSSING_BENCHES5V),build/crossings5v)
	$(PYTHON) crossings/table.py build/crossings5v $(CROSSINGS) --title "Crossing results of arlclamp5v" \
	    --config crossings/arlclamp5v_crossings.toml --target crossings5v >doc/crossings5v.rst

# Strap and contact resistance from the drawn clamp, then the 13 V pulse at every corner
straps: netlists layout
	$(PYTHON) layout/straps.py $(LAYOUT)
	signoff sim signoff/arlclamp.toml tlp

# Layout picture for the documents
picture: layout
	$(PYTHON) layout/picture.py $(LAYOUT) doc/layout.png
	$(PYTHON) layout/picture.py $(LAYOUT5V) doc/layout5v.png

# The 300 V discharge at ss_cold on the extracted clamp, against a waveform
# written the same way on an earlier commit (DISCHARGE_BEFORE), for the datasheet
DISCHARGE_BEFORE ?= build/discharge_before.dat
DISCHARGE_LABELS ?= "before the guard" "with the guard"
discharge: netlists layout
	signoff sim signoff/arlclamp.toml hbm --corner ss_cold
	$(PYTHON) doc/discharge.py wave build/signoff/arlclamp.sim.hbm/spec/hbm/ss_cold build/discharge_after.dat
	$(PYTHON) doc/discharge.py plot $(DISCHARGE_BEFORE) build/discharge_after.dat doc/hbm_discharge.png \
	    --labels $(DISCHARGE_LABELS) --title "$(RUN)"

# Datasheet plots and table from the last sign-off run, named by RUN.
# The table is written aside first, so a failed run leaves the old one in place.
plots:
	$(PYTHON) doc/plots.py $(VALUES) doc --run "$(RUN)"
	$(PYTHON) doc/tables.py $(VALUES) "$(RUN)" >doc/electrical.rst.new || { rm -f doc/electrical.rst.new; exit 1; }
	@mv doc/electrical.rst.new doc/electrical.rst
	$(PYTHON) -m model.agreement build/signoff/arlclamp/spec/model "$(RUN)" >doc/model_agreement.rst.new \
	    || { rm -f doc/model_agreement.rst.new; exit 1; }
	@mv doc/model_agreement.rst.new doc/model_agreement.rst

# Records on the model at tt, checked against the extracted clamp (not in CI).
# A poor agreement is recorded, and only a failed run or an unreadable table stops it.
RECORDS_BENCH := build/signoff/arlclamp.sim.model/spec/model/tt
RECORDS_RUN ?= make records on commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)
records: netlists layout osdi
	signoff sim signoff/arlclamp.toml model --corner tt
	$(PYTHON) -m model.records $(RECORDS_BENCH) build/records doc --run "$(RECORDS_RUN)"

# Peak clamp current against the rail's rise time at the sign-off corners, on the
# extracted clamps (not in CI): arlclamp, then arlclamp5v on its ramp5v bench.
# signoff exits 1 when a row is missed, which is recorded; the script stops on
# any run that gave no figure.
RISE_SPEC := build/signoff/arlclamp_rise.sim.ramp/spec
RISE_SPEC5V := build/signoff/arlclamp5v_rise.sim.ramp5v/spec
RISE_RUN ?= make rise on commit $(shell git describe --always --dirty 2>/dev/null || echo unknown), extracted clamp with tub and straps, five corners
rise: netlists layout osdi
	@rm -rf build/signoff/arlclamp_rise.sim.* build/signoff/arlclamp5v_rise.sim.*
	signoff sim rise/arlclamp_rise.toml ramp -j $(JOBS) || [ $$? -eq 1 ]
	$(PYTHON) doc/rise_time.py $(RISE_SPEC)/values.csv doc --run "$(RISE_RUN)"
	signoff sim rise/arlclamp5v_rise.toml ramp5v -j $(JOBS) || [ $$? -eq 1 ]
	$(PYTHON) doc/rise_time.py $(RISE_SPEC5V)/values.csv doc --run "$(RISE_RUN)" --clamp arlclamp5v
