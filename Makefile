# chodroop build and test entry points

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := chodroop_ladder chodroop_pre1 chodroop_pre2 chodroop_pre2i chodroop_latch chodroop_phase
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists layout balance sim test crossed flow clean

all: netlists layout

layout: build/extracted/chodroop_slice_merged.spice

# Matched pairs of the extracted slice against its switching nets, and the switched wiring by
# group, in build/extracted/pair_balance.txt. The present drawing fails it (signoff/pending), so
# it joins the layout target with the compact drawing.
balance: build/extracted/chodroop_slice_merged.spice
	$(PYTHON) scripts/pair_balance.py $< layout/chodroop_slice_nets.txt --report build/extracted/pair_balance.txt

netlists: $(NETLISTS)

# xschem needs its user folder, and memory undo to survive parallel starts
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

# the slice drawn by the kit's device generators in Magic, with the leaf netlists' sizes
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/chodroop_slice.gds: layout/chodroop_slice.tcl $(NETLISTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/chodroop_slice.tcl >build/chodroop_slice.magic.log 2>&1 </dev/null
	@grep -q '^slice: magic drc 0$$' build/chodroop_slice.magic.log || { tail -20 build/chodroop_slice.magic.log; exit 1; }

# The slice for LVS: its schematic without the wire estimates that the converter benches still use
build/chodroop_slice_drawn.spice: spice/chodroop_slice.spice
	@mkdir -p build
	grep -v '^cwire_' $< >$@

# Magic's extraction of the slice, with each finger's copies merged into one instance with m
build/extracted/chodroop_slice_merged.spice: build/layout/chodroop_slice.gds build/chodroop_slice_drawn.spice scripts/merge_parallel.py
	signoff extract signoff/chodroop_slice.toml chodroop_slice -D merged=
	$(PYTHON) scripts/merge_parallel.py build/extracted/chodroop_slice.spice $@

# The whole converter at tt on a near-Nyquist sine, about 6 minutes of one core, then its codes.
# The packages of requirements.txt are checked first, and installed with pip if one is missing,
# because the sine bench's post-processing needs them only once the simulation has ended.
sim:
	@packages=$$(sed -n 's/[<>=!~;[ #].*//;/./p' requirements.txt | paste -sd, -); \
	$(PYTHON) -c "import $$packages" 2>/dev/null || { \
	  echo "make sim: installing the packages of requirements.txt for $(PYTHON) with pip"; \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt && \
	  $(PYTHON) -c "import $$packages"; } || { \
	  echo "make sim: Python packages missing ($$packages), and pip could not install them"; exit 1; }
	$(MAKE) --no-print-directory netlists
	signoff sim signoff/chodroop.toml sine --corner tt
	$(PYTHON) scripts/chodroop_codes.py sine --codes --vdd 1.8 --fs 250e6 \
		--folder build/signoff/chodroop.sim.sine/spec/sine/tt

test: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/chodroop_slice.toml
	signoff run signoff/chodroop.toml

# Crossed corners, outside CI: every block bench at each crossing, one bench a job (make -j5 crossed).
# A bench's corners run one after another because they share its run folder.
CROSSED_CORNERS := ss_hot_hv ff_cold_lv ff_hot_lv ff_rc_high ss_rc_low
CROSSED_BENCHES := pre1_block pre2_block latch_block phase_block ladder_block

crossed: $(CROSSED_BENCHES:%=build/crossed/%.log)
	@cat $^

build/crossed/%.log: netlists
	@mkdir -p build/crossed
	@rm -f $@.part
	@for corner in $(CROSSED_CORNERS); do \
	  echo "== $* $$corner" >>$@.part; \
	  signoff sim crossed/chodroop_crossed.toml $* --corner $$corner --out build/crossed/$*.$$corner >>$@.part 2>&1 || echo "$* $$corner: run failed" >>$@.part; \
	done
	@mv $@.part $@

# Calibration logic through the OpenROAD flow on sky130hd, into build/flow
flow:
	flow/run.sh

clean:
	rm -rf build
