# chodroop build and test entry points

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := chodroop_ladder chodroop_pre1 chodroop_pre2 chodroop_pre2i chodroop_latch chodroop_phase
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists sim test clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and memory undo to survive parallel starts
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

sim: netlists
	signoff sim signoff/chodroop.toml sine --corner tt
	$(PYTHON) scripts/chodroop_codes.py sine --codes --vdd 1.8 --fs 250e6 \
		--folder build/signoff/chodroop.sim.sine/spec/sine/tt

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/chodroop.toml

clean:
	rm -rf build
