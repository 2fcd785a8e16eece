# Pecarry build and checks

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF     ?= signoff
CONFIG      := signoff/pecarry.toml
CORE_CONFIG := signoff/pecarry_lsb.toml
LOGS        := build/main

.PHONY: all function trim test check clean layout

all: function trim
	@echo "Results at typical"
	@tclsh tcl/results.tcl $(LOGS)/function.log $(LOGS)/trim.log

# whole DAC at 100 MS/s, typical corner
function: layout
	@mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) function --corner tt | tee $(LOGS)/function.log

# trim of the nominal die at 25 C and 1.8 V
trim: layout
	@mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 | tee $(LOGS)/trim.log

test:
	tclsh tests/all.tcl

check: test layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build

# bench runs at the crossings, outside CI
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold_low ff_hot_1v62_low ff_hot_1v62_high ss_hot_1v62
CROSSING_BENCHES := ota_stb linearity settling ripple startup function
CROSSING_LOGS    := build/crossings
CROSSING_PAGE    := doc/crossings.md
CROSSING_JOBS    := 6
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_LOGS)/$(bench).$(corner).log))

.PHONY: crossings crossing-runs

crossings:
	rm -rf $(CROSSING_LOGS)
	$(MAKE) -j $(CROSSING_JOBS) crossing-runs
	tclsh tcl/crossings.tcl $(CROSSING_PAGE) $(CROSSING_RUNS)

crossing-runs: $(CROSSING_RUNS)

# Run one bench at one corner, keeping the command and exit status around its output
# A failed run must not stop the others, because the page lists failures beside the figures.
$(CROSSING_LOGS)/%.log:
	@mkdir -p $(@D)
	@set -- $(subst ., ,$*); \
	run="$(SIGNOFF) sim $(CROSSINGS) $$1 --corner $$2$(if $(filter linearity.%,$*), --samples 0)"; \
	echo "$$run"; \
	{ echo "\$$ $$run"; $$run -j 1 --out $(CROSSING_LOGS)/$* 2>&1; echo "exit $$?"; } > $@.part; \
	mv $@.part $@

# LSB core layout, drawn by its Magic script into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pecarry_lsb.tcl
