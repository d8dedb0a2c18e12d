# Hovrat: the flow of the spine cell usrc_mini, and its tests.
#   make        the main job: every step, full corner set, 400 Monte Carlo samples,
#               writes cells/usrc_mini/datasheet.md; fails when a binding row of a built
#               cell misses
#   make test   the short forms (ci corner set, 40 samples), the planted faults and the
#               tests, including the gates of every built cell on the results just made
#               (tests/test_gates.tcl); ends with `N passed, N failed`
# The kit is expected at $PDK_ROOT/ihp-sg13g2.
#
# BUILD (default build) is where everything is written; EXTRACT_FROM (default ok) is the
# layout variant the R+C extraction and the rc benches take (the tests point it at a
# planted fault to prove that a failing extraction is a recorded gate result).

SHELL    := /bin/bash
CELL     := usrc_mini
BUILD    ?= build
B        := $(BUILD)/$(CELL)
MODE     ?= full
JOBS     ?= $(shell nproc 2>/dev/null || echo 2)
TCL      := tclsh
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
EXTRACT_FROM ?= ok
export PDK := ihp-sg13g2
export HOVRAT_BUILD := $(abspath $(BUILD))

# planted layout faults and their just-inside twins (cells/usrc_mini/layout.tcl)
VARIANTS := gate_short spacing_cut spacing_at_rule no_dummy missized missized_1step \
            feol_sliver feol_at_rule placement_swap placement_mirror
BENCHES  := dc rout mc dc_check rout_check mc_check
NETLISTS := schematic rc
LIB      := lib/hovrat.tcl
SPEC     := spec/spec.tcl
CELLSRC  := cells/$(CELL)/sizing.tcl cells/$(CELL)/$(CELL).sp
BENCHSRC := flow/sim.tcl $(wildcard cells/$(CELL)/benches/*)
LAYSRC   := cells/$(CELL)/layout.tcl $(wildcard cells/$(CELL)/variants.tcl)

# a step's own gate may fail (exit 1: recorded in its result.tcl and gated later);
# an error (exit 2: missing kit, tool or input) stops the build
GATED = rc=0; $(1) || rc=$$?; [ $$rc -le 1 ]

.PHONY: all test flow variants env unmet gates release clean
.DELETE_ON_ERROR:

all: env
	$(MAKE) -j$(JOBS) MODE=full flow
	$(TCL) flow/report.tcl datasheet full $(CELL) cells/$(CELL)/datasheet.md
	$(TCL) flow/report.tcl times full $(CELL) $(B)/times.full.md
	$(TCL) flow/report.tcl unmet full
	$(TCL) flow/report.tcl gates full

test: env
	$(MAKE) -j$(JOBS) MODE=ci flow variants
	$(TCL) flow/report.tcl datasheet ci $(CELL) $(B)/datasheet.ci.md
	$(TCL) flow/report.tcl times ci $(CELL) $(B)/times.ci.md
	$(TCL) flow/report.tcl unmet ci
	$(TCL) tests/run.tcl

env:
	@$(TCL) flow/env.tcl

unmet:
	@$(TCL) flow/report.tcl unmet $(MODE)

gates:
	$(TCL) flow/report.tcl gates $(MODE)

release:
	$(TCL) flow/report.tcl release full

clean:
	rm -rf $(BUILD)

SIMRESULTS := $(foreach b,$(BENCHES),$(foreach n,$(NETLISTS),$(B)/sim/$(MODE)/$(b)-$(n)/result.tcl))

flow: $(B)/drc/ok/result.tcl $(B)/lvs/ok/result.tcl $(B)/geom/ok/result.tcl \
      $(B)/extract/result.tcl $(SIMRESULTS)

# the layouts of the planted faults, built once here; tests/test_drc_lvs.tcl and
# tests/test_geom_extract.tcl run their gates on them
variants: $(foreach v,$(VARIANTS),$(B)/layout/$(v)/$(CELL).gds)

$(B)/netlist/$(CELL).sim.spice $(B)/netlist/$(CELL).cdl &: $(CELLSRC) $(LIB) flow/netlist.tcl
	$(TCL) flow/netlist.tcl $(CELL) $(B)/netlist

$(B)/layout/%/$(CELL).gds: $(LAYSRC) $(CELLSRC) $(LIB)
	mkdir -p $(@D)
	HOVRAT_VARIANT=$* HOVRAT_OUT=$(abspath $(@D)) \
	  $(TCL) flow/timed.tcl $(CELL) layout-$* $(@D)/magic.log $(MAGIC) cells/$(CELL)/layout.tcl
	test -s $@

$(B)/drc/%/result.tcl: $(B)/layout/%/$(CELL).gds flow/drc.tcl $(LIB)
	$(call GATED,HOVRAT_VARIANT=$* $(TCL) flow/drc.tcl $< $(CELL) $(@D))

$(B)/lvs/%/result.tcl: $(B)/layout/%/$(CELL).gds $(B)/netlist/$(CELL).cdl flow/lvs.tcl $(LIB)
	$(call GATED,HOVRAT_VARIANT=$* $(TCL) flow/lvs.tcl $< $(B)/netlist/$(CELL).cdl $(CELL) $(@D))

$(B)/geom/%/result.tcl: $(B)/layout/%/$(CELL).gds flow/geomcheck.tcl flow/gds.tcl $(LIB) $(CELLSRC) $(LAYSRC)
	$(call GATED,HOVRAT_VARIANT=$* $(TCL) flow/geomcheck.tcl $< $(@D) $(CELL))

# a failing extraction is a recorded gate result (row usrc_ext); when it wrote no R+C
# netlist the rc benches record that instead of figures (exit 1), and the build goes on
$(B)/extract/result.tcl $(B)/extract/$(CELL).rc.spice &: $(B)/layout/$(EXTRACT_FROM)/$(CELL).gds flow/extract.tcl $(LIB)
	$(call GATED,$(TCL) flow/extract.tcl $< $(B)/extract $(CELL))

define SIMRULE
$(B)/sim/$(MODE)/$(1)-schematic/result.tcl: $(B)/netlist/$(CELL).sim.spice $(BENCHSRC) $(SPEC) $(LIB)
	$$(call GATED,$(TCL) flow/sim.tcl $(1) schematic $(MODE) -out $$(@D))
$(B)/sim/$(MODE)/$(1)-rc/result.tcl: $(B)/extract/result.tcl $(BENCHSRC) $(SPEC) $(LIB)
	$$(call GATED,$(TCL) flow/sim.tcl $(1) rc $(MODE) -out $$(@D))
endef
$(foreach b,$(BENCHES),$(eval $(call SIMRULE,$(b))))
