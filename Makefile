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
HOST_PYTHON ?= python3

# The scripts and tests run from a venv under build/, made from
# requirements.txt on first use. CI passes its own PYTHON, kept out of
# the project, because sign-off copies the project for each fault.
VENV       := build/venv
PYTHON     ?= $(VENV)/bin/python
PYTHON_DEP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

DATASHEET  := build/datasheet
CORNERS    := tt,slow_cold,fast_hot
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all array layout layout-png sim transfer test check model yield crossings datasheet venv komid8-walk komid8-crossings

# ------------------------------------------------------------------
# Python venv
# ------------------------------------------------------------------

venv: $(VENV)/installed

# The venv's python is a link to the host's, whose date make would read,
# so a file written after the install stands for the venv.
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

FILTERS := build/layout/komid_filter_bp.gds build/layout/komid_filter_cp.gds
DRIVERS := build/layout/komid_driver_1.gds build/layout/komid_driver_2.gds build/layout/komid_driver_4.gds
LEAVES  := build/layout/komid_array.gds build/layout/komid_steer.gds build/layout/komid_bias.gds \
           $(FILTERS) $(DRIVERS)
TOP     := build/layout/komid_top.gds build/lef/komid_top.lef

KOMID8_SPICE := build/spice/komid8_array.spice build/spice/komid8_bias.spice

all: build/spice/komid_array.spice build/spice/sizes.stamp $(KOMID8_SPICE) $(LEAVES) $(TOP) build/model/komid.osdi

build/spice/komid_array.spice: spice/komid_array.tcl spice/komid_map.tcl
	mkdir -p build/spice
	$(TCLSH) spice/komid_array.tcl $@

build/spice/sizes.stamp: spice/komid_sizes.tcl spice/komid_filter.spice spice/komid_driver.spice
	mkdir -p build/spice
	$(TCLSH) spice/komid_sizes.tcl build/spice
	touch $@

build/spice/komid8_%.spice: spice/komid8_%.tcl spice/komid8_map.tcl
	mkdir -p build/spice
	$(TCLSH) $< $@

# rewrite the committed netlists after editing their scripts or templates
array:
	$(TCLSH) spice/komid_array.tcl spice/komid_array.spice
	$(TCLSH) spice/komid_sizes.tcl spice
	$(TCLSH) spice/komid8_array.tcl spice/komid8_array.spice
	$(TCLSH) spice/komid8_bias.tcl spice/komid8_bias.spice

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

layout: $(LEAVES) $(TOP)

# $(call magic_run,SCRIPT,OUTPUTS) draws in Magic. Magic waits at its
# prompt after a script error, so its input is closed and the outputs
# are checked for afterwards.
define magic_run
	mkdir -p build/layout build/lef
	rm -f $(2)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(1) \
	    < /dev/null > build/layout/$(basename $(notdir $(1))).log 2>&1
	@for file in $(2); do test -s $$file || { tail -20 build/layout/$(basename $(notdir $(1))).log >&2; exit 1; }; done
endef

build/layout/komid_array.gds: layout/komid_array.tcl layout/draw.tcl spice/komid_map.tcl
	$(call magic_run,layout/komid_array.tcl,$@)

build/layout/komid_steer.gds: layout/komid_steer.tcl layout/draw.tcl
	$(call magic_run,layout/komid_steer.tcl,$@)

build/layout/komid_bias.gds: layout/komid_bias.tcl layout/draw.tcl
	$(call magic_run,layout/komid_bias.tcl,$@)

# one script draws both filters
$(FILTERS) &: layout/komid_filter.tcl layout/draw.tcl
	$(call magic_run,layout/komid_filter.tcl,$(FILTERS))

# one script draws the three driver strengths
$(DRIVERS) &: layout/komid_driver.tcl layout/draw.tcl
	$(call magic_run,layout/komid_driver.tcl,$(DRIVERS))

# the macro, placed from the leaves, and its abstract
$(TOP) &: layout/komid_top.tcl layout/draw.tcl $(LEAVES)
	$(call magic_run,layout/komid_top.tcl,$(TOP))

layout-png: doc/komid_array_layout.png doc/komid_steer_layout.png doc/komid_bias_layout.png \
            doc/komid_filter_layout.png doc/komid_driver_layout.png doc/komid_top_layout.png

