# Hovrat: the flow of every cell, and the tests.
#   make        the main job: every step of every cell, full corner set, 400 Monte Carlo
#               samples at the six Monte Carlo conditions (spec mc_conditions), writes
#               cells/<cell>/datasheet.md (its plots in cells/<cell>/datasheet/);
#               fails when a binding row of a built cell misses
#   make test   the short forms (ci corner set, three Monte Carlo conditions, 40 samples; the
#               spine 200: spec mc_samples_ci_cells), the planted faults and the
#               tests, including the gates of every built cell on the results just made
#               (tests/test_gates.tcl), `N passed, N failed`, then the unmet list (rows
#               and items of spec/spec.tcl not yet met or done)
#   make CELL=x / make test CELL=x   the same for one cell (or CELL="x y"): its flow, and the
#               tests whose first line `# cells:` names only cells of the run (tests/run.tcl)
#   make repro  every bench simulated again and compared with make test's results
#   make plots MODE=ci|full   the datasheet plots alone (flow/plot.tcl), from the results there are
# The kit is expected at $PDK_ROOT/ihp-sg13g2.
#
# A cell is a folder cells/<cell>/ with its declaration cell.tcl (pins, benches, netlists;
# layout variants), read here through flow/cellinfo.tcl: this file names
# no cell. BUILD (default build) is where everything is written; the R+C extraction and
# the rc benches take the cell's own layout (build/<cell>/layout/ok), never a planted one.

