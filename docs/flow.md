# The flow: steps, files and the result format

Everything a step writes goes below `build/` (ignored; `make BUILD=dir` moves it, and
`$HOVRAT_BUILD` tells the scripts). `B = build/<cell>`.

One flow serves every cell: a cell is a folder `cells/<cell>/` that declares what the flow
needs in one small Tcl file, `cell.tcl` (proc `<cell>::cell`): pins in order, its benches
with the netlists each runs on (`benches {dc {schematic rc} ...}`), which bench reads
another's result (`reads`), its plots, the deck elements its conditions are read from,
what the geometry check and the extraction check need, and its layout variants (the cell
`ok`, each planted fault with the gate that must catch it and its just-inside twin:
`variants {name {patch .. gate .. verdict .. rule .. twin .. what ..}}`, read through
`hovrat::variant`). Besides it: its sizing in `sizing.tcl` (proc
`<cell>::sizing`), its source netlist `<cell>.sp`, layout `layout.tcl` (on the shared
drawing library `lib/layout.tcl`) and benches in `benches/`. `lib/hovrat.tcl`
(`hovrat::cell`, `hovrat::variant`, `hovrat::cell_sizing`) reads them; the Makefile reads
the declaration through `flow/cellinfo.tcl`; no flow script, library and no Makefile line
names a cell. `make CELL=x` and `make test CELL=x` run one cell (`CELL="x y"` several):
its flow steps (and the netlists and extractions of the cells its benches include,
cell.tcl `uses`), then the tests of that cell alone. Each `tests/test_*.tcl` says on its
first line which cells it needs: `# cells: <cell> ...` (run when all are in the run),
`# cells: each` (run always, over the run's cells: `hovrat::run_cells`, which reads
`$HOVRAT_CELLS`, exported by the Makefile from CELL) or `# cells: none` (needs no cell's
results); `tests/run.tcl` names the files it leaves out, and a file without the line
fails. Adding a cell is adding a folder.

The cells now: `usrc_mini` (the spine: two unary units and the reference on a 2x2 common
centroid, the smallest regression cell), `usrc_array` (the DAC core's unit-source
array: 15 unary units, the binary bits of 8 + 4 + 2 + 1 units and the 2-unit reference,
each unit in two halves on one 8 x 8 common centroid in a ring of 36 dummies, cascodes and
switch pairs outside, pins on the cell edge on a 0.5 um grid) and `idiv` (the two 15:1
rppd current dividers of the binary half: per divider R_o = 15 units in series to the
summing node, R_a = 4 strings of 4 to AGND, 62 units of one rppd on 2 x 31 places between
end dummies, mirror-symmetric about the centre column, P and N interdigitated; its
benches also run the whole current path, the array and both dividers in one netlist).

Besides the keys above a cell may declare (idiv does):

- `uses {bench {cell ..} ..}`: the other cells whose netlist of the same kind (schematic
  or rc) a bench's decks include; the Makefile makes them first (the other cell's netlist
  step, or its extraction for rc: `flow/cellinfo.tcl <cell> benchuses`), `flow/sim.tcl`
  hands them to the bench as ctx `uses` and records them as `uses_files`; an rc netlist
  missing because that cell's extraction gate failed is recorded like the cell's own
  (`upstream_failed`).
- `runs {bench {set corners|mc models {mos res} supply 0|1 ?nominal 1?} ..}`: what a
  bench runs: the corner loop or the Monte Carlo conditions, the model families of its
  decks (cornerMOShv.lib `mos_<c>`, cornerRES.lib `res_<c>`; a resistor-only bench loops
  condition `res_corners`), whether it has a supply
  (a resistor network has none: its records print no vdd and read back supplies `none`)
  and whether an mc-set bench also runs the nominal sections. Without `runs`: mc* benches
  at the Monte Carlo conditions, the others over the corners, MOS models, a supply.
