# Carvolt

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test layout model flow clean

all: rtl

include rtl/rtl.mk

# Whole converter at one corner
sim: rtl
	tclsh scripts/sim.tcl $(CORNER) $(VDD) $(TEMP)

# Sign-off, pending list and the project's own tests
test: rtl
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "test: open items in signoff/pending"; \
	cat signoff/pending; \
	tclsh tests/run.tcl $$passed $$failed

# Frontend bench stimulus, checked against its generator by the script tests
benches/frontend_codes.inc: scripts/stimulus.tcl
	tclsh scripts/stimulus.tcl $@

# Parts not built yet, listed in signoff/pending
layout model flow:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
