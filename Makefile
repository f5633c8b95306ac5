# arlclamp build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bigfet coupling control discharge reverse
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3
JOBS ?= 8

.PHONY: all netlists test signoff check char clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit. xschem needs its own folder in HOME,
# and an in-memory undo store when several runs start at once.
build/%.spice: xschem/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	@echo "netlisting $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< >build/$*.xschem.log 2>&1 \
	    || { cat build/$*.xschem.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/arlclamp.toml -j $(JOBS)

check: netlists test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Characterisation benches (no rows): bins and body current, hold, loop gain
CORNERS := tt ss_cold ff_hot
char: netlists
	@for corner in $(CORNERS); do \
	    echo "characterising at $$corner"; \
	    signoff sim signoff/arlclamp.toml isub hold loopgain --corner $$corner || exit 1; \
	    grep -h -A8 "bin limits of" build/signoff/arlclamp.sim.isub+hold+loopgain/spec/isub/$$corner/run.log \
	        | grep -E "bin limits|lmin|lmax|wmin|wmax"; \
	done
