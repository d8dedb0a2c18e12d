# agree_lib.tcl: what the agreement checks share (sourced by tests/agree_dc.tcl and
# tests/agree_rout_mc.tcl): figure and detail access with a named error, the same
# read-back condition of two where-dicts.
namespace eval agree {}

proc agree::fig {res name} {
    if {![dict exists $res figures $name]} { error "no figure $name in the [dict get $res step] result" }
    return [dict get $res figures $name]
}

proc agree::detail {res name} {
    if {![dict exists $res detail $name]} { error "no detail $name in the [dict get $res step] result" }
    return [dict get $res detail $name]
}

# Same read-back condition: corner equal, temperature within 0.05 C, supply within 1 mV
# (read-back values are rounded to 0.01 C and 0.1 mV).
proc agree::samecond {wa wb} {
    foreach k {corner temp vdd} {
        if {![dict exists $wa $k] || ![dict exists $wb $k]} { return 0 }
    }
    return [expr {[dict get $wa corner] eq [dict get $wb corner] \
        && [string is double -strict [dict get $wa temp]] && [string is double -strict [dict get $wb temp]] \
        && abs([dict get $wa temp] - [dict get $wb temp]) < 0.05 \
        && abs([dict get $wa vdd] - [dict get $wb vdd]) < 1e-3}]
}

# An agreement (fn a b -> list of {name ok why}) over the Monte Carlo conditions: a and b
# are results of Monte Carlo benches (flow/sim.tcl: one folder per condition, listed in
# detail mc_conditions); fn runs on each condition's pair of results, matched by label
# (both must have run the same conditions). One entry per name: ok when every condition
# agrees; why names each condition that does not (or, all agreeing, the first's why).
# Results without conditions go to fn as they are.
proc agree::each {fn a b} {
    set pa [hovrat::mc_results $a]; set pb [hovrat::mc_results $b]
    if {[lindex $pa 0 0] eq "" || [lindex $pb 0 0] eq ""} { return [{*}$fn $a $b] }
    set la [lmap x $pa { lindex $x 0 }]; set lb [lmap x $pb { lindex $x 0 }]
    if {$la ne $lb} {
        return [list [list agree_conditions 0 "the Monte Carlo conditions differ: [dict get $a step] {$la}, [dict get $b step] {$lb}"]]
    }
    set names {}; set oks {}; set whys {}
    foreach x $pa y $pb {
        set label [lindex $x 0]
        foreach c [{*}$fn [lindex $x 1] [lindex $y 1]] {
            lassign $c name ok why
            if {$name ni $names} { lappend names $name; dict set oks $name 1; dict set whys $name {} }
            if {!$ok} { dict set oks $name 0 }
            if {!$ok || ![llength [dict get $whys $name]]} { dict lappend whys $name [list $ok "$label: $why"] }
        }
    }
    set out {}
    foreach name $names {
        set ok [dict get $oks $name]
        set w [lmap p [dict get $whys $name] { if {$ok || ![lindex $p 0]} { lindex $p 1 } else continue }]
        if {$ok} { set w "[lindex $w 0] (all [llength $pa] conditions)" } else { set w [join $w {; }] }
        lappend out [list $name $ok $w]
    }
    return $out
}
