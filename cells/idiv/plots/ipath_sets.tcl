# ipath_sets.tcl: the reader of bench ipath's files for the idiv plots (sourced by them,
# not a plot). Formats: cells/idiv/benches/ipath.tcl's header.
source [file join [file dirname [info script]] common.tcl]

# The current-path Monte Carlo results of the netlists that have them:
# build/<cell>/sim/<mode>/ipath-<netlist>/dnl_inl.tcl (lines `k max|DNL| max|INL|` of the
# differential output, `p k ...` of the P side, then `worst k seed {DNL} {INL}`;
# plots::dnl_inl_file), samples.tcl beside it (`k seed I_U1 .. I_U15 I_B0 .. I_B3 r_P r_N
# x_PN x_NP`) and result.tcl (figures dnl_m3s, inl_m3s). Returns a list of dicts {netlist
# file result maxima {{k dnl inl} ..} worst {k seed dnl inl} eps {{eps_P eps_N} ..}
# figures {..}}. A malformed line is an error naming file and line.
proc idiv::plot::ipath_sets {ctx} {
    set out {}
    foreach nl {schematic rc} {
        set dir [plots::mc_dir $ctx ipath $nl]
        set f [file join $dir dnl_inl.tcl]
        set sf [file join $dir samples.tcl]
        if {![file readable $f] || ![file readable $sf]} continue
        set di [plots::dnl_inl_file $f 1]
        set eps {}
        foreach l [hovrat::read_lines $sf] {
            lassign $l n line
            if {[llength $line] != 25} { error "$sf:$n: a line is 'k seed', 19 currents, r_P r_N x_PN x_NP" }
            lappend eps [list [expr {16.0 * [lindex $line 21] - 1.0}] [expr {16.0 * [lindex $line 22] - 1.0}]]
        }
        set rf [file join $dir result.tcl]
        lappend out [dict create netlist $nl file $f samples $sf result $rf maxima [dict get $di maxima] \
            worst [dict get $di worst] eps $eps figures [plots::figures $rf]]
    }
    return $out
}
