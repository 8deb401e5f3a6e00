# seafoam-count build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := input_mux vi_converter tail_mirror osc_core shaper ptat
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BLOCKS := osc_core tail_mirror shaper
FRONTEND := input_mux vi_converter
LAYOUTS := $(BLOCKS:%=build/layout/%.gds) build/layout/core.gds $(FRONTEND:%=build/layout/%.gds) \
	build/extracted/core_wells.spice build/extracted/osc_core_wells.spice \
	$(FRONTEND:%=build/extracted/%_folded.spice)

.PHONY: all netlist layout clean test convert crossings wake-mismatch flow

all: netlist rtl layout

include rtl/Makefile.inc

netlist: $(NETLISTS) build/core.spice

# the core's schematic with the three drawn leaves, for configurations that do not list the leaves
build/core.spice: spice/core.spice $(BLOCKS:%=build/xschem/%.spice)
	cat $^ >$@

# xschem needs its own folder under HOME, and undo in memory when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; exit 1; }

layout: $(LAYOUTS)

# each script draws its cell in build/layout and writes CELL.mag and CELL.gds there
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "layout of $* wrote no GDS, see $(@D)/$*.log" >&2; exit 1; }

build/layout/core.gds: $(BLOCKS:%=build/layout/%.gds)

# the netlists that the benches simulate: Magic's extraction with each device's fingers folded,
# and for a cell with the clamps, the wells' junction capacitance that Magic leaves out
build/extracted/%_wells.spice: build/layout/%.gds layout/well_junction.py $(NETLISTS) build/core.spice
	signoff extract signoff/core.toml $*
	$(PYTHON) layout/well_junction.py $< build/extracted/$*.spice $@

build/extracted/%_folded.spice: build/layout/%.gds layout/well_junction.py $(NETLISTS)
	signoff extract signoff/frontend.toml $*
	$(PYTHON) layout/well_junction.py --wells 0 $< build/extracted/$*.spice $@

clean:
	rm -rf build

VIN ?= 1.0
WSEL ?= 00
TRIM_GAIN ?= 0
TRIM_OFFSET ?= 0
CONT ?= 0
TSEL ?= 0

test:
	$(PYTHON) -m pytest -q tests

# outside CI: the block, transfer and startup benches at every crossing, into doc/crossings.md
crossings: all
	$(PYTHON) tools/crossings.py

# outside CI: startup and restart over 30 fixed-seed mismatch samples at the slow and fast corners
wake-mismatch: all
	set -o pipefail; signoff sim signoff/converter.toml startup restart --corner ss_cold,ff_hot --samples 30 \
		--out build/wake_mismatch | tee build/wake_mismatch.log

# outside CI: conv_ctrl through the stock OpenROAD flow into build/flow, and a picture of its routed layout
FLOW_GDS := build/flow/orfs/results/sky130hd/conv_ctrl/base/6_final.gds

flow:
	$(PYTHON) flow/run.py --out build/flow
	$(PYTHON) tools/layout_png.py $(FLOW_GDS) doc/img/conv_ctrl_layout.png 640 640

# The arguments are checked before anything is built, so the build runs in a sub-make.
quote = '$(subst ','\'',$(1))'
CONVERT_ARGS = --trim-gain=$(call quote,$(TRIM_GAIN)) --trim-offset=$(call quote,$(TRIM_OFFSET)) \
	--cont=$(call quote,$(CONT)) --tsel=$(call quote,$(TSEL)) -- $(call quote,$(VIN)) $(call quote,$(WSEL))

convert:
	@$(PYTHON) tools/convert.py --check $(CONVERT_ARGS)
	@$(MAKE) --no-print-directory all
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) tools/convert.py $(CONVERT_ARGS)
