# Hovrat

A shuttle-ready 8-bit fully differential current-steering DAC test tile on the open IHP
SG13G2 kit, 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim), for a
university sensor group that must trust it for matching. Segmented as in the reference
thesis: 4-bit unary MSB half (15 unit sources of 8 uA = 16 LSB behind a thermometer
decoder), 4-bit binary LSB half through a symmetric 15:1 rppd current divider, a fully
differential op-amp with CMFB and R_F ~15.7 kOhm (2 V per output); I_REF 16 uA from a
bandgap and V-I converter; a tile with a 3-bit R_0 trim, an analog test mux and sg13g2_io
pads.

What exists now:

- `cells/usrc_mini`, the **spine**: two unary unit sources A and B on a 2x2 common
  centroid with their diode-connected reference, a complete dummy ring, cascodes and
  switch pairs, taken from spec row to post-layout figure, every sign-off step a gate. It
  stays as the smallest regression cell.
- `cells/usrc_array`, the DAC core's **unit-source array**: all 30 unit sources (15 unary
  units of 8 uA, the binary bits of 8 + 4 + 2 + 1 units that feed the 15:1 divider) and
  the 2-unit diode-connected reference, each unit in two halves on one 8 x 8 common
  centroid with a complete dummy ring, the unary units placed and numbered in a switching
  order chosen against gradients, cascodes and one switch pair per unary unit and per bit
  outside the array, pins on the cell edge. Its Monte Carlo assembles the 256-code
  transfer from the transistor-level unit currents of every sample (binary half through an
  ideal /16, ideal transimpedance) and gates the array's share of DNL and INL.
- `cells/idiv`, the **15:1 divider pair** of the binary half: per side R_o = 15 unit
  rppd in series to the summing node and R_a = 4 strings of 4 to AGND, 62 identical units
  interdigitated P/N on 2 rows of 31 between end dummies, mirror-symmetric about the
  centre column, pins on the cell edge. Its benches gate the ratio as the DAC sees it
  (the 15 binary units moved between DP and DN) over the resistor corners and
  temperatures, its Monte Carlo sigma, the drop that keeps the binary sources in
  compliance and the AGND tolerance it leaves the op-amp issue; and the **current path**:
  the array and both dividers in one netlist, one draw per sample for both, whose
  256-code differential transfer gates DNL and INL with no ideal /16 left (bench ipath,
  checked at transistor level at the major carries).

The DAC rows of the brief stay in the unmet list until their blocks exist (switch
drivers, op-amp, bias block); so do the bias block's rows (the UCAS window the array's
benches ran at) and the op-amp's AGND row (the tolerance the divider leaves it).

## Two commands, on a fresh machine

    make          # the main job: every step of every cell, full corner set (5 corners x
                  # 3 temperatures x 3 supplies), 400 Monte Carlo samples; writes
                  # cells/<cell>/datasheet.md (with the PNG plots a cell declares, in
                  # cells/<cell>/datasheet/), prints the unmet list and fails when a
                  # binding row of a built cell misses
    make test     # the short forms (corners tt ss ff, 40 samples), the planted faults and
                  # the tests, among them the gates of every built cell on the results just
                  # produced; ends with `N passed, N failed`

`make CELL=x` and `make test CELL=x` take one cell (every folder `cells/<cell>/` with a
`cell.tcl` declaration is a cell; the flow names none).

Both set up what they need (run folders under `build/`, a `.spiceinit` in each ngspice
run folder). `.ci/run` also installs the Debian packages it uses (tcl, tcllib, make,
gnuplot-nox) before calling `make test`; it passes with an empty HOME.

## The kit and the tools

- The kit is expected at `$PDK_ROOT/ihp-sg13g2` (IHP SG13G2 0.3.0 was used). `$PDK` is
  not read (it may name another kit); the Makefile exports `PDK=ihp-sg13g2` for the kit's
  own scripts. Without the kit, or with another one there, every entry point stops with a
  message starting `nokit:` and exit 1 (`make`, `make test`, `.ci/run`).
