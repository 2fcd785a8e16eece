# Pecarry build and checks

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF     ?= signoff
CONFIG      := signoff/pecarry.toml
CORE_CONFIG := signoff/pecarry_lsb.toml
MSB_CONFIG  := signoff/pecarry_msb.toml
CONFIG12    := signoff/pecarry12.toml
LOGS        := build/main

# source of the generated pages, as git names it
SOURCE_COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo unknown)

.PHONY: all function trim test check clean layout

all: function trim
	@echo "Results at typical"
	@tclsh tcl/results.tcl $(LOGS)/function.log $(LOGS)/trim.log

# whole DAC at 100 MS/s, typical corner
function: layout
	@mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) function --corner tt --out $(LOGS)/function | tee $(LOGS)/function.log

# trim of the nominal die at 25 C and 1.8 V
trim: layout
	@mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 --out $(LOGS)/trim | tee $(LOGS)/trim.log

test:
	tclsh tests/all.tcl

check: test layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(MSB_CONFIG)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CONFIG12)
	@echo "Open items (signoff/pending):"
	@test -f signoff/pending
	@grep -v '^#' signoff/pending || echo "none"

clean:
	rm -rf build

# bench runs at the crossings, outside CI
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold_low ff_hot_1v62_low ff_hot_1v62_high ss_hot_1v62
CROSSING_BENCHES := ota_stb headroom linearity settling ripple startup glitch function
CROSSING_LOGS    := build/crossings
CROSSING_PAGE    := doc/crossings.md
CROSSING_JOBS    := 6
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_LOGS)/$(bench).$(corner).log))

.PHONY: crossings crossing-runs

crossings:
	rm -rf $(CROSSING_LOGS)
	$(MAKE) -j $(CROSSING_JOBS) crossing-runs
	tclsh tcl/crossings.tcl --commit $(SOURCE_COMMIT) $(CROSSING_PAGE) $(CROSSING_RUNS)

crossing-runs: $(CROSSING_RUNS)

# production trim on 200 mismatch seeds at tt, outside CI
TRIM_SEEDS     := benches/trim_seeds.toml
TRIM_SEED_RUNS := build/trim_seeds
TRIM_SEED_PAGE := doc/trim_seeds.md
TRIM_SEED_RUN  := $(SIGNOFF) sim $(TRIM_SEEDS) trim_procedure --corner tt --samples 200 -j 3 --out $(TRIM_SEED_RUNS)

.PHONY: trim-seeds

# A failed seed must not stop the page, which lists failures too. The generator still fails
# when a log is missing or unreadable.
trim-seeds: layout
	-$(TRIM_SEED_RUN) | tee $(TRIM_SEED_RUNS).log
	tclsh tcl/trim_seeds.tcl --commit $(SOURCE_COMMIT) $(TRIM_SEED_PAGE) $(TRIM_SEED_RUNS) "$(TRIM_SEED_RUN)"

# Run one bench at one corner, keeping the command and exit status around its output
# A failed run must not stop the others, because the page lists failures beside the figures.
$(CROSSING_LOGS)/%.log:
	@mkdir -p $(@D)
	@set -- $(subst ., ,$*); \
	run="$(SIGNOFF) sim $(CROSSINGS) $$1 --corner $$2$(if $(filter linearity.%,$*), --samples 0)"; \
	echo "$$run"; \
	{ echo "\$$ $$run"; $$run -j 1 --out $(CROSSING_LOGS)/$* 2>&1; echo "exit $$?"; } > $@.part; \
	mv $@.part $@

# drawn cores, each by its Magic script into build/layout
# Magic's own messages go to build/CORE_layout.log, and make prints each script's result line.
CORES := pecarry_lsb pecarry_msb
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@for core in $(CORES); do \
		log=build/$${core}_layout.log; \
		$(MAGIC) layout/$$core.tcl > $$log 2>&1 || { echo "layout: Magic failed on $$core, see $$log"; exit 1; }; \
		grep -q "^$$core: wrote " $$log || { echo "layout: no GDS written for $$core, see $$log"; exit 1; }; \
		echo "layout $$core: $$(grep "^$$core: DRC errors" $$log | sed "s/^$$core: //"), $$(grep "^$$core: wrote" $$log | sed "s/^$$core: //") (Magic's log in $$log)"; \
	done

# the same core drawn from another placement table into build/variant, outside the product
# The script is copied with the table of VARIANT_TABLE in place of its own, and the schematic with
# the capacitor lines of VARIANT_CAPS added, for a table with more positions than the product's.
VARIANT_TABLE ?= tests/cases/lsb_placement_reordered.txt
VARIANT_CAPS  ?=

