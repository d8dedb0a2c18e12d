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
  compliance and the AGND tolerance it leaves the op-amp block; and the **current path**:
  the array and both dividers in one netlist, one draw per sample for both, whose
  256-code differential transfer gates DNL and INL with no ideal /16 left (bench ipath).
  Its check, bench ipath_check, takes DC operating points of the whole current path at
  transistor and resistor level at codes 0, 7, 8, 15, 16, 127, 128, 239, 240 and 255 (the
  switch gates set per code by `alter`, one operating point per code), the major carries
  among them. The transistor-level transient runs at the major carries 15-16, 127-128 and
  239-240 that the specification's acceptance section asks for do not exist yet (no deck
  runs a transient there): item `run_carries`, printed in the unmet list.

Matching is held at more than one condition: every Monte Carlo bench (the spine's and the
array's mc, the divider's mc, the current path's ipath, and their checks) runs each
condition of the spec table's `mc_conditions` with the same seeds, `{MOS mismatch corner,
resistor mismatch corner, temperature, supply}`: `make` runs six, {tt typ 27 3.3} (the
typical one, the hand analyses'), {ff bcs -40 3.3}, {ss wcs 125 3.3}, {tt typ -40 3.3},
{ss wcs -40 3.3}, {ff bcs 125 3.3}; `make test` the first three (`mc_conditions_ci`). A
row gated on a Monte Carlo figure (usrc_sigma, arr_sigma, arr_dnl, arr_inl, div_sigma,
ipath_dnl, ipath_inl) takes the worst of the conditions; the datasheet names that
condition beside the value and lists every condition's own figure. Measured (ci, 40
samples, schematic): the cold fast corner is the worst for the MOS figures (array INL
0.317 LSB at tt 27 C, 0.362 at ff -40 C, 0.257 at ss 125 C; the current path's 0.315 /
0.361 / 0.255 against 0.48), the resistor corners barely move the divider's sigma. The
spine's pair sigma needs more than 40 samples to be told from its limit at ff -40 C
(0.594 % at 200 samples against 0.68 %): `make test` runs it at 200
(`mc_samples_ci_cells`). On the R+C netlists `make test` leaves {ss wcs 125 3.3} out
(`mc_skip_rc_ci`, for CI's time: the mildest condition for every MOS figure, though the
worst, by about 1 %, for the divider's sigma); the unmet list names every row that
condition did not run for, and `make` runs it.

The DAC rows of the specification stay in the unmet list until their blocks exist (switch
drivers, op-amp, bias block); so do the bias block's rows (the UCAS window the array's
benches ran at) and the op-amp's AGND row (the tolerance the divider leaves it). Beside
the rows the list holds the items of the specification not built yet (section items of
`spec/spec.tcl`): the blocks and cells (bandgap, V-I converter, bias block, op-amp with
CMFB, R_F, decoder, switch drivers, the assembled DAC, R_0 trim, test mux, pads, tile),
the measurement plan, the tile's views, the planted fault R_F drawn in rsil instead of
rppd (no cell draws R_F yet) and the transients at the major carries (`run_carries`);
the next release's items (the 10-bit 6+4 option, the sky130 port of the bias chain) are
printed apart.

## Two commands, on a fresh machine

    make          # the main job: every step of every cell, full corner set (5 corners x
                  # 3 temperatures x 3 supplies), 400 Monte Carlo samples at six Monte
                  # Carlo conditions; writes
                  # cells/<cell>/datasheet.md (with the PNG plots a cell declares, in
                  # cells/<cell>/datasheet/), prints the unmet list and fails when a
                  # binding row of a built cell misses
    make test     # the short forms (corners tt ss ff, 40 samples (the spine 200), three
                  # Monte Carlo conditions), the planted faults and
                  # the tests, among them the gates of every built cell on the results just
                  # produced; prints `N passed, N failed`, then the unmet list

`make CELL=x` and `make test CELL=x` take one cell (every folder `cells/<cell>/` with a
`cell.tcl` declaration is a cell; the flow names none; `CELL="x y"` takes several): the
flow steps of that cell (and the netlists and extractions of the cells its benches
include, cell.tcl `uses`: idiv's current-path benches include usrc_array's), then the
tests that need only the cells of the run. Each `tests/test_*.tcl` names on its first
line the cells it needs (`# cells: usrc_mini`, or `each` for the tests run over the cells
of the run, or `none`); `tests/run.tcl` names the test files it leaves out, and the unmet
list marks the rows of the cells left out `cell not in this run`. A name that is not a
cell stops make with an error naming it.

