# common.tcl: helpers of the idiv benches dc and mc (sourced by a bench script from its own
# folder: [file join [hsim::benchdir] common.tcl], so -benchdir copies stay whole).
# Namespace ::hbench::div (absolute: sim.tcl sources bench scripts inside a proc). Pure Tcl;
# needs lib/hovrat.tcl (hovrat::spec_load). The checks dc_check and mc_check do not source
# it: their input currents, the budget and all their arithmetic are their own.
#
# The ratio is the DAC's (spec rows div_ratio_*): in the DAC I(DP) + I(DN) is always the
# binary half's 15 units, only their split changes with the code, so a divider's ratio is
# the change of its summing-node current per input current moved onto its input from the
# other one: r_P = (I(OUTP)[a] - I(OUTP)[b]) / (I(DP)[a] - I(DP)[b]) between two states a, b
# of the same total (a: more on DP). A state with both inputs full at once would put the
# drop of the AGND wiring the two dividers share into r.
#
#   div::row_si id        the limit of spec row id in SI (the row's unit undone); an error
#                         names the spec file when the row is missing
#   div::sys_budget ctx   condition ratio_sys_max (relative): the systematic budget |eps|
#                         must stay within with the AGND change (row div_agnd)
#   div::levels ctx       dict one I rest I full I max I (A): the input currents the benches
#                         sink from DP and DN: one unit I_UNIT = i_ref x (the array's
#                         I_UNIT / I_REF, its sizing), rest 14 units (the other input while
#                         one unit is on this one), full 15 units; max: 15 x the limit of
#                         row arr_i_max (the largest binary current)
#   div::unit_ratio ctx   the array's I_UNIT / I_REF (the read-back i_ref = unit / this)
#   div::ratio d_out d_in the incremental ratio: the change of the summing-node current
#                         over the change of the input current between two states
#   div::eps d_out d_in   the ratio error 16 d_out / d_in - 1 of those changes
#   div::fmt x            a current or voltage as the decks' alter lines write it

namespace eval ::hbench::div {}

proc ::hbench::div::row_si {id} {
    set s [hovrat::spec_load]
    if {![dict exists $s rows $id]} { error "[dict get $s file]: no row $id (the idiv benches read its limit)" }
    set r [dict get $s rows $id]
    return [expr {double([dict get $r limit]) / [dict get $hovrat::units [dict get $r unit]]}]
}

proc ::hbench::div::sys_budget {ctx} {
    if {![dict exists $ctx cond ratio_sys_max]} { error "spec conditions: no ratio_sys_max (the idiv bench dc's AGND budget)" }
    set b [dict get $ctx cond ratio_sys_max]
    if {![string is double -strict $b] || $b <= 0} { error "spec conditions: ratio_sys_max '$b' is not a positive number" }
    return $b
}

proc ::hbench::div::unit_ratio {ctx} {
    set sz [dict get $ctx sizing]
    return [expr {double([dict get $sz I_UNIT]) / [dict get $sz I_REF]}]
}

proc ::hbench::div::levels {ctx} {
    set iu [expr {[dict get $ctx cond i_ref] * [unit_ratio $ctx]}]
    return [dict create one $iu rest [expr {14.0 * $iu}] full [expr {15.0 * $iu}] max [expr {15.0 * [row_si arr_i_max]}]]
}

proc ::hbench::div::ratio {dout din} { return [expr {$dout / $din}] }

proc ::hbench::div::eps {dout din} { return [expr {16.0 * $dout / $din - 1.0}] }

proc ::hbench::div::fmt {x} { return [format %.12g $x] }
