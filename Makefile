# Pecarry build and checks

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF     ?= signoff
CONFIG      := signoff/pecarry.toml
LOGS        := build/main

.PHONY: all function trim test check clean

all: function trim
	@echo "Results at typical"
	@tclsh tcl/results.tcl $(LOGS)/function.log $(LOGS)/trim.log

# whole DAC at 100 MS/s, typical corner
function:
	@mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) function --corner tt | tee $(LOGS)/function.log

# trim of the nominal die at 25 C and 1.8 V
trim:
	@mkdir -p $(LOGS)
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0 | tee $(LOGS)/trim.log

test:
	tclsh tests/all.tcl

check: test
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