`make test`'s reproducibility test (`tests/test_repro.tcl`) reduces every bench again from
the flow's own ngspice runs and compares figures, worst cases, samples, plots and
datasheets byte for byte; that a Monte Carlo sample re-run alone by its seed repeats its
draw is checked by the sample re-runs of `tests/test_benches.tcl` and `test_mut_*`.
`make repro` simulates every bench of the run's cells again and compares the same (about
as long as the benches of `make test` themselves).

Both set up what they need (run folders under `build/`, a `.spiceinit` in each ngspice
run folder). `.ci/run` also installs the Debian packages it uses (tcl, tcllib, make,
gnuplot-nox) before calling `make test`; it passes with an empty HOME.

## The kit and the tools

- The kit is expected at `$PDK_ROOT/ihp-sg13g2` (IHP SG13G2 0.3.0 was used). `$PDK` is
  not read (it may name another kit); the Makefile exports `PDK=ihp-sg13g2` for the kit's
  own scripts. Without the kit (PDK_ROOT unset, or no `ihp-sg13g2` folder there), or with
  another one there, every entry point (`make`, `make test`, `.ci/run`) stops before any
  flow step with a line starting `nokit:` and exit 2. Exit 2 is what every error of the
  flow (a missing kit, tool or input) gives, and make's own status for any failed recipe,
  a failed test included: the `nokit:` line tells the two apart.
- Tools as found on PATH: magic 8.3, netgen 1.5, KLayout 0.30 with `$PYTHON_EXE` holding
  the `klayout` module (for the kit's `run_drc.py` / `run_lvs.py`), ngspice 45 with OSDI,
  tclsh 8.6, gnuplot 6 (the datasheet plots, terminal pngcairo), and `setarch` and
  `mktemp` (util-linux, coreutils) for Magic's repeatable runs (below), `patch` (the
  planted layout faults, patches on copies: `tests/plant_layout.tcl`). A missing one is
  named on a line starting `missing tool:`, and the entry points stop the same way (exit 2).

## The tree