# image sizes in pixels, which keep each file near 100 kB or under
PLOT_komid_array  := 1200 380
PLOT_komid_steer  := 1000 420
PLOT_komid_bias   := 1200 380
PLOT_komid_filter := 700 720
PLOT_komid_driver := 500 580
PLOT_komid_top    := 900 620

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ $(PLOT_$*)

# the filters and the drivers are shown by one cell each
doc/komid_filter_layout.png: build/layout/komid_filter_bp.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ $(PLOT_komid_filter)

doc/komid_driver_layout.png: build/layout/komid_driver_4.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ $(PLOT_komid_driver)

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

# ------------------------------------------------------------------
# Datasheet plots, transfer 1 min and datasheet 11 min on 2 cores
# ------------------------------------------------------------------

# $(call datasheet_run,NAME,BENCH AND OPTIONS) keeps its command beside the run
define datasheet_run
	$(SIGNOFF) sim $(CONFIG) $(2) -j 2 --out $(DATASHEET)/$(1)
	echo "$(SIGNOFF) sim $(CONFIG) $(2) -j 2 --out $(DATASHEET)/$(1)" > $(DATASHEET)/$(1)/command.txt
endef

transfer: all | $(PYTHON_DEP)
	$(call datasheet_run,transfer,linearity --corner tt --samples 0)
	$(PYTHON) tools/datasheet_plots.py transfer $(DATASHEET) doc

# The worst DNL of the last CI run was at slow_cold, so its 30 samples
# give the DNL and INL plot.
datasheet: transfer
	$(call datasheet_run,mismatch,linearity --corner slow_cold --samples 30)
	$(call datasheet_run,settle,settle --corner $(CORNERS))
	$(call datasheet_run,supply_step,supply_step --corner $(CORNERS))
	$(call datasheet_run,compliance,compliance --corner $(CORNERS))
	$(call datasheet_run,headroom,headroom --corner $(CORNERS))
	$(call datasheet_run,startup,startup --corner $(CORNERS))
	$(call datasheet_run,range_step,range_step --corner $(CORNERS))
	$(PYTHON) tools/datasheet_plots.py all $(DATASHEET) doc

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: | $(PYTHON_DEP)
	$(TCLSH) tests/run_tests.tcl
	$(TCLSH) tests/rtl_tests.tcl
	$(TCLSH) tests/komid8_stack_tests.tcl
	$(PYTHON) tests/test_yield.py

check: all test
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# ------------------------------------------------------------------
# Crossings outside CI, about 9 minutes on 2 cores
# ------------------------------------------------------------------

crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) crossings/run.tcl

# ------------------------------------------------------------------
# KOMID8 crossings outside CI, about 18 minutes on 2 cores
# ------------------------------------------------------------------

komid8-crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) crossings/run.tcl komid8

# ------------------------------------------------------------------
# Mismatch yield of the model outside CI, about 21 minutes on 2 cores
# ------------------------------------------------------------------

YIELD_CORNERS := tt slow_cold fast_hot

yield: all | $(PYTHON_DEP)
	for corner in $(YIELD_CORNERS); do \
	    $(SIGNOFF) sim signoff/komid_array.toml array --corner $$corner --samples 30 -j 2 \
	        --out build/yield/$$corner/array || exit 1; \
	    $(SIGNOFF) sim signoff/komid.toml model --corner $$corner -j 2 \
	        --out build/yield/$$corner/model || exit 1; \
	done
	$(PYTHON) tools/yield_run.py --corners $(YIELD_CORNERS) --samples 30 --sets 500 --seed 1 -j 2 \
	    > build/yield/summary.txt; status=$$?; cat build/yield/summary.txt; exit $$status

# ------------------------------------------------------------------
# KOMID8 walk outside CI, about 20 minutes a corner on one core
# ------------------------------------------------------------------

# All 512 states of the whole DAC without mismatch, each code against
# the element sums of the linearity bench, at CORNER (tt unless given)
WALK := build/komid8_walk/$(CORNER)

komid8-walk: all
	$(SIGNOFF) sim signoff/komid8.toml linearity --corner $(CORNER) --samples 0 -j 1 --out $(WALK)/sums
	$(SIGNOFF) sim crossings/komid8_crossings.toml walk --corner $(CORNER) -j 1 --out $(WALK)/walk
	$(TCLSH) tools/komid8_walk.tcl $(WALK)/sums/spec/linearity/$(CORNER)/sweep.txt \
	    $(WALK)/walk/spec/walk/$(CORNER)/sweep.txt $(WALK)/table.txt
