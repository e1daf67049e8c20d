# ------------------------------------------------------------------
# Makefile    KOMID build, benches, tests and sign-off
# ------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  ?= signoff/komid.toml
BENCH   ?= function
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC      ?= magic
OPENVAF    ?= openvaf
PYTHON_EXE ?= python3
PYTHON     ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all array layout layout-png sim transfer test check model yield crossings datasheet

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

all: build/spice/komid_array.spice build/layout/komid_array.gds build/model/komid.osdi

build/spice/komid_array.spice: spice/komid_array.tcl spice/komid_map.tcl
	mkdir -p build/spice
	$(TCLSH) spice/komid_array.tcl $@

# rewrite the committed array netlist after editing its script
array:
	$(TCLSH) spice/komid_array.tcl spice/komid_array.spice

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

layout: build/layout/komid_array.gds

# Magic waits at its prompt after a script error, so its input is
# closed and the GDS is checked for afterwards.
build/layout/komid_array.gds: layout/komid_array.tcl spice/komid_map.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/komid_array.tcl \
	    < /dev/null > build/layout/komid_array.log 2>&1
	@test -s $@ || { tail -20 build/layout/komid_array.log >&2; exit 1; }

layout-png: doc/komid_array_layout.png

doc/komid_array_layout.png: build/layout/komid_array.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

model: build/model/komid.osdi

build/model/komid.osdi: model/komid.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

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
	$(PYTHON) tests/test_yield.py

check: all test
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ------------------------------------------------------------------
# Crossings outside CI, about 10 minutes on 2 cores
# ------------------------------------------------------------------

crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) crossings/run.tcl

# ------------------------------------------------------------------
# Mismatch yield of the model outside CI, about 30 minutes on 2 cores
# ------------------------------------------------------------------

YIELD_CORNERS := tt slow_cold fast_hot

yield: all
	for corner in $(YIELD_CORNERS); do \
	    $(SIGNOFF) sim signoff/komid_array.toml array --corner $$corner --samples 30 -j 2 \
	        --out build/yield/$$corner/array || exit 1; \
	    $(SIGNOFF) sim signoff/komid.toml model --corner $$corner -j 2 \
	        --out build/yield/$$corner/model || exit 1; \
	done
	$(PYTHON) tools/yield_run.py --corners $(YIELD_CORNERS) --samples 30 --sets 500 --seed 1 -j 2 \
	    > build/yield/summary.txt; status=$$?; cat build/yield/summary.txt; exit $$status

# ------------------------------------------------------------------
# Later work, listed in signoff/pending
# ------------------------------------------------------------------

datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