| where | what |
|---|---|
| `spec/spec.tcl` | the specification table: every row and every condition (corners, temperatures, supplies, Monte Carlo counts and seed base, netlists), and the items the specification asks for that are not figures (blocks and cells, planted faults, acceptance runs, views, the next release's items), each with the checkable criteria that make it done |
| `cells/<cell>/` | `cell.tcl` (what the flow needs of the cell, in one small file: pins, benches and the netlists each runs on, plots, layout variants with the gate that must catch each planted fault and its just-inside twin, geometry and extraction checks), `sizing.tcl` (hand analysis and sizing), `<cell>.sp` (the one source netlist), `layout.tcl` (Magic; it draws the cell only: each planted layout fault is a patch in `tests/cases/` that `tests/plant_layout.tcl` applies to a copy of the sources), `extract_check.sp`, `benches/` (ngspice decks), `plots/` (gnuplot), `datasheet.md` and `datasheet/` (generated by `make`); cells now: `usrc_mini`, `usrc_array`, `idiv` |
| `lib/layout.tcl` | the shared Magic Tcl drawing library (rectangles, via stacks, pins on the cell edge, kit device placement, dummies, substrate rings) |
| `lib/hovrat.tcl` | the glue library: kit and tool checks (and the kit's MOS and rppd model figures the hand analyses use), the netlist generator (simulation and CDL forms from one source), the spec reader, verdicts, result files, the unmet list |
| `lib/plots.tcl` | what the cells' datasheet plots share (readers of the Monte Carlo files, number formats, the worst-sample DNL/INL plot) |
| `flow/` | the steps, one flow for every cell (no cell named): `netlist.tcl`, `drc.tcl`, `lvs.tcl` (the kit's LVS deck, which matches pins by name only, and the CDL's `.subckt` port order and the layout's top-level pins held against the cell's declared pins), `geomcheck.tcl` (with `gds.tcl`, a GDS reader), `extract.tcl`, `sim.tcl`, `report.tcl` (unmet list, gates, datasheet, times, release check), `plot.tcl` (the datasheet plots a cell declares, gnuplot), `cellinfo.tcl` (a cell's declaration for the Makefile) |
| `tests/` | `run.tcl` runs every `test_*.tcl` whose cells (its first line, `# cells:`) are in the run; `agree_*.tcl` (each figure against its independent check), `consist.tcl` (what ran against the spec) and `mutlib.tcl` (mutated copies of the benches) are shared by the tests and the mutation proofs `test_mut_*.tcl`; `cases/` holds the generated inputs (planted-fault netlists, each written by `plant_netlist` of `testlib.tcl`: its first lines say it is a deliberate test fault, what was changed and which tests use it, never that it is the cell's netlist; the planted layout faults and their twins, `<cell>_<variant>.layout.patch`, each a patch of the cell's `layout.tcl` or `sizing.tcl` with the same first lines, applied to a copy by `plant_layout.tcl`; the planted faults of `flow/extract.tcl` as patches `extract_*.patch`, applied to a copy by `test_mut_rc_wire.tcl`; the malformed-table and malformed-netlist cases, written out to `build/tests/cases` at run time), `rcwire.tcl` what the wiring-resistance checks share (their own Magic run, netlist reading, patch applier), `gdswrite.tcl` the small GDSII writer of the geometry tests' synthetic layouts, `fixtures/` files taken from elsewhere |
| `docs/` | `flow.md` (steps and the result format), `rules.md` (the rules every engineer works under) |

Everything a run writes goes to `build/` (ignored): GDS, logs, waveforms, extraction
output and reports databases are never committed.

## Gates and the unmet list

Every binding row of a built cell (a folder in `cells/` with a `cell.tcl`, now `usrc_mini`,
`usrc_array` and `idiv`) is a gate of every run that takes the cell: `make test` holds the results it just produced against the spec table and a miss, or a figure
that was not produced, fails it by name (`tests/test_gates.tcl`). Sign-off steps (DRC with
antenna rules, LVS, geometry, R+C extraction) record a failure as a gate result and the
build goes on; only a missing tool, kit or input stops it.

`make unmet` (and `make test` after the tests, and CI) prints the unmet list, the count
first. It holds rows and items:

- every binding row not yet measured or not met: a row of a built cell of the run there is
  marked GATE MISSED and fails `make test` (a row of a cell left out by `CELL=x`: `cell not
  in this run`), so a green CI lists only the rows of blocks not built yet (now the six DAC rows, the two bias-block rows and the op-amp's AGND row);
- every item of the specification not done (`spec/spec.tcl`, section items): each names
  the concrete things that make it done (a cell folder, a declared layout variant and its
  gate's verdict, a planted netlist in `tests/cases/`, a bench that ran with its rows met,
  a file) and the list prints which are missing; now the blocks not built, the
  measurement plan and views, the planted fault R_F in rsil and the transients at the
  major carries;
- apart, the next release's items (printed, blocking nothing now).

No release is cut while the list holds a row or an item of this release: `make release`
refuses and names every blocker.

## Post-layout corners

Every post-layout (R+C) figure runs at an RC corner of the kit's Magic extraction
(`ngspice()` nom and its variants hrhc, lrhc, hrlc, lrlc: high/low wire and via R,
high/low C) paired with its device or resistor corner by the spec table (conditions
`rc_pairs`, `rc_res_pairs`, `mc_rc_corner`): tt, typ and the Monte Carlo runs at nom,
every other corner (ss, ff, sf, fs; bcs, wcs) at hrhc. Each cell is extracted once per
RC corner its post-layout runs take (now nom and hrhc), the datasheet names the RC
corner of each post-layout worst case, and `tests/test_consistency.tcl` compares the
corner pairs that ran with the spec's. What this leaves out, plainly:

- lrhc, hrlc and lrlc are never run. Every post-layout figure is DC, so C does not enter
  it, and its wiring part grows with the wire R: the schematic (R = 0) and hrhc bound it
  from both sides for a figure linear in that R (the spec's comment says why each pairing
  is the worst). The low-R corner is thus exercised only through that bound, not
  measured.
- tt and typ run at nom only (the typical rows must be typical); a worst case that
  needed high R at tt would not be seen.
- Magic's extraction has no temperature: the wire R is the same at -40 and 125 C.

### The wiring resistance of the R+C netlists

The post-layout part of every figure comes from the wire R (and the poly-contact R of
the resistor heads) in the R+C netlists, so that R is held three ways, each tight enough
that a factor of 2, a wrong unit or the wrong Magic style fails:

- the extraction gate (`flow/extract.tcl`, `ext::r_held`): every RC corner's R+C netlist
  must carry exactly the R elements of Magic's own netlist of the same run, node for node,
  value for value (figures `r_elements_magic`, `r_total_magic`; detail `r_not_magic`):
  the rewrite and the capacitor merge may not touch an R;
- `tests/test_rc_wire_r.tcl`, per cell of the run: every extracted netlist the rc benches'
  decks under `build/<cell>/sim/ci/` included (the array's netlist in the divider's
  current-path benches too) against Magic run by the test itself (its own script, the
  style taken from the RC corner's name) on the signed-off GDS: R count within 1 %, R sum
  within 2 % (Magic's network moves about 0.3 % from run to run). Known answer, usrc_mini:
  nom 1324 R, 9160.95 ohm; hrhc 1324 R, 11826.4 ohm. It also runs each cell's extraction
  check deck (`extract_check.sp`, nom) on the netlist the benches used and on one the test
  builds from Magic's own, and holds the wiring part (R+C less schematic) of every
  declared figure within 15 % (measured: within 0.5 %, the divider's two step figures
  within 5 %; halving the R moves it by 45 to 78 %);
- `tests/test_rc_wire_route.tcl`: a synthetic GDS with 100 squares of Metal1 and of Metal2
  between pins, through the flow's own extraction procs at nom and hrhc, against the
  kit's sheet resistance (its Magic extract tech) x squares within 2 % (measured: exact,
  11.000 / 8.800 ohm at nom, 13.500 / 10.300 at hrhc).

`tests/test_mut_rc_wire.tcl` proves them with planted faults of `flow/extract.tcl`
(patches `tests/cases/extract_*.patch` applied to a copy): R halved in the rewrite, in
the merge, at one RC corner alone, R written with the unit m, nom extracted with style
ngspice(lrlc); each check fails on the faults it must see and on those RC corners alone,
and passes on the file as it is. Cost: `test_rc_wire_r` about 27 s on two cores for the
three cells (Magic's own runs, nom and hrhc: usrc_mini 1.4 s, idiv 4.8 s, usrc_array 9 s
each; the check decks 9 s), `test_mut_rc_wire` about 22 s, `test_rc_wire_route` 1 s.
What they leave out, plainly:

- Magic is the reference: they show that the benches run on Magic's wiring R for the
  same GDS and RC corner, not that Magic's or the kit's numbers are right. The known
  route holds straight Metal1 and Metal2 only; vias, contacts, diffusion, poly, the
  resistor heads and bends are Magic's alone. The test's Magic runs use the kit's
  magicrc and tech and the flow's list of resistor cells to flatten on read
  (`hovrat::flat_on_read`: without it the resistors vanish and the device check fails).
- No capacitance is held (every post-layout figure is DC).
- The count and sum tolerances let a slip through that moves a few elements by less
  than 2 % of the sum; the gate holds every element, but only against Magic's output of
  the same run.
- The wiring part of a figure is held on the extraction check decks at nom only; every
  other post-layout figure (the benches', at nom and hrhc) is held through its netlist.
  `make`'s runs (`sim/full`) are not scanned.
- A changed `extresist tolerance` (0.01 to 1e6) moved neither usrc_mini's nor idiv's
  network beyond Magic's run-to-run spread: no check can or needs to see it.

## Packages

The glue is plain Tcl 8.6 (`tclsh`); `.ci/run` makes sure Debian's `tcl`, `tcllib`, `make`,
`gnuplot-nox` (the datasheet plots), `util-linux` (setarch) and `patch` (the planted
patches) are there (apt-get, only when missing). The EDA
tools and the kit are used where the machine has them; no package is fetched at run time.

## What a run costs (measured December 2026)

- `.ci/run` on a fresh clone pinned to 2 cores (taskset), empty HOME, three cells, three
  Monte Carlo conditions, RC corners nom and hrhc: 2275 s (37.9 min), 3171 passed, 0
  failed, the five cases passed, within its 45-minute budget (another run used three other
  cores of the machine for its first 20 minutes). This host's speed varies: two earlier
  runs of a smaller suite took 51.8 and 64.9 min here (the same test 257 s in one, 405 s in
  the other), so the margin is not wide. The largest parts: the flow, most of it the
  array's benches on the R+C netlist (rout_check 285 s, rout 282 s, dc 217 s, mc_check
  205 s, whose two 256-code transistor sweeps on R+C dominate); the tests
  (`test_mut_array_dc` 178 s, `test_mut_array_mc` 101 s, `test_mut_ipath` 96 s,
  `test_mut_idiv` 67 s, `test_array_faults` 62 s, `test_drc_lvs` 57 s); the five cases
  about 5 min. The checks of the wiring resistance add about 40 s (`test_rc_wire_r` 23 s,
  `test_mut_rc_wire` 17 s), the DRC rule groups 32 s (`test_drc_groups`), the planted
  layout patches 24 s (`test_plant_layout`).
- `make` (full: 5 corners, six Monte Carlo conditions at 400 samples on both netlists)
  after `make test`, with 4 jobs on a busy 8-core machine: about 105 min, most of it the
  Monte Carlo benches on the R+C netlists (the array's mc on rc 1687 s, the current
  path's ipath on rc about an hour).
- The RC corners add one Magic extraction per cell (hrhc beside nom) and no simulation
  (every rc job runs on the netlist of its RC corner).
- The array's sign-off on 2 cores: KLayout DRC (the kit's full deck with its antenna
  rules, one thread) 14 s, LVS 3.5 s, Magic R+C extraction (nom) with its DC check 30 s, geometry check
  3.2 s; the spine's: 14 s, 3.8 s, 1.5 s, 0.4 s; the divider's: 21 s, 3.5 s, 4.1 s,
  1.3 s (its layout 1.5 s a variant).
- The DRC gate's rule groups and shape plants (`tests/test_drc_groups.tcl`, usrc_mini):
  four KLayout runs, two at once, and 34 verdicts on copies of the ok run's log and report,
  42 s (70 s of CPU) on the shared 8-core machine, where one DRC run took 16 s (usrc_mini),
  19.5 s (usrc_array), 20 s (idiv). The shapes run on usrc_mini alone: every cell's own run
  holds that the off-grid and angle groups ran, and three cells would add about 2 min.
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
schematic columns do not depend on them. The committed datasheets were written by `make`
with the staged extraction (magic 8.3.629, glibc 2.41, x86_64); `make` reproduces them byte
for byte where the Magic build, the C library and the kit path are those of the machine
that wrote them. A second full `make` on a fresh clone was not run to show it (about two
hours here); `make test` shows it for its own short form (`tests/test_repro.tcl`) and the
extraction for its part (`tests/test_extract_repeat.tcl`, the case c-extract-repeat).

A "singular matrix" warning in an ngspice log fails the bench unless ngspice recovered from
it by gmin or source stepping (its transient-op fallback gives a wrong answer on a floating
node, so it is not accepted: `tests/test_sim_log.tcl`).
