# Rules every Hovrat engineer works under (binding)

Product: an 8-bit fully differential current-steering DAC test tile on IHP SG13G2 (open kit,
$PDK_ROOT/ihp-sg13g2), 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim).

Field:
- Draw your own circuits; no kit macro or bitcell copied. Only the kit under $PDK_ROOT is used.
- No ideal element (ideal source, switch, controlled source, behavioural model) in a signed-off
  cell netlist or layout. Test benches may use them.
- Hand-written SPICE driven by ngspice .control scripts; layout as Magic Tcl with the kit's device
  generators (magic::gencell sg13g2::...); checking and glue in Tcl (tclsh 8.6 + tcllib);
  Makefiles. No Python in the project's own code (the kit's run_drc.py / run_lvs.py are run
  with $PYTHON_EXE, that is all).
- DRC and LVS with the kit's KLayout decks; Magic R+C extraction for re-simulation.
- Never commit GDS, .raw, extraction output, .spef, .def, .log, .lyrdb, .lvsdb: all build output
  goes under build/ (ignored).
- Every cell in cells/<name>/. Generated test inputs in tests/cases/, files taken from elsewhere
  in tests/fixtures/ (commit every fixture).
- No path of this machine in a committed file: refer to the kit as $PDK_ROOT/ihp-sg13g2 and to
  project files relative to the repo root (lib/hovrat.tcl's hovrat::root).
- Never rely on $PDK (it says sky130A). Set PDK=ihp-sg13g2 where a kit script wants it.

Workplace:
- Don't compile for the host's native architecture (gcc 12.2 miscompiles under it). Install packages only from Debian/PyPI by the name the
  project uses; never fetch other projects' sources or data.
- End only processes you started, by PID (kill PID); never pkill -f or killall.
- One run folder per worker (build/<cell>/<step>/<variant or corner>/), one thread per ngspice
  run (`set num_threads=1` in .control and in the run folder's .spiceinit), fixed seeds, limits by
  count (iterations, samples), never by seconds.
- Each ngspice run folder gets its own .spiceinit with absolute OSDI paths built from
  $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi (psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi,
  mosvar.osdi) and `set num_threads=1`.
- Monte Carlo: in .control, `setseed N` then `reset` draws a new repeatable sample; use
  seed = BASE + k for sample k so that sample k re-runs alone. `set rndseed` and `.option seed`
  are not repeatable.
- A run against an unknown/missing kit reports `nokit` and fails cleanly; a missing tool is
  named; bad input names the file and line. Nothing already computed is lost (write results
  per step, never delete another step's output).
- KLayout extra-rules DRC multithreaded once hung for 28 min: pass --density_thr=1 (or --mp=1)
  and --no_density. run_lvs.py needs --run_mode=deep and exits 0 on a mismatch: read the verdict.
  It matches the top-level pins by name and never compares the order of the .subckt ports:
  flow/lvs.tcl holds the CDL's port order and the layout's pin set against the cell's
  declared pins as well.
- Read ../shared/kit-notes.md (measured kit/tool facts) before the first flow run; trust what you
  measure over it.
- Gates: every gate has a case just past its limit (each side, each kind) that must fail and one
  inside that must pass. Every reported figure is checked against an independent simulation or
  measurement route, tight enough to catch a factor of 2, a swapped switch state or sign, and
  min reported for max.
- CI (.ci/run) must finish within 45 minutes on 2 cores, with an empty HOME (the specification
  allows 60; the rest is kept for the next block).
- One change a commit, in the files that change needs; a cell's files stay in its own folder.
