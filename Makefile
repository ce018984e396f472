# MIYOR build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise p1db iip3 dc function bias_loop noise_params
CORNER ?= tt
CROSSINGS := slow_cold_bcs fast_hot fast_hot_wcs slow_hot_bcs fast_cold_wcs

.PHONY: all characterise test pytest signoff noise-params crossings clean

all: characterise

# Typical-corner characterisation and its table
characterise:
	tclsh scripts/characterise.tcl $(CORNER) $(BENCHES)

# Test command: unit tests, then every configuration, whole
test: pytest signoff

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

# Shortest benches at the crossings, outside CI
crossings:
	tclsh scripts/crossings.tcl benches/crossings.toml $(CROSSINGS)

clean:
	rm -rf build