- A Monte Carlo bench (set mc) runs every condition of the spec's `mc_conditions` (mode
  ci: `mc_conditions_ci`; on the R+C netlist less `mc_skip_rc_ci`), each `{mos res temp
  supply}` cut to its model families and supply (`hovrat::mc_bench_conditions`), the
  same seeds at each. `flow/sim.tcl` builds each condition's jobs with the bench's own
  `jobs` (ctx cond `mc_corner`, `mc_res_corner`, `mc_temp`, `mc_supply` of that
  condition), runs them in one pool (run folders `run/<label>-<job>/`), reduces each
  condition alone into `B/sim/<mode>/<label>/<bench>-<netlist>/` (result.tcl and the
  bench's files; a check finds the bench it checks beside it, in the same condition's
  folder) and writes `B/sim/<mode>/<bench>-<netlist>/result.tcl` with each figure the
  worst of the conditions (a gated figure by its row's side, others the largest
  magnitude; ties keep the earlier condition), `where` naming it (`mc_condition`),
  detail `mc_conditions` (each condition's label, folder, figures), `worst_condition`,
  and the detail (files) of the condition where the bench's first gated figure is worst
  (`detail_condition`); conditions `mc_conditions` lists what each condition read back.
  `-mc LABEL|typical` runs one condition alone (the planted-fault tests tuned at the
  typical one). Samples: `mc_samples_full`, `mc_samples_ci`, or a cell's own count in
  mode ci (`mc_samples_ci_cells`, `hovrat::samples_of`).
  `tests/consist.tcl` reads the same declaration to say which sections, corners,
  temperatures and supplies a bench must have run.
- deck token `{{RESLIB}}` (cornerRES.lib) beside `{{MODELLIB}}` (cornerMOShv.lib).

Shared bench code stays on one side of the independence line: what the figures' benches
share with each other (the array's switch devices found by gate pin, the device-current
lets) is in `cells/usrc_array/benches/common.tcl` (`::hbench::arr`, used by the array's
mc and idiv's ipath); what the checks share (readers of the benches' files, gate states
per code, the clock) in `cells/usrc_array/benches/check_common.tcl` (`::hbench::chk`,
sourced by the checks only, never by a bench); the Monte Carlo sample-loop clock is
`hsim::loop_seconds`. The plots of both cells share `lib/plots.tcl`.
- a spec condition `<name>_ci` is `<name>`'s value in mode ci (`res_corners_ci`).

`lib/layout.tcl` (namespace `lay`, Magic Tcl) holds the drawing primitives every layout
uses: rectangles, via stacks Metal1..Metal5, pins (on the cell edge, snapped to the
grid), kit device placement (`magic::gencell`, box checked, terminal geometry recorded),
dummy wiring, p+ rings and ties, the array's scan-order naming, cell open and write.
Every parameter is checked before anything is drawn.

| step | script | input | output |
|---|---|---|---|
| netlist | `flow/netlist.tcl` (`hovrat::netlist`) | `cells/<cell>/<cell>.sp`, `sizing.tcl` | `B/netlist/<cell>.sim.spice`, `B/netlist/<cell>.cdl` |
| layout | `cells/<cell>/layout.tcl` (Magic, batch, `lib/layout.tcl`); a planted variant: that of its patched copy (`tests/plant_layout.tcl`) | `sizing.tcl`; the variant's patch | `B/layout/<variant>/<cell>.gds` |
| drc | `flow/drc.tcl` | GDS | `B/drc/<variant>/result.tcl` |
| lvs | `flow/lvs.tcl` (the kit deck; the ports against `cell.tcl` pins) | GDS + CDL | `B/lvs/<variant>/result.tcl` |
| geometry | `flow/geomcheck.tcl` (reads GDS in Tcl, its own Magic extraction for the nets) | GDS + sizing | `B/geom/<variant>/result.tcl` |
| extract | `flow/extract.tcl` (Magic R+C at each RC corner the cell's rc runs take; DC check with the cell's `extract_check.sp` on nom) | the cell's GDS (ok) | `B/extract/result.tcl`, `B/extract/<cell>.rc.spice` (nom), `B/extract/<cell>.rc_<corner>.spice` |
| benches | `flow/sim.tcl <cell> <bench> ...` + `cells/<cell>/benches/*.tcl` | sim netlist or RC netlist | `B/sim/<mode>/<bench>-<netlist>/result.tcl` |
| datasheet | `flow/report.tcl datasheet` | `spec/spec.tcl` + all result.tcl, the plot records, `cells/<cell>/datasheet_notes.tcl` | `cells/<cell>/datasheet.md` (make), `B/datasheet.ci.md` (make test) |
| plots | `flow/plot.tcl <mode> <cell> <pngdir>` + `cells/<cell>/plots/<name>.tcl` (gnuplot) | the result files each plot names | `B/plots/<mode>/<name>/` (data, script, record `result.tcl`), PNG in `cells/<cell>/datasheet/` (make) or `B/datasheet.ci/` (make test) |
| times | `flow/report.tcl times` | all result.tcl | `B/times.<mode>.md` (a record, never in the datasheet) |
| gates | `flow/report.tcl gates`, `tests/test_gates.tcl` | spec + results | exit 1 / FAIL lines on a miss |

The plots and the cell's own datasheet sections. A cell declares its plots in `cell.tcl`
(key `plots`: names, in datasheet order); plot `<name>` is `cells/<cell>/plots/<name>.tcl`
with proc `<cell>::plot::<name> {ctx}` (ctx: cell, mode, build folder, sizing dict), which
reads result files and returns the data files, the gnuplot commands, a size and a caption,
or `skip <why>` while its inputs are missing (the datasheet then names the plot as not
drawn; the step exits 0). `flow/plot.tcl` adds the terminal (pngcairo, fixed size and
font: the same inputs give a byte-identical PNG, nothing variable is embedded), runs
gnuplot and copies the PNG beside the datasheet; `make` runs it before each datasheet,
`make plots MODE=ci|full` alone. A cell without `plots` gets no plot section (the step
does nothing for it). Extra datasheet sections: `cells/<cell>/datasheet_notes.tcl` with proc
`<cell>::datasheet_notes {ctx}` (ctx: cell, mode, sizing) returning markdown lines, placed
after the sizing table (usrc_array: its mismatch budget, placement, switching order and
gradient INL from the sizing dict).

Layout variants (declared in each `cell.tcl`, read by the Makefile and the spec items):
`ok` (the cell) and the planted faults with their just-inside twins. A cell's generator
(`layout.tcl`, with its `sizing.tcl`) draws the cell only: no setting of the environment
makes it draw anything else. Each planted variant is a patch,
`tests/cases/<cell>_<variant>.layout.patch`, whose first three lines say that it is a
deliberate test change (a fault, or the just-inside twin of one), what it changes and which
test reads it; `tests/plant_layout.tcl` applies it (`patch -p1`, no fuzz: a patch that no
longer fits stops the build, naming it) to a copy of the sources in
`B/<cell>/planted/<variant>/`, and may touch only `cells/<cell>/`. `make variants` runs
the copy's generator for `B/layout/<variant>/<cell>.gds` and the gate the declaration
names (`B/<gate>/<variant>/result.tcl`): DRC and LVS are the flow's own on that GDS (and
the cell's CDL); the geometry check is the copy's, which reads the copy's sizing, so a
placement patch (on `sizing.tcl`) changes the drawing and the placement checked alike,
while the cell's own geometry check on the same GDS fails on the placement. The tests hold
those results against their own copy of what must happen (`tests/test_drc_lvs.tcl`,
`tests/test_geom_extract.tcl` for usrc_mini, `tests/test_array_faults.tcl` for
usrc_array, `tests/test_idiv_variants.tcl` and `tests/test_geom_resistor.tcl` for idiv)
and run the other gates they check; `tests/test_plant_layout.tcl` holds the patches and
the generators to the rule above.

The LVS gate also checks the ports. The kit's deck matches the top-level pins by name and
never compares the order of the `.subckt` ports: it passes a CDL with two ports exchanged,
one left out, one added or one given twice, while every bench and parent places the cell
by position. `flow/lvs.tcl` holds the CDL's `.subckt` ports (continuation lines read) to
the declared pins (`cell.tcl` pins) in their order, and the layout's top-level pins (the
deck's extracted top circuit) to their set; a fault fails the gate (figure match 0, detail
ports faults) and names the ports. `tests/test_lvs_ports.tcl` plants these on every cell's
own layout and CDL, with the split (`+`) form of the line, and two pin labels exchanged in
the layout: the deck fails that one, as the devices on the two nets differ (two pins that
were interchangeable in the circuit would pass, and no parent could tell them apart).

