# The flow: steps, files and the result format

Everything a step writes goes below `build/` (ignored). `B = build/usrc_mini`.

| step | script | input | output |
|---|---|---|---|
| netlist | `lib/hovrat.tcl` `hovrat::netlist` | `cells/usrc_mini/usrc_mini.sp`, `sizing.tcl` | `B/netlist/usrc_mini.sim.spice`, `B/netlist/usrc_mini.cdl` |
| layout | `cells/usrc_mini/layout.tcl` (Magic, batch) | `sizing.tcl` | `B/layout/<variant>/usrc_mini.gds` |
| drc | `flow/drc.tcl` | GDS | `B/drc/<variant>/result.tcl` |
| lvs | `flow/lvs.tcl` | GDS + CDL | `B/lvs/<variant>/result.tcl` |
| geometry | `flow/geomcheck.tcl` (reads GDS in Tcl) | GDS + sizing | `B/geom/<variant>/result.tcl` |
| extract | `flow/extract.tcl` (Magic R+C) | GDS | `B/extract/usrc_mini.rc.spice` |
| benches | `flow/sim.tcl` + `cells/usrc_mini/benches/*.tcl` | sim netlist or RC netlist | `B/sim/<bench>-<netlist>/result.tcl` |
| datasheet | `flow/datasheet.tcl` | `spec/spec.tcl` + all result.tcl | `cells/usrc_mini/datasheet.md` |

Layout variants: `ok` (the cell) and the planted faults `gate_short` (DA and DAB shorted in
metal), `spacing_cut` (one spacing below the rule), `no_dummy` (one ring dummy left out),
`missized` (one array device drawn 10 % wider than the netlist says).

## result.tcl

Every step writes one Tcl dict (plain `key value` text, read with `hovrat::read_result`):

    step      drc | lvs | geom | extract | <bench>
    netlist   schematic | rc           (benches only)
    variant   ok | <fault name>
    verdict   pass | fail              (sign-off steps: their own gate)
    seconds   wall time of the step (a record, never a gate)
    conditions {corners {..} temps {..} supplies {..} seed_base N samples N}
    figures   {name value name value ...}   SI units (A, V, Ohm, relative)
    where     {name {corner c temp t vdd v ...} ...}   condition of each worst-case figure
    detail    {...}   step-specific (violations per rule, LVS messages, ...)

The spec table (`spec/spec.tcl`) names, per row, the bench and figure it is read from; the
datasheet and the gates read figures only from these files.
