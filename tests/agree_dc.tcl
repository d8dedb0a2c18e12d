# agree_dc.tcl: bench dc against its independent check dc_check.
#   agree::dc dc dc_check   -> list of {name ok why} (one per comparison)
# Used by tests/test_benches.tcl on the flow's results and by the mutation proofs
# (tests/test_mut_dc.tcl), which also take the leakage subset (names agree_offside*,
# agree_*i_leak_max) on the planted leaky netlists.
#
# The two routes share nothing but the netlist and the bias: dc reads the branch
# currents of ideal sources at operating points, with dc's state-to-unit table; dc_check
# reads transimpedance stages in a transient and derives units, sides and off-switch
# counts from its own gate table (cells/usrc_mini/benches/dc_check.tcl).
#
# Tolerances (why):
#   unit currents (i_unit_min/max/typ): 1e-5 relative. Each route carries <= 1e-6 relative
#     solver error (reltol); dc_check's unit is the current a toggle moves, which differs
#     from dc's on-side current by the off switches' leakage (2 i_leak / I, 3e-8 here) and
#     by its stages' 10 Ohm input (<= 2.4e-7; measured 1.9e-7). Catches a factor 2 or
#     sqrt 2 by far; min reported for max is caught by the where-dicts (and here also by
#     value: the spread over the conditions is 1.4e-4).
#   where-dicts of i_unit_min/max: same corner, temperature, supply (read back) and unit
#     label A/B; i_leak_max: same corner, temperature, supply. Ties are made deterministic
#     by both benches (hsim::worst res, fixed job order): on the rc netlist unit B is
#     the larger by 3e-7 (resolved by both routes); on the schematic A and B are equal to
#     1e-13 and both routes keep the first unit they offer, A (dc: S1 at OUTP; dc_check:
#     the first step of its gate table), so the label still follows each route's mapping.
#   off-side currents (raw, per condition and side): 2 % relative wherever either route is
#     above 100 x abstol of the decks (1e-13 A with abstol 1e-15). There the operating
#     point's absolute error (<= abstol) is <= 1 %, dc_check's resolution 1.2e-17 A plus its
#     node tolerance 7e-17 A is <= 0.1 %: measured agreement 9e-4 at most. Below that floor
#     the values are not compared (27 C: 2.6e-15 A, up to 7 % apart on the rc netlist). At
#     least one condition must be above the floor, else the leakage is not verified.
#   i_leak_max (per switch): 2 % relative, always (never "both small").
#   ab_sys_max: 1e-5 absolute. The figure sits at the solver's noise floor (reltol 1e-6;
#     schematic 0 .. 6e-8, rc 3e-7): a relative comparison of noise means nothing; 1e-5 is
#     1 % of the gate (0.1 %), and a factor 2 is caught for any value above 2e-5.
source [file join [file dirname [info script]] agree_lib.tcl]
namespace eval agree {
    variable tol_unit 1e-5
    variable tol_off  0.02
    variable off_floor_x 100.0
    variable tol_ab   1e-5
}

proc agree::relclose {a b tol} {
    set m [expr {max(abs($a), abs($b))}]
    if {$m == 0} { return 1 }
    return [expr {abs($a - $b) / $m <= $tol}]
}

proc agree::wheretext {w} {
    set out {}
    foreach k {corner temp vdd unit side} {
        if {[dict exists $w $k]} { lappend out $k [dict get $w $k] }
    }
    return $out
}

# The raw off-side currents of both routes per condition and side, compared relatively
# above the floor. Returns a list of {name ok why}.
proc agree::offside {dc chk} {
    variable tol_off; variable off_floor_x
    set floor [expr {$off_floor_x * max([detail $dc abstol], [detail $chk abstol])}]
    set rows_b [detail $chk offside]
    set n 0
    set worst 0.0
    set worstat ""
    set bad {}
    set missing {}
    foreach ra [detail $dc offside] {
        lassign $ra c t v side ia
        set wa [dict create corner $c temp $t vdd $v]
        set ib ""
        foreach rb $rows_b {
            lassign $rb c2 t2 v2 side2 i2
            if {$side2 eq $side && [samecond $wa [dict create corner $c2 temp $t2 vdd $v2]]} {
                set ib $i2; break
            }
        }
        if {$ib eq ""} { lappend missing "$c $t $v $side"; continue }
        if {max(abs($ia), abs($ib)) < $floor} continue
        incr n
        set d [expr {abs($ia - $ib) / max(abs($ia), abs($ib))}]
        if {$d > $worst} { set worst $d; set worstat "$c $t C $v V $side: dc $ia, dc_check $ib" }
        if {$d > $tol_off} { lappend bad "$c $t C $v V $side: dc $ia A, dc_check $ib A" }
    }
    set out {}
    lappend out [list agree_offside_conditions [expr {[llength $missing] == 0}] \
        "dc_check has no off-side current at: [join [lrange $missing 0 5] {; }]"]
    lappend out [list agree_offside_resolved [expr {$n > 0}] \
        "no off-side current above 100 x abstol = $floor A: the leakage is not verified"]
    lappend out [list agree_offside [expr {[llength $bad] == 0}] \
        "[llength $bad] of $n off-side currents above $floor A differ by more than [expr {100 * $tol_off}] %: [join [lrange $bad 0 3] {; }]"]
    return $out
}

