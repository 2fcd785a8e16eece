# Pecarry build and checks

SIGNOFF ?= signoff
CONFIG  := signoff/pecarry.toml

.PHONY: all test check function clean

all: function

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test:
	tclsh tests/all.tcl

check: test
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
