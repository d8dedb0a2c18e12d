# Hovrat: the flow of the spine cell usrc_mini, and its tests.
#   make        the main job: every step, full corner set, 400 Monte Carlo samples,
#               writes cells/usrc_mini/datasheet.md
#   make test   the short forms (ci corner set, 40 samples), the planted faults and the tests
# The kit is expected at $PDK_ROOT/ihp-sg13g2.

SHELL    := /bin/bash
CELL     := usrc_mini
B        := build/$(CELL)
MODE     ?= full
JOBS     ?= $(shell nproc 2>/dev/null || echo 2)
TCL      := tclsh
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
export PDK := ihp-sg13g2

# planted layout faults and their just-inside twins (cells/usrc_mini/layout.tcl)
VARIANTS := gate_short spacing_cut spacing_at_rule no_dummy missized missized_1step
BENCHES  := dc rout mc dc_check rout_check mc_check
NETLISTS := schematic rc
LIB      := lib/hovrat.tcl
SPEC     := spec/spec.tcl
CELLSRC  := cells/$(CELL)/sizing.tcl cells/$(CELL)/$(CELL).sp
BENCHSRC := flow/sim.tcl $(wildcard cells/$(CELL)/benches/*)

# a step's own gate may fail (exit 1: recorded in its result.tcl and gated later);
# an error (exit 2: missing kit, tool or input) stops the build
GATED = rc=0; $(1) || rc=$$?; [ $$rc -le 1 ]

.PHONY: all test flow variants env unmet release clean
.DELETE_ON_ERROR:

all: env
	$(MAKE) -j$(JOBS) MODE=full flow
	$(TCL) flow/report.tcl datasheet full $(CELL) cells/$(CELL)/datasheet.md
	$(TCL) flow/report.tcl unmet full
	$(TCL) flow/report.tcl gates full $(CELL)

test: env
	$(MAKE) -j$(JOBS) MODE=ci flow variants
	$(TCL) flow/report.tcl datasheet ci $(CELL) $(B)/datasheet.ci.md
	$(TCL) flow/report.tcl unmet ci
	$(TCL) tests/run.tcl

env:
	@$(TCL) flow/env.tcl

unmet:
	@$(TCL) flow/report.tcl unmet $(MODE)

release:
	$(TCL) flow/report.tcl release full

clean:
	rm -rf build

SIMRESULTS := $(foreach b,$(BENCHES),$(foreach n,$(NETLISTS),$(B)/sim/$(MODE)/$(b)-$(n)/result.tcl))

flow: $(B)/drc/ok/result.tcl $(B)/lvs/ok/result.tcl $(B)/geom/ok/result.tcl \
      $(B)/extract/result.tcl $(SIMRESULTS)

# the layouts of the planted faults, built once here; tests/test_drc_lvs.tcl and
# tests/test_geom_extract.tcl run their gates on them
variants: $(foreach v,$(VARIANTS),$(B)/layout/$(v)/$(CELL).gds)

$(B)/netlist/$(CELL).sim.spice $(B)/netlist/$(CELL).cdl &: $(CELLSRC) $(LIB) flow/netlist.tcl
	$(TCL) flow/netlist.tcl $(CELL) $(B)/netlist

$(B)/layout/%/$(CELL).gds: cells/$(CELL)/layout.tcl $(CELLSRC) $(LIB)
	mkdir -p $(@D)
	HOVRAT_VARIANT=$* HOVRAT_OUT=$(abspath $(@D)) \
	  $(TCL) flow/timed.tcl $(CELL) layout-$* $(@D)/magic.log $(MAGIC) cells/$(CELL)/layout.tcl
	test -s $@

$(B)/drc/%/result.tcl: $(B)/layout/%/$(CELL).gds flow/drc.tcl $(LIB)
	$(call GATED,$(TCL) flow/drc.tcl $< $(CELL) $(@D))

$(B)/lvs/%/result.tcl: $(B)/layout/%/$(CELL).gds $(B)/netlist/$(CELL).cdl flow/lvs.tcl $(LIB)
	$(call GATED,$(TCL) flow/lvs.tcl $< $(B)/netlist/$(CELL).cdl $(CELL) $(@D))

$(B)/geom/%/result.tcl: $(B)/layout/%/$(CELL).gds flow/geomcheck.tcl flow/gds.tcl $(LIB) $(CELLSRC)
	$(call GATED,$(TCL) flow/geomcheck.tcl $< $(@D) $(CELL))

$(B)/extract/result.tcl $(B)/extract/$(CELL).rc.spice &: $(B)/layout/ok/$(CELL).gds flow/extract.tcl $(LIB)
	$(TCL) flow/extract.tcl $< $(B)/extract $(CELL)

define SIMRULE
$(B)/sim/$(MODE)/$(1)-schematic/result.tcl: $(B)/netlist/$(CELL).sim.spice $(BENCHSRC) $(SPEC) $(LIB)
	$(TCL) flow/sim.tcl $(1) schematic $(MODE) -out $$(@D)
$(B)/sim/$(MODE)/$(1)-rc/result.tcl: $(B)/extract/$(CELL).rc.spice $(BENCHSRC) $(SPEC) $(LIB)
	$(TCL) flow/sim.tcl $(1) rc $(MODE) -out $$(@D)
endef
$(foreach b,$(BENCHES),$(eval $(call SIMRULE,$(b))))
# rout_check brackets the compliance point that rout reported
$(foreach n,$(NETLISTS),$(eval $(B)/sim/$(MODE)/rout_check-$(n)/result.tcl: $(B)/sim/$(MODE)/rout-$(n)/result.tcl))