SHELL    := /bin/bash
BUILD    ?= build
MODE     ?= full
JOBS     ?= $(shell nproc 2>/dev/null || echo 2)
TCL      := tclsh
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := $(patsubst cells/%/cell.tcl,%,$(wildcard cells/*/cell.tcl))
CELL     ?= $(CELLS)
ifeq ($(strip $(CELL)),)
$(error CELL is empty (cells: $(CELLS)))
endif
ifneq ($(filter-out $(CELLS),$(CELL)),)
$(error CELL: '$(filter-out $(CELLS),$(CELL))' is not a cell (no cells/<cell>/cell.tcl; cells: $(CELLS)))
endif
export PDK := ihp-sg13g2
export HOVRAT_BUILD := $(abspath $(BUILD))
# the cells of this run, for the tests and the unmet list (hovrat::run_cells)
export HOVRAT_CELLS := $(strip $(CELL))

LIB      := lib/hovrat.tcl
SPEC     := spec/spec.tcl

# a step's own gate may fail (exit 1: recorded in its result.tcl and gated later);
# an error (exit 2: missing kit, tool or input) stops the build
GATED = rc=0; $(1) || rc=$$?; [ $$rc -le 1 ]
# one field of a cell's declaration (flow/cellinfo.tcl); an empty answer stops make
cellinfo = $(or $(shell $(TCL) flow/cellinfo.tcl $(1) $(2)),$(error cells/$(1)/cell.tcl: no $(2) (see tclsh flow/cellinfo.tcl $(1) $(2))))

.PHONY: all test flow variants env unmet gates plots release repro clean
.DELETE_ON_ERROR:

all: env
	$(MAKE) -j$(JOBS) MODE=full CELL="$(CELL)" flow
	for c in $(CELL); do \
	  $(TCL) flow/plot.tcl full $$c cells/$$c/datasheet && \
	  $(TCL) flow/report.tcl datasheet full $$c cells/$$c/datasheet.md && \
	  $(TCL) flow/report.tcl times full $$c $(BUILD)/$$c/times.full.md || exit 1; done
	$(TCL) flow/report.tcl unmet full
	$(TCL) flow/report.tcl gates full $(CELL)

test: env
	$(MAKE) -j$(JOBS) MODE=ci CELL="$(CELL)" flow variants
	for c in $(CELL); do \
	  $(TCL) flow/plot.tcl ci $$c $(BUILD)/$$c/datasheet.ci && \
	  $(TCL) flow/report.tcl datasheet ci $$c $(BUILD)/$$c/datasheet.ci.md && \
	  $(TCL) flow/report.tcl times ci $$c $(BUILD)/$$c/times.ci.md || exit 1; done
	rc=0; $(TCL) tests/run.tcl || rc=$$?; $(TCL) flow/report.tcl unmet ci; exit $$rc

env:
	@$(TCL) flow/env.tcl

unmet:
	@$(TCL) flow/report.tcl unmet $(MODE)

gates:
	$(TCL) flow/report.tcl gates $(MODE) $(CELL)

# the plots a cell declares (cell.tcl key plots; none: nothing to do), drawn from the results
# there are; the PNGs go beside the datasheet: cells/<cell>/datasheet/ (full, committed with
# cells/<cell>/datasheet.md) or $(BUILD)/<cell>/datasheet.ci/ (ci)
plots:
	for c in $(CELL); do \
	  $(TCL) flow/plot.tcl $(MODE) $$c $(if $(filter full,$(MODE)),cells/$$c/datasheet,$(BUILD)/$$c/datasheet.ci) || exit 1; done

# refuses (exit 1, naming each) while a binding row or an item of kind release is unmet
release:
	$(TCL) flow/report.tcl release full

# every bench of the run's cells simulated again and compared byte for byte with the results
# make test left (make test itself reduces them again from its own runs: tests/test_repro.tcl)
repro:
	$(TCL) tests/test_repro.tcl -full

clean:
	rm -rf $(BUILD)

flow: $(foreach c,$(CELL),flow-$(c))
variants: $(foreach c,$(CELL),variants-$(c))

# ------------------------------------------------------------------ the rules of one cell
# $(1) the cell. The layouts of the planted faults (each a patch on a copy of the cell's
# sources, tests/plant_layout.tcl) are built once by variants-<cell>, with the result of
# the gate each fault's declaration names (build/<cell>/<gate>/<variant>/); the tests read
# those and run the other gates they check on the same layouts.
define CELLRULES
B_$(1)        := $(BUILD)/$(1)
RUNS_$(1)     := $(call cellinfo,$(1),benchruns)
FAULTS_$(1)   := $(shell $(TCL) flow/cellinfo.tcl $(1) faults)
FGATES_$(1)   := $(shell $(TCL) flow/cellinfo.tcl $(1) faultgates)
SRC_$(1)      := cells/$(1)/cell.tcl cells/$(1)/sizing.tcl cells/$(1)/$(1).sp
LAYSRC_$(1)   := cells/$(1)/layout.tcl cells/$(1)/cell.tcl lib/layout.tcl
PATCHES_$(1)  := $(wildcard tests/cases/$(1)_*.layout.patch)
BENCHSRC_$(1) := flow/sim.tcl $(wildcard cells/$(1)/benches/*)

.PHONY: flow-$(1) variants-$(1)
flow-$(1): $$(B_$(1))/drc/ok/result.tcl $$(B_$(1))/lvs/ok/result.tcl $$(B_$(1))/geom/ok/result.tcl \
      $$(B_$(1))/extract/result.tcl \
      $$(foreach r,$$(RUNS_$(1)),$$(B_$(1))/sim/$$(MODE)/$$(r)/result.tcl)
variants-$(1): $$(foreach v,$$(FAULTS_$(1)),$$(B_$(1))/layout/$$(v)/$(1).gds) \
      $$(foreach g,$$(FGATES_$(1)),$$(B_$(1))/$$(g)/result.tcl)

$$(B_$(1))/netlist/$(1).sim.spice $$(B_$(1))/netlist/$(1).cdl &: $$(SRC_$(1)) $(LIB) flow/netlist.tcl
	$(TCL) flow/netlist.tcl $(1) $$(B_$(1))/netlist

# the cell: its own generator, which draws the cell only
$$(B_$(1))/layout/ok/$(1).gds: $$(LAYSRC_$(1)) $$(SRC_$(1)) $(LIB)
	mkdir -p $$(@D)
	HOVRAT_OUT=$$(abspath $$(@D)) \
	  $(TCL) flow/timed.tcl $(1) layout-ok $$(@D)/magic.log $(MAGIC) cells/$(1)/layout.tcl
	test -s $$@

# a planted layout fault (or its twin): the generator of a copy of the cell's sources with
# the variant's patch applied (tests/plant_layout.tcl, in $(B)/<cell>/planted/<variant>/)
$$(B_$(1))/layout/%/$(1).gds: $$(LAYSRC_$(1)) $$(SRC_$(1)) $(LIB) tests/plant_layout.tcl $$(PATCHES_$(1))
	mkdir -p $$(@D)
	$(TCL) tests/plant_layout.tcl $(1) $$* $$(B_$(1))/planted/$$*/layout
	HOVRAT_OUT=$$(abspath $$(@D)) \
	  $(TCL) flow/timed.tcl $(1) layout-$$* $$(@D)/magic.log $(MAGIC) $$(B_$(1))/planted/$$*/layout/cells/$(1)/layout.tcl
	test -s $$@

$$(B_$(1))/drc/%/result.tcl: $$(B_$(1))/layout/%/$(1).gds flow/drc.tcl $(LIB)
	$$(call GATED,$(TCL) flow/drc.tcl $$< $(1) $$(@D))

$$(B_$(1))/lvs/%/result.tcl: $$(B_$(1))/layout/%/$(1).gds $$(B_$(1))/netlist/$(1).cdl flow/lvs.tcl $(LIB)
	$$(call GATED,$(TCL) flow/lvs.tcl $$< $$(B_$(1))/netlist/$(1).cdl $(1) $$(@D))

# the geometry check reads the sizing (placement, unit sizes): the cell's own, and for a
# planted variant that of its patched copy (a placement patch changes drawing and check alike)
$$(B_$(1))/geom/ok/result.tcl: $$(B_$(1))/layout/ok/$(1).gds flow/geomcheck.tcl flow/gds.tcl $(LIB) $$(SRC_$(1)) $$(LAYSRC_$(1))
	$$(call GATED,$(TCL) flow/geomcheck.tcl $$< $$(@D) $(1))
$$(B_$(1))/geom/%/result.tcl: $$(B_$(1))/layout/%/$(1).gds flow/geomcheck.tcl flow/gds.tcl $(LIB) $$(SRC_$(1)) $$(LAYSRC_$(1)) tests/plant_layout.tcl $$(PATCHES_$(1))
	$(TCL) tests/plant_layout.tcl $(1) $$* $$(B_$(1))/planted/$$*/geom
	$$(call GATED,$(TCL) $$(B_$(1))/planted/$$*/geom/flow/geomcheck.tcl $$< $$(@D) $(1))

# a failing extraction is a recorded gate result; when it wrote no R+C netlist the rc
# benches record that instead of figures (exit 1), and the build goes on. It extracts at
# every RC corner the spec table pairs with the corners the cell's rc runs take
# (<cell>.rc.spice nom, <cell>.rc_<corner>.spice the others)
$$(B_$(1))/extract/result.tcl $$(B_$(1))/extract/$(1).rc.spice &: $$(B_$(1))/layout/ok/$(1).gds \
      flow/extract.tcl $(LIB) $(SPEC) $$(SRC_$(1)) $$(wildcard cells/$(1)/extract_check.sp)
	$$(call GATED,$(TCL) flow/extract.tcl $$< $$(B_$(1))/extract $(1))

$$(B_$(1))/sim/$$(MODE)/%-schematic/result.tcl: $$(B_$(1))/netlist/$(1).sim.spice $$(BENCHSRC_$(1)) $(SPEC) $(LIB)
	$$(call GATED,$(TCL) flow/sim.tcl $(1) $$* schematic $$(MODE) -out $$(@D))
$$(B_$(1))/sim/$$(MODE)/%-rc/result.tcl: $$(B_$(1))/extract/result.tcl $$(BENCHSRC_$(1)) $(SPEC) $(LIB)
	$$(call GATED,$(TCL) flow/sim.tcl $(1) $$* rc $$(MODE) -out $$(@D))
endef
$(foreach c,$(CELLS),$(eval $(call CELLRULES,$(c))))

# a bench that includes another cell's netlist (cell.tcl uses) runs after that netlist is
# made: the schematic by the other cell's netlist step, the R+C by its extraction
define USEDEP
$(BUILD)/$(1)/sim/$(MODE)/$(2)-schematic/result.tcl: $(BUILD)/$(3)/netlist/$(3).sim.spice
$(BUILD)/$(1)/sim/$(MODE)/$(2)-rc/result.tcl: $(BUILD)/$(3)/extract/result.tcl
endef
$(foreach c,$(CELLS),$(foreach d,$(shell $(TCL) flow/cellinfo.tcl $(c) benchuses),\
  $(eval $(call USEDEP,$(c),$(patsubst %-schematic,%,$(patsubst %-rc,%,$(word 1,$(subst :, ,$(d))))),$(word 2,$(subst :, ,$(d)))))))

# a bench that reads another bench's result (cell.tcl reads) runs after it
define BENCHDEP
$(BUILD)/$(1)/sim/$(MODE)/$(2)/result.tcl: $(BUILD)/$(1)/sim/$(MODE)/$(3)/result.tcl
endef
$(foreach c,$(CELLS),$(foreach d,$(shell $(TCL) flow/cellinfo.tcl $(c) benchdeps),\
  $(eval $(call BENCHDEP,$(c),$(word 1,$(subst :, ,$(d))),$(word 2,$(subst :, ,$(d)))))))