proc agree::dc {dc chk} {
    variable tol_unit; variable tol_off; variable tol_ab
    set out {}
    # what both ran (read back)
    set ca [dict get $dc conditions]; set cb [dict get $chk conditions]
    set same 1
    foreach k {corners temps supplies} {
        if {[lsort [dict get $ca $k]] ne [lsort [dict get $cb $k]]} { set same 0 }
    }
    foreach k {v_sum i_ref} {
        if {![dict exists $ca $k] || ![dict exists $cb $k] \
                || abs([dict get $ca $k] - [dict get $cb $k]) > 1e-9 * abs([dict get $ca $k])} { set same 0 }
    }
    lappend out [list agree_conditions $same "dc ran {$ca}, dc_check ran {$cb}"]
    foreach k {i_unit_min i_unit_max} {
        set a [fig $dc $k]; set b [fig $chk $k]
        lappend out [list agree_$k [relclose $a $b $tol_unit] "dc $a, dc_check $b (limit $tol_unit relative)"]
        set wa [dict get $dc where $k]; set wb [dict get $chk where $k]
        lappend out [list agree_where_$k [samecond $wa $wb] \
            "worst-case condition: dc at {[wheretext $wa]}, dc_check at {[wheretext $wb]}"]
        set ua [expr {[dict exists $wa unit] ? [dict get $wa unit] : "?"}]
        set ub [expr {[dict exists $wb unit] ? [dict get $wb unit] : "?"}]
        lappend out [list agree_unit_$k [expr {$ua eq $ub && $ua in {A B}}] \
            "worst-case unit: dc $ua, dc_check $ub"]
    }
    # leakage: raw off-side currents per condition, then the per-switch figure
    lappend out {*}[offside $dc $chk]
    set a [fig $dc i_leak_max]; set b [fig $chk i_leak_max]
    lappend out [list agree_i_leak_max [expr {$a > 0 && $b > 0 && [relclose $a $b $tol_off]}] \
        "dc $a A, dc_check $b A per off switch (limit [expr {100 * $tol_off}] % relative)"]
    set wa [dict get $dc where i_leak_max]; set wb [dict get $chk where i_leak_max]
    lappend out [list agree_where_i_leak_max [samecond $wa $wb] \
        "worst-case condition: dc at {[wheretext $wa]}, dc_check at {[wheretext $wb]}"]
    # A/B systematic error: noise, compared absolutely
    set a [fig $dc ab_sys_max]; set b [fig $chk ab_sys_max]
    lappend out [list agree_ab_sys_max [expr {abs($a - $b) <= $tol_ab}] "dc $a, dc_check $b (limit $tol_ab absolute)"]
    lappend out [list state_sense [expr {[fig $chk state_sense] == 1}] "dc_check state_sense [fig $chk state_sense]"]
    set typ [fig $dc i_unit_typ]
    lappend out [list i_unit_typ [expr {abs($typ / 8e-6 - 1) < 0.01}] "i_unit_typ $typ, expected 8 uA within 1 %"]
    set b [fig $chk i_unit_typ]
    lappend out [list agree_i_unit_typ [relclose $typ $b $tol_unit] "dc $typ, dc_check $b (limit $tol_unit relative)"]
    lappend out [list agree_where_i_unit_typ [samecond [dict get $dc where i_unit_typ] [dict get $chk where i_unit_typ]] \
        "dc at {[wheretext [dict get $dc where i_unit_typ]]}, dc_check at {[wheretext [dict get $chk where i_unit_typ]]}"]
    foreach r [list $dc $chk] {
        set s [dict get $r step]
        lappend out [list min_le_max_$s [expr {[fig $r i_unit_min] <= [fig $r i_unit_max]}] \
            "i_unit_min [fig $r i_unit_min] > i_unit_max [fig $r i_unit_max]"]
    }
    return $out
}

# The leakage comparisons alone (for netlists whose unit currents the routes define
# differently on purpose, e.g. a planted leak at one output).
proc agree::dc_leak {dc chk} {
    set out {}
    foreach c [agree::dc $dc $chk] {
        if {[string match agree_offside* [lindex $c 0]] || [string match agree_*i_leak_max [lindex $c 0]]} {
            lappend out $c
        }
    }
    return $out
}