usrc_mini:

| variant | fault | gate that must catch it | its twin (must pass) |
|---|---|---|---|
| gate_short | DA and DAB strapped in Metal1 | LVS | - |
| spacing_cut | two Metal1 tabs 0.17 um apart (M1.b 0.18) | DRC M1.b | spacing_at_rule (0.18 um) |
| feol_sliver | GatPoly stripe 0.125 um wide (Gat.a 0.13) | DRC Gat.a | feol_at_rule (0.13 um) |
| no_dummy | ring dummy XMD2 left out | geometry | placement_mirror |
| missized | XMA1 drawn 10 % wide | LVS (size), extraction | missized_1step (one 10 nm step: LVS has no tolerance, fails too) |
| placement_swap | array R A B R / R A B R | geometry (centroid) | placement_mirror (R B A R / R A B R in its patched sizing) |

usrc_array:

| variant | fault | gate that must catch it | its twin |
|---|---|---|---|
| unit_wide | XMU1_1 (a half of unary unit U1) drawn 10 % wide | LVS (size) | unit_wide_1step (one 10 nm step: fails too) |
| gate_short | the gate lines of T1 and T2 strapped in Metal1 | LVS | gate_gap (the strap cut by 0.18 um: LVS and DRC pass) |
| spacing_cut | two Metal1 tabs in an array column gap 0.17 um apart | DRC M1.b | spacing_at_rule (0.18 um: pass) |
| no_dummy | ring dummy XMD2 left out | geometry | placement_mirror (the placement's mirror image: pass) |
| placement_swap | R and U14 swapped in the top row | geometry (centroid) | placement_mirror |

The specification's netlist fault, one unary unit 10 % wide in the schematic netlist, fails row
arr_dnl on bench mc (`tests/test_array_faults.tcl`, twin 0.5 % wide passes).

idiv (`tests/test_idiv_variants.tcl`):

| variant | fault | gate that must catch it | its twin |
|---|---|---|---|
| unit_long | XRPO8 (the axis unit of R_o P) drawn 0.5 um (10 %) long | LVS (the merged R_o chain's l), extraction (devices) | unit_long_1step (10 nm: fails too) |
| spacing_cut | two Metal1 tabs on a P and an N net 0.17 um apart | DRC M1.b alone | spacing_at_rule (0.18 um: DRC and LVS pass) |
| no_dummy | end dummy XRD2 left out | geometry (missing end dummy) | placement_flip |
| placement_swap | NA and PO swapped at the top left | geometry (mirror symmetry, PO and NA centroids) | placement_flip (rows exchanged: P and N trade places, still symmetric; DRC, LVS pass) |

The specification's netlist fault, the ratio drawn 14:1 (R_o of 14 units in both dividers,
`tests/cases/idiv_ratio14.sim.spice`), fails the ratio rows on bench dc
(`tests/test_idiv_faults.tcl`) and rows ipath_dnl and ipath_inl on bench ipath
(`tests/test_ipath_faults.tcl`); its twin `idiv_ratio_in` (eps -0.10 %) passes both, and
just-past / just-inside netlists stand beside every other divider row.

DRC (`flow/drc.tcl`) runs the kit's full deck on one thread (`run_drc.py --antenna
--no_density`, nothing else off: density and fill wait for the finished tile) and holds that
every rule group of it ran, read from the deck's own log and its report: main (tables
`main`, the kit's rule values, the report written by the kit's `ihp-sg13g2.drc`), feol, beol,
nonprecheck (the rules `--precheck_drc` leaves out), offgrid, angle, pin, forbidden, extra
(`sg13g2_maximal.drc`), antenna and recommended. `run_drc.py` turns groups off while the
deck still runs clean (`--no_feol`, `--no_beol`, `--no_offgrid`, `--no_angle`,
`--no_recommended`, `--precheck_drc`, `--disable_extra_rules`, no `--antenna`,
`--table=...`, `--antenna_only`, `--density_only`, `--mp` above 1, `--drc_json`); each of
these, run for real on usrc_mini, fails the gate naming the groups it left out (each
`--no_*` switch, `--precheck_drc`, `--disable_extra_rules` and a missing `--antenna` its
own group alone, `--drc_json` main; `--mp` above 1 splits main into runs whose logs say
FEOL, BEOL, PIN and FORBIDDEN off, so it fails too; `--run_mode=flat` runs every group and
passes). A group's
evidence: its switch line (`OFFGRID enabled: true`, ...) and table lines in the log, and a
list of its rules each listed as a category of the report (KLayout lists every rule a deck
executed, violated or not) and executed per the log; a recommended rule inside the BEOL
tables is asked of recommended only when beol ran. Detail `tables {main 1 feol 1 ...}` (the
groups), `tables_off {group why ...}`, figure `tables_off`; figure `faults` = violations +
tables_off (rows usrc_drc, arr_drc, div_drc). `tclsh flow/drc.tcl -judge <log> <report>
<rundir>` gives the verdict on a finished run's log and report again.
`tests/test_drc_groups.tcl` removes each group's evidence alone from a copy of usrc_mini's
ok run (from the log, the report, both: the gate must fail naming that group), plants an
off-grid Metal1 box (1 nm off the 5 nm grid) and a Metal1 edge at 56.3 degrees on copies
of the ok GDS (`tests/cases/usrc_mini_drc_shapes.tcl`; metal1_drw_Offgrid,
metal1_drw_Angle45) beside their twins (on grid, 45 degrees: pass), and runs a copy of
`flow/drc.tcl` with `--no_offgrid --no_angle --no_recommended` added, which must fail
naming those three. The shapes run on usrc_mini alone: those rules are per layer, every
cell's own sign-off run holds that their groups ran, and a DRC run costs 16 to 20 s a cell.
The geometry check (`flow/geomcheck.tcl`) finds each array
device's unit by connectivity from its own Magic extraction (drain -> cascode(s) -> the
mirror pin for the reference, or -> the switch pair whose gates are the pins the cell
declares for a unit: DA/DAB for A, T<k>/T<k>B for U<k>, B<j>/B<j>B for bit j) and requires
every unit's centroid on the array centre within half the 5 nm grid and the roles in the
declared placement (figures `centroid_offset_max`, `centroid_spread` in m,
`centroid_faults`, `placement_mismatch`, all inside `faults`, rows usrc_geom, arr_geom).
Its metal and ThickGateOx searches use a 20 um spatial index (`gds::index`), its Boolean
AND and connected components an x sweep: about 3 s for the 10 x 10 array.

A cell declaring `geom kind resistor` (idiv) gets the resistor-array check instead (the
MOS check is kind `mos`, the default). A body is PolyRes 128/0 fully covered by pSD 14/0
and SalBlock 28/0 (Magic's rppd has GatPoly only on the heads, which give the current
direction); every body of the unit W x L (within half the grid) on one lattice of rows x
(cols + 2 ends) slots, one orientation, no foreign body in the array, no metal of any
level over a body. Roles by connectivity: Magic extracts the GDS, flattening the
resistors' cells as it reads them exactly as the R+C extraction does
(`hovrat::flat_on_read`, below; a layout without EXTBlock leaves every body
unidentified); the check cuts the pin nets and groups the resistors through their inner
nets; a group's role is the declared role whose pins (geom
nets roles: PO {DP OUTP} ...) it touches, each group must be one series chain pin to pin
(counts and lengths against the sizing's chains), every end-column slot a dummy (both
ends on VSS). With `mirror vertical` every slot's mirror image about the centre column
holds the same role (`asymmetric_pairs`), every role's x centroid lies on the axis
within half the grid and P and N share it; the y centroid may be off by at most py / 2n
+ half the grid (n the role's units: an odd count in 2 rows cannot do better; PO and NO
sit py / 30 off), figures `centroid_offset_max`, `centroid_y_offset_max`,
`centroid_faults`, `dummies_missing`, `structure_faults`, all inside `faults` (row
div_geom). About 1 s.

The R+C extraction (`flow/extract.tcl`) reads resistor cells correctly: Magic makes an
rppd only where PolyRes and EXTBlock lie in one cell, and the layout puts EXTBlock on the
top cell (the kit-notes' MASKHINTS recipe) while the generator's cell holds the PolyRes,
so the flow flattens every cell holding a resistor marker (and the cells above it but the
top) as Magic reads the GDS (`gds flatglob`, detail `flat_on_input`; `hovrat::flat_on_read`
and `hovrat::magic_flatglob`, shared with the geometry check). Magic's extresist
draws the heads' poly contacts itself (measured: 2.5 ohm per head of a 2.2 um unit), so
every rppd, rsil and rhigh of the R+C and C-only netlists gets `postsim=1`, which takes
the model's own contact part (rqrc / w) out: each head counted once
(`tests/test_idiv_extract.tcl` proves it on the devices alone, and that a netlist
without postsim is off by the whole contact part). MOS must carry pre_layout=0 and
resistors postsim=1 (both checked). Resistor bodies float in DC in Magic's netlist:
benches on it set `.option rshunt=1e15` (flow/sim.tcl on rc, the check decks
themselves); without it ngspice warns of a singular matrix and falls back to a
transient operating point that is 1.2 % off. A bench whose ngspice log holds a "singular
matrix" warning therefore fails, unless gmin or source stepping recovered from it (a
"stepping completed" note after the warning and no transient-op fallback:
`hsim::collect`, `tests/test_sim_log.tcl`). A declared extraction figure may carry its
own window: `{key {factor sizing-key} tol}` (default 0.5 %); the deck token `@RESLIB@`
is cornerRES.lib.

### RC corners

The kit's Magic style `ngspice` has RC corner variants: `ngspice()` (nom) and
`ngspice(hrhc|lrhc|hrlc|lrlc)` (high/low wire and via resistance, high/low capacitance;
`libs.tech/magic/ihp-sg13g2-extract.tech`). The spec table pairs them with the corners:
`rc_pairs` (device corner -> RC corner), `rc_res_pairs` (resistor corner -> RC corner),
`mc_rc_corner` (the Monte Carlo runs); now tt, typ and Monte Carlo at nom, every other
corner at hrhc (why: the comment at the conditions in `spec/spec.tcl`). The extraction
runs once per RC corner the cell's rc benches and the rc benches of the cells that include
it take (`hovrat::rc_corners_needed`; now nom and hrhc), each in its own Magic folder
(`B/extract/magic`, `magic_<corner>`), and writes `<cell>.rc.spice` (nom) and
`<cell>.rc_<corner>.spice`, each headed `* rc_corner <corner>: Magic extract style ...`.
Every corner's netlists get the same structural check (pins, devices, pre_layout,
postsim); a corner whose total R (`r_total_<corner>`) or C (`ccap_total_<corner>`) did
not move from nom's the way its name says, or a style Magic did not take (it keeps the
old one silently), fails the extraction. The DC check against the schematic runs on nom
only (its windows are for the nominal wiring). `flow/sim.tcl` maps a post-layout bench's
job list onto the netlists in one step (`hsim::rc_jobs`): each job's deck includes this
cell's and the used cells' netlists of the RC corner paired with its model sections (a
Monte Carlo bench's jobs at `mc_rc_corner`); planted netlists given with `-netlist` run as
given. The result records `rc_runs` (job -> device corner, sections, RC corner, files),
read back from the header of every extracted netlist the deck that ran included, and
`rc_corners` among its conditions; `tests/test_consistency.tcl` compares the pairs that ran
with the spec's (`consist::rc_pairs`), and the datasheet names the RC corner of each
post-layout worst case. There is no temperature in Magic's extraction: wire R is the same
at -40 and 125 C.

The wire R of every netlist is held (README, "The wiring resistance of the R+C
netlists"): the extraction fails when a written R+C netlist's R elements are not those of
Magic's `magic_rc.spice` of the same run, node for node and value for value (`ext::r_held`,
figures `r_elements_magic<_corner>`, `r_total_magic<_corner>`, detail `r_not_magic<_corner>`);
`tests/test_rc_wire_r.tcl` holds every netlist the rc benches' decks included against
Magic run by the test on the signed-off GDS (R count 1 %, R sum 2 %; `tests/rcwire.tcl`)
and the wiring part of the extraction check's figures against the same deck on Magic's
own netlist (15 %); `tests/test_rc_wire_route.tcl` holds 100 squares of Metal1 and
Metal2 through the flow's procs against the kit's sheet resistance (2 %);
`tests/test_mut_rc_wire.tcl` proves them on planted faults (`tests/cases/extract_*.patch`,
applied to a copy of `flow/extract.tcl`).

Magic runs staged (`hovrat::magic_batch`; the R+C extraction and the geometry check):
Magic's extresist orders its R network by memory addresses, so the same GDS gave another
network (resistor count and values) with every change of the heap layout: address
randomisation, the environment's size, the lengths of the paths Magic was given. Staged,
Magic runs under `setarch -R` (no address randomisation; setarch is a required tool),
with `env -i` and a fixed environment (PATH, PDK_ROOT, PDK, HOME the run folder), in a
fresh folder of fixed name length (`/tmp/hvx.XXXXXXXX`) that holds the GDS as
`layout.gds`, with every path relative to it; what Magic wrote is copied back to the step's
`magic/` folder. The capacitors `ext::merge_caps` places are written sorted by nodes and
value. The same GDS then gives a byte-identical R+C netlist and result
(`tests/test_extract_repeat.tcl`), on the same Magic build, kit path and C library.

## Gates

Every sign-off step is a gate with its own result: exit 0 pass, 1 fail (recorded in its
result.tcl with verdict fail; make goes on), 2 error (a missing tool, kit or input: make
stops). This holds for DRC, LVS, geometry and the R+C extraction (row `usrc_ext`, figure
`verified`). When the extraction wrote no R+C netlist the rc benches record that (a result
without figures, `upstream_failed`, exit 1) and their rows fail by name.

`make test` gates every binding row of every cell of the run (`CELL`, default every
`cells/<cell>/cell.tcl`) on the results it just produced (`tests/test_gates.tcl`): a miss
or a missing figure is a FAIL.
The unmet list (`flow/report.tcl unmet`, printed by `make unmet`, by `make test` after the
tests and by CI) holds rows and items, the count first:

- every binding row not yet measured or not met; a row there of a cell of the run is marked
  GATE MISSED and fails `make test`, so a green CI lists only rows of blocks not built yet;
  a row of a built cell left out of the run is marked `cell not in this run` (its results,
  if any, are not this run's);
- every item of kind `release` not done: what the specification asks for that is not a
  figure (section items of `spec/spec.tcl`: its blocks and cells, each planted fault of its
  acceptance section, its acceptance runs such as `run_carries`, the transients at the
  major carries, its views and the measurement plan), each with the criteria not met and
  its note;
- apart, the items of kind `next` (the next release's: the 10-bit 6+4 option, the sky130
  port of the bias chain), printed, blocking nothing now.

An item is done when every criterion of its `done` list holds (`hovrat::criterion_met`,
`hovrat::item_status`): `{cell c}` cells/c/cell.tcl exists; `{variant c v}` the cell
declares layout variant v and its gate gave the declared verdict; `{case c n}` the planted
netlist tests/cases/c_n.sim.spice exists; `{bench c b}` the cell declares bench b, it ran
on every netlist it declares in the list's mode and every binding row of that bench is
met; `{file p}` the file exists. A malformed item (unknown key or criterion kind, a
missing key or field) is an error naming the file and the item's line.

`make release` (`flow/report.tcl release full`) prints the list and refuses (exit 1),
naming every blocker (`hovrat::release_blockers`: each unmet row and each item of kind
release not done), until there is none.

## result.tcl

Every step writes one Tcl dict (plain `key value` text, read with `hovrat::read_result`):

    step      drc | lvs | geom | extract | <bench>
    netlist   schematic | rc           (benches only)
    variant   ok | <fault name>
    verdict   pass | fail              (sign-off steps: their own gate)
    seconds   wall time of the step (a record, never a gate, never in the datasheet)
    conditions {corners {..} sections {..} temps {..} supplies {..} i_ref A v_sum V
               seed_base N samples N ...}   what ngspice RAN, read back (below)
    figures   {name value name value ...}   SI units (A, V, Ohm, relative)
    where     {name {corner c temp t vdd v ...} ...}   condition of each worst-case figure
    rc_runs   {job {corner c sections {..} rc r files {..}} ...}   (rc benches) the RC
              corner of each run, read back from the netlists its deck included
    detail    {...}   step-specific (violations per rule, tables run, LVS messages, ...)

Conditions are read back from what ngspice ran, never copied from the spec table: the
model section of each deck's `.lib` line, the temperature of a bench-only sensor resistor
(tc1 1e-3/K) and the supply printed with every record, I_REF and v_sum from the deck that
ran. `tests/test_consistency.tcl` compares them with the spec table's values.

Worst cases keep the first condition of the fixed loop order among values equal within
numerical noise (`hsim::worst`), and the R+C extraction is repeatable (above), so the same
seeds give a byte-identical datasheet (`tests/test_repro.tcl` for the reductions, plots
and datasheets, its `-full` form, `make repro`, for the simulations too; the sample
re-runs of `tests/test_benches.tcl` and `test_mut_*` for the draws;
`tests/test_extract_repeat.tcl` for the extraction; README: what it depends on).

The spec table (`spec/spec.tcl`) names, per row, the bench and figure it is read from; the
datasheet and the gates read figures only from these files.

## Mutation proofs

Each independent check is proved by a mutation it must catch: `tests/test_mut_*.tcl` apply
a mutation to a copy of the benches (`tests/mutlib.tcl`) and re-reduce the flow's own
ngspice runs (`flow/sim.tcl -benchdir DIR -runs DIR`: nothing simulated again) or re-run a
bench, then show the agreement (`tests/agree_*.tcl`) or consistency check
(`tests/consist.tcl`) fails.