- Tools as found on PATH: magic 8.3, netgen 1.5, KLayout 0.30 with `$PYTHON_EXE` holding
  the `klayout` module (for the kit's `run_drc.py` / `run_lvs.py`), ngspice 45 with OSDI,
  tclsh 8.6, gnuplot 6 (the datasheet plots, terminal pngcairo), and `setarch` and
  `mktemp` (util-linux, coreutils) for Magic's repeatable runs (below). A missing one is
  named (`missing tool: ...`).

## The tree

| where | what |
|---|---|
| `spec/spec.tcl` | the specification table: every row and every condition (corners, temperatures, supplies, Monte Carlo counts and seed base, netlists) |
| `cells/<cell>/` | `cell.tcl` (what the flow needs of the cell, in one small file: pins, benches and the netlists each runs on, plots, layout variants with the gate that must catch each planted fault and its just-inside twin, geometry and extraction checks), `sizing.tcl` (hand analysis and sizing), `<cell>.sp` (the one source netlist), `layout.tcl` (Magic), `extract_check.sp`, `benches/` (ngspice decks), `plots/` (gnuplot), `datasheet.md` and `datasheet/` (generated by `make`); cells now: `usrc_mini`, `usrc_array`, `idiv` |
| `lib/layout.tcl` | the shared Magic Tcl drawing library (rectangles, via stacks, pins on the cell edge, kit device placement, dummies, substrate rings) |
| `lib/hovrat.tcl` | the glue library: kit and tool checks (and the kit's MOS and rppd model figures the hand analyses use), the netlist generator (simulation and CDL forms from one source), the spec reader, verdicts, result files, the unmet list |
| `lib/plots.tcl` | what the cells' datasheet plots share (readers of the Monte Carlo files, number formats, the worst-sample DNL/INL plot) |
| `flow/` | the steps, one flow for every cell (no cell named): `netlist.tcl`, `drc.tcl`, `lvs.tcl`, `geomcheck.tcl` (with `gds.tcl`, a GDS reader), `extract.tcl`, `sim.tcl`, `report.tcl` (unmet list, gates, datasheet, times, release check), `plot.tcl` (the datasheet plots a cell declares, gnuplot), `cellinfo.tcl` (a cell's declaration for the Makefile) |
| `tests/` | `run.tcl` runs every `test_*.tcl`; `agree_*.tcl` (each figure against its independent check), `consist.tcl` (what ran against the spec) and `mutlib.tcl` (mutated copies of the benches) are shared by the tests and the mutation proofs `test_mut_*.tcl`; `cases/` holds the generated inputs (planted-fault netlists, the malformed-table and malformed-netlist cases, written out to `build/tests/cases` at run time), `gdswrite.tcl` the small GDSII writer of the geometry tests' synthetic layouts, `fixtures/` files taken from elsewhere |
| `docs/` | `flow.md` (steps and the result format), `rules.md` (the rules every engineer works under) |

Everything a run writes goes to `build/` (ignored): GDS, logs, waveforms, extraction
output and reports databases are never committed.

## Gates and the unmet list

Every binding row of a built cell (a folder in `cells/`, now `usrc_mini`, `usrc_array` and
`idiv`) is a gate: `make test` holds the results it just produced against the spec table and a miss, or a figure
that was not produced, fails it by name (`tests/test_gates.tcl`). Sign-off steps (DRC with
antenna rules, LVS, geometry, R+C extraction) record a failure as a gate result and the
build goes on; only a missing tool, kit or input stops it.

`make unmet` (and CI) prints every binding row not yet measured or not met: a row of a
built cell there is marked GATE MISSED and fails `make test`, so a green CI lists only the
rows of blocks not built yet (now the six DAC rows, the two bias-block rows and the
op-amp's AGND row). No release is cut while the list holds a row (`make release`
refuses).

## Packages

The glue is plain Tcl 8.6 (`tclsh`); `.ci/run` makes sure Debian's `tcl`, `tcllib`, `make`
and `gnuplot-nox` (the datasheet plots) are there (apt-get, only when missing). The EDA
tools and the kit are used where the machine has them; no package is fetched at run time.

## What a run costs (measured December 2026)

- `.ci/run` on a fresh clone pinned to 2 cores (taskset), three cells: about 2100 s
  (35 min; the run before the array's rout fix: 2106 s, 2080 passed, 1 failed). The
  largest parts: `test_repro` (680 s: every bench of every cell again), the array's rc
  benches (rout and rout_check about 240 s each), `test_mut_array_dc` (127 s), idiv's
  dc_check on rc (67 s: a transient per resistor corner) and ipath on rc (40 s).
- `make test` on 8 cores from a clean `build/`: about 20 min; `make` (full: 5 corners,
  400 Monte Carlo samples) after it: about 10 min.
- The array's sign-off on 2 cores: KLayout DRC (main, extra and antenna rules, one
  thread) 14 s, LVS 3.5 s, Magic R+C extraction with its DC check 30 s, geometry check
  3.2 s; the spine's: 14 s, 3.8 s, 1.5 s, 0.4 s; the divider's: 21 s, 3.5 s, 4.1 s,
  1.3 s (its layout 1.5 s a variant).
- One Monte Carlo sample of the whole array (one op, 193 devices, one thread): 0.32 s on
  the schematic, 0.59 s on the R+C netlist (5870 equations); a full 256-code transistor
  sweep of one sample: 5.3 s and 55 s (17 and 94 samples' worth). One sample of the
  current path (array and both dividers, two ops): 0.43 s on the schematic, 0.9 to 1.2 s
  on R+C (2.7 s on the busy 2-core CI machine); one sample of the dividers alone 0.15 s
  on R+C.

Step times of a run are in `build/<cell>/times.<mode>.md` (never in the datasheet, which
must be byte-identical for the same seeds).

## Repeatability: what the byte-identical datasheet depends on

The same sources and seeds give the same datasheet byte for byte. The simulations are
repeatable by their seeds; the layout step writes the same GDS every run. Magic's R+C extraction
(`extresist`) is not repeatable by itself: it orders the nodes and resistors of its network
by their memory addresses, so one GDS gave a different network from run to run (idiv 5533
to 5543 resistors, the array 7227 to 7237), and the post-layout figures moved in their
sixth digit (one such netlist even stopped the array's rout bench with a singular matrix).
The flow therefore runs Magic staged (`hovrat::magic_batch`, for the R+C extraction and the
geometry check): without address randomisation (`setarch -R`), in a fixed minimal
environment (`env -i`: PATH, PDK_ROOT, PDK and HOME the run folder), in a fresh folder of
fixed name length (`/tmp/hvx.XXXXXXXX`) holding the GDS under a fixed name, every path
relative. The capacitors the flow merges into the R+C netlist are written in a sorted
order. Then the netlist is byte-identical whatever folder, path or environment `make` runs
from (`tests/test_extract_repeat.tcl`).

What it still depends on: the same Magic build, the same kit path (`$PDK_ROOT`: its length
enters Magic's memory layout) and the same C library (its allocator). With another of
these the extraction is equally valid but may be another network, and the post-layout
columns of the datasheets may differ from the committed ones in their last digits; the
schematic columns do not depend on them. The committed datasheets were written with
magic 8.3.629 and glibc 2.41 on x86_64, before Magic ran staged: their post-layout columns
come from one of the networks the unstaged extraction gave, so the first `make` with the
staged extraction may change them in their last digits (the schematic columns stay). Once
written by it and committed, `make` reproduces them byte for byte where the Magic build,
the C library and the kit path are those of the machine that wrote them.

A "singular matrix" warning in an ngspice log fails the bench unless ngspice recovered from
it by gmin or source stepping (its transient-op fallback gives a wrong answer on a floating
node, so it is not accepted: `tests/test_sim_log.tcl`).
