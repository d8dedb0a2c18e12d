# variants.tcl: the layout variants of usrc_mini, the cell and its planted faults, in one
# table. Read by cells/usrc_mini/layout.tcl (what to draw) and flow/geomcheck.tcl (the array
# placement the drawing must follow). Plain Tcl, no packages: sourced by tclsh and by Magic.
#
#   source cells/usrc_mini/variants.tcl
#   usrc_mini::variant_names          -> the names, table order
#   usrc_mini::variant <name>         -> dict (defaults filled in), error on an unknown name
#
# Per variant:
#   drawing    the drawing that carries the fault (layout.tcl branches on it)
#   params     drawing sizes, merged over the defaults below (um):
#                missize  relative W growth of XMA1 (drawing missized)
#                cutgap   gap of the two Metal1 tabs (drawing spacing_cut; M1.b is 0.18)
#                sliver   width of the isolated GatPoly stripe (drawing feol_sliver; Gat.a
#                         0.13 in the kit deck rule_decks/feol/5_8_gatpoly.drc, value from
#                         the deck's tech JSON)
#   placement  the array placement drawn, rows of A/B/R with the top active row first (the
#              form of `placement` in sizing.tcl); {} draws and checks the sizing's own
#   gate       the gate that must catch the fault: drc, lvs, geom; `all` for the cell
#   verdict    what that gate must say: fail for a fault, pass for its just-inside twin
#   rule       the DRC rule that must fire (gate drc, verdict fail), else {}
#   brief      one line
# The tests keep their own copy of the expectations (tests/test_drc_lvs.tcl,
# tests/test_geom_extract.tcl): this table says what is drawn, the tests what must happen.

namespace eval usrc_mini {
    variable variant_file [file normalize [info script]]
    variable variant_defaults {missize 0.10 cutgap 0.17 sliver 0.13}
    variable variant_table {
        ok              {drawing ok          params {}              placement {}
                         gate all  verdict pass rule {}
                         brief {the cell}}
        gate_short      {drawing gate_short  params {}              placement {}
                         gate lvs  verdict fail rule {}
                         brief {DA and DAB strapped together in Metal1}}
        spacing_cut     {drawing spacing_cut params {cutgap 0.17}   placement {}
                         gate drc  verdict fail rule M1.b
                         brief {two Metal1 tabs 0.17 um apart, M1.b - 0.01 um}}
        spacing_at_rule {drawing spacing_cut params {cutgap 0.18}   placement {}
                         gate drc  verdict pass rule {}
                         brief {the same tabs exactly 0.18 um apart}}
        feol_sliver     {drawing feol_sliver params {sliver 0.125}  placement {}
                         gate drc  verdict fail rule Gat.a
                         brief {isolated GatPoly stripe 0.125 um wide, Gat.a - one 5 nm step}}
        feol_at_rule    {drawing feol_sliver params {sliver 0.13}   placement {}
                         gate drc  verdict pass rule {}
                         brief {the same stripe exactly 0.13 um wide}}
        no_dummy        {drawing no_dummy    params {}              placement {}
                         gate geom verdict fail rule {}
                         brief {ring dummy XMD2 left out}}
        missized        {drawing missized    params {missize 0.10}  placement {}
                         gate lvs  verdict fail rule {}
                         brief {XMA1 drawn 10 % wider than the netlist}}
        missized_1step  {drawing missized    params {missize 0.0011} placement {}
                         gate lvs  verdict fail rule {}
                         brief {XMA1 drawn one 10 nm step wider}}
        placement_swap  {drawing ok          params {}              placement {{R A B R} {R A B R}}
                         gate geom verdict fail rule {}
                         brief {array drawn R A B R / R A B R: A left of B in both rows, no common centroid}}
        placement_mirror {drawing ok         params {}              placement {{R B A R} {R A B R}}
                         gate geom verdict pass rule {}
                         brief {array drawn R B A R / R A B R: the mirror image, still common centroid}}
    }
}

proc usrc_mini::variant_names {} {
    variable variant_table
    return [dict keys $variant_table]
}

proc usrc_mini::variant {name} {
    variable variant_table
    variable variant_defaults
    variable variant_file
    if {![dict exists $variant_table $name]} {
        error "$variant_file: unknown layout variant '$name' (known: [dict keys $variant_table])"
    }
    set v [dict get $variant_table $name]
    foreach k {drawing params placement gate verdict rule brief} {
        if {![dict exists $v $k]} { error "$variant_file: variant $name has no $k" }
    }
    dict set v params [dict merge $variant_defaults [dict get $v params]]
    dict set v name $name
    return $v
}
