# ------------------------------------------------------------------
# Makefile    KOMID build, benches, tests and sign-off
# ------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  ?= signoff/komid.toml
BENCH   ?= function
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all array sim transfer test check layout model yield crossings datasheet

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

all: build/spice/komid_array.spice

build/spice/komid_array.spice: spice/komid_array.tcl
	mkdir -p build/spice
	$(TCLSH) spice/komid_array.tcl $@

# rewrite the committed array netlist after editing its script
array:
	$(TCLSH) spice/komid_array.tcl spice/komid_array.spice

# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

transfer: all
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test:
	$(TCLSH) tests/run_tests.tcl

check: all test
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ------------------------------------------------------------------
# Crossings outside CI, about 10 minutes on 2 cores
# ------------------------------------------------------------------

crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) crossings/run.tcl

# ------------------------------------------------------------------
# Later work, listed in signoff/pending
# ------------------------------------------------------------------

layout model yield datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