.PHONY: layout-variant

layout-variant:
	@mkdir -p build/variant
	@awk -v table=$(VARIANT_TABLE) ' \
		/^set out_dir / { print "set out_dir build/variant"; next } \
		/^set placement \{/ { print; while ((getline row < table) > 0) if (row !~ /^#/) print "    " row; skip = 1; next } \
		skip && /^\}/ { skip = 0 } \
		!skip { print }' layout/pecarry_lsb.tcl > build/variant/pecarry_lsb.tcl
	@awk -v extra="$(VARIANT_CAPS)" '/^\.ends/ && extra != "" { while ((getline line < extra) > 0) print line } { print }' \
		spice/pecarry_lsb.spice > build/variant/pecarry_lsb.spice
	@$(MAGIC) build/variant/pecarry_lsb.tcl > build/variant/layout.log 2>&1 || { echo "layout-variant: Magic failed, see build/variant/layout.log"; exit 1; }
	@grep -q "^pecarry_lsb: wrote " build/variant/layout.log || { echo "layout-variant: no GDS written, see build/variant/layout.log"; exit 1; }
	@echo "layout-variant from $(VARIANT_TABLE): $$(grep "^pecarry_lsb: DRC errors" build/variant/layout.log | sed "s/^pecarry_lsb: //"), $$(grep "^pecarry_lsb: wrote" build/variant/layout.log | sed "s/^pecarry_lsb: //")"

# datasheet plots in doc/, from one linearity and one settling run at tt
# signoff sim takes no single mismatch sample, so linearity runs two and the plots take sample 1.
PLOTS := build/plots

.PHONY: plots

plots: layout
	rm -rf $(PLOTS)
	@mkdir -p $(PLOTS)
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 2 -j 2 --out $(PLOTS)/linearity | tee $(PLOTS)/linearity.log
	$(SIGNOFF) sim $(CONFIG) settling --corner tt -j 1 --out $(PLOTS)/settling | tee $(PLOTS)/settling.log
	tclsh tcl/plots.tcl $(PLOTS) doc $(foreach core,$(CORES),build/layout/$(core).gds)

# register logic: reset test, bench around the model, stock flow into build/flow
LOGIC_LOGS    := build/logic
LOGIC_BENCHES := logic_reset logic_bench logic_flow

.PHONY: logic

logic:
	@mkdir -p $(LOGIC_LOGS)
	@for bench in $(LOGIC_BENCHES); do \
		echo "$(SIGNOFF) sim $(CONFIG) $$bench"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --out $(LOGIC_LOGS)/$$bench | tee $(LOGIC_LOGS)/$$bench.log || exit 1; \
	done

# model parameters of the nominal die at tt, read by the logic bench
MODEL_PARAMS     := model/pecarry_tt.params
MODEL_PARAMS_RUN := build/model_params

.PHONY: model-params

model-params: layout
	rm -rf $(MODEL_PARAMS_RUN)
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 -j 1 --out $(MODEL_PARAMS_RUN) | tee $(MODEL_PARAMS_RUN).log
	{ echo "# Generated by make model-params from the linearity bench at tt, nominal die (--samples 0)"; \
	  cat $(MODEL_PARAMS_RUN)/spec/linearity/tt/model.params; } > $(MODEL_PARAMS)

# figures for integrators: pin loads and reference at tt, supply current at every corner, outside CI
INTEGRATION      := benches/integration.toml
INTEGRATION_LOGS := build/integration
INTEGRATION_RUNS := $(INTEGRATION_LOGS)/pin_loads.tt.log $(foreach corner,tt ss_cold ff_hot ss_cold_low,$(INTEGRATION_LOGS)/power.$(corner).log)

.PHONY: integration

integration: layout
	rm -rf $(INTEGRATION_LOGS)
	$(MAKE) -j 4 $(INTEGRATION_RUNS)
	@grep -h '^[a-z_]* [a-z_]*: ' $(INTEGRATION_RUNS)

$(INTEGRATION_LOGS)/%.log:
	@mkdir -p $(@D)
	@set -- $(subst ., ,$*); \
	echo "$(SIGNOFF) sim $(INTEGRATION) $$1 --corner $$2"; \
	$(SIGNOFF) sim $(INTEGRATION) $$1 --corner $$2 -j 1 --out $(INTEGRATION_LOGS)/$* > $@.part 2>&1 \
		|| { cat $@.part; exit 1; }; \
	mv $@.part $@
