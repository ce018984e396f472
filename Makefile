# MIYOR build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise p1db iip3 dc function bias_loop noise_params model
CORNER ?= tt
CROSSINGS := slow_cold_bcs fast_hot fast_hot_wcs slow_hot_bcs fast_cold_wcs

.PHONY: all characterise test pytest signoff noise-params crossings model-sweeps two-tone-asymmetry layout plots datasheet clean

all: characterise

# Typical-corner characterisation and its table
characterise:
	tclsh scripts/characterise.tcl $(CORNER) $(BENCHES)

# Drawn blocks: the kit's npn13G2 cells, then each block's script in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/miyor_core.gds build/layout/emitter_follower.gds build/layout/miyor_macro.gds

build/layout/npn13g2_nx10.gds: layout/kit_cells.py
	mkdir -p build/layout
	cd build/layout && $(PYTHON) ../../layout/kit_cells.py npn .

# Each block's script writes its log beside its GDS, with its emitter path and its
# current-density table; a strap over its limit makes the script stop before its GDS
build/layout/%.gds: layout/%.tcl layout/drawing.tcl layout/current_density.tcl layout/kit_cells.py build/layout/npn13g2_nx10.gds
	rm -f $@ build/layout/$*.log
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	@if grep -i "error\|couldn't\|can't\|invalid" build/layout/$*.log; then \
	    echo "layout: Magic reported the lines above; see build/layout/$*.log"; exit 1; fi
	cd build/layout && $(PYTHON) ../../layout/kit_cells.py finish $*.gds
	@grep "emitter path:" build/layout/$*.log || { echo "layout: no emitter path figure in build/layout/$*.log"; exit 1; }
	@grep -q "^current density: strap" build/layout/$*.log || { echo "layout: no current-density table in build/layout/$*.log"; exit 1; }

# The hard macro places both blocks' GDS, draws the straps between them, the ring and the
# ports, prints its returns and current-density table, and writes its abstract with
# Magic's lef write; a shared return over budget or a strap over its limit stops it
build/layout/miyor_macro.gds: layout/miyor_macro.tcl layout/drawing.tcl layout/current_density.tcl build/layout/miyor_core.gds build/layout/emitter_follower.gds
	rm -f $@ build/layout/miyor_macro.lef build/layout/miyor_macro.log
	cd build/layout && $(MAGIC) ../../layout/miyor_macro.tcl > miyor_macro.log 2>&1
	@if grep -i "error\|couldn't\|can't\|invalid" build/layout/miyor_macro.log; then \
	    echo "layout: Magic reported the lines above; see build/layout/miyor_macro.log"; exit 1; fi
	@test -s $@ || { echo "layout: no build/layout/miyor_macro.gds"; exit 1; }
	@test -s build/layout/miyor_macro.lef || { echo "layout: no build/layout/miyor_macro.lef"; exit 1; }
	@grep "shared return:\|follower return:\|sinkb strap:" build/layout/miyor_macro.log | grep -c . | grep -qx 3 || { echo "layout: no returns in build/layout/miyor_macro.log"; exit 1; }
	@grep -q "^current density: strap" build/layout/miyor_macro.log || { echo "layout: no current-density table in build/layout/miyor_macro.log"; exit 1; }
	@grep "shared return:" build/layout/miyor_macro.log

build/layout/miyor_macro.lef: build/layout/miyor_macro.gds

# Pictures for the documents: the drawn macro, then the curves of a whole sign-off run
SIGNOFF_RUN ?= build/signoff/miyor
MODEL_CSV ?=

plots: build/layout/miyor_macro.gds
	$(PYTHON) scripts/plot_layout.py build/layout/miyor_macro.gds doc/layout.png
	$(PYTHON) scripts/plot_datasheet.py $(if $(MODEL_CSV),--model $(MODEL_CSV) )$(SIGNOFF_RUN)

# Datasheet tables, model sweeps and curves from the last whole sign-off run; the
# model's parameters come from the macro's run, extracted with wire resistance
REVISION ?= $(shell git rev-parse --short HEAD)
MODEL_RUN ?= build/signoff/miyor_macro
datasheet:
	tclsh scripts/model_sweeps.tcl --run $(MODEL_RUN) --revision $(REVISION)
	tclsh scripts/datasheet_table.tcl doc $(REVISION) $(SIGNOFF_RUN) build/signoff/miyor_core build/signoff/emitter_follower build/signoff/miyor_macro
	$(MAKE) plots MODEL_CSV=build/model_sweeps/compression.csv

# Test command: unit tests, the layout, then every configuration, whole
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# Sizing bench and fit at one corner
noise-params:
	$(SIGNOFF) sim signoff/miyor.toml noise_params --corner $(CORNER) --samples 0

# Shortest benches at the crossings, then the macro's S21 with wire resistance there, outside CI
crossings:
	@status=0; \
	tclsh scripts/crossings.tcl benches/crossings.toml $(CROSSINGS) || status=1; \
	for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim benches/crossings_macro.toml sparam --corner $$corner --samples 0 > build/crossings_macro_$$corner.log 2>&1; \
	    grep "^sparam\|^row" build/crossings_macro_$$corner.log || { echo "crossings: no macro figures at $$corner"; status=1; }; \
	done; \
	exit $$status

# Compression and two-tone sweeps of the model at every corner, outside CI
model-sweeps: build/layout/miyor_core.gds
	tclsh scripts/model_sweeps.tcl $(MODEL_SWEEPS)

# Two-tone asymmetry search on the schematic, then its main variants extracted, outside CI
two-tone-asymmetry: build/layout/miyor_core.gds
	tclsh scripts/two_tone_asymmetry.tcl
	tclsh scripts/two_tone_asymmetry.tcl --extracted base base_trap_10m input_trap_10m dc_block_100p

clean:
	rm -rf build
