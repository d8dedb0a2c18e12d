# consist.tcl: what a bench ran (the conditions its result read back from ngspice: model
# section of the deck, sensor temperature, supply; I_REF and v_sum of the deck) against
# the spec table's own values for the mode. Sourced by test_consistency.tcl and the
# mutation proofs.
#
#   consist::result bench result want    -> list of disagreements (empty: consistent)
# want: hovrat::spec_conditions <mode>. Benches whose name starts with mc run at the Monte
# Carlo condition (mc_corner, mc_temp, mc_supply); mc and mc_check on its mismatch section.

namespace eval consist {}

proc consist::same_set {a b} {
    set a [lsort -real $a]; set b [lsort -real $b]
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-6 * max(1.0, abs($y))} { return 0 } }
    return 1
}

proc consist::result {bench result want} {
    set bad {}
    if {![dict exists $result conditions]} { return [list "$bench: the result records no conditions"] }
    set got [dict get $result conditions]
    foreach k {corners sections temps supplies} {
        if {![dict exists $got $k] || [dict get $got $k] eq ""} {
            lappend bad "$bench: the result records no $k read back from ngspice"
        }
    }
    if {[llength $bad]} { return $bad }
    if {[string match mc* $bench]} {
        set wc [list [dict get $want mc_corner]]
        set wt [list [dict get $want mc_temp]]
        set ws [list [dict get $want mc_supply]]
    } else {
        set wc [dict get $want corners]
        set wt [dict get $want temps]
        set ws [dict get $want supplies]
    }
    if {[lsort [dict get $got corners]] ne [lsort $wc]} {
        lappend bad "$bench: ran corners {[dict get $got corners]}, spec {$wc}"
    }
    set wsec {}
    foreach c $wc { lappend wsec [expr {$bench eq "mc" ? "mos_${c}_mismatch" : "mos_$c"}] }
    if {$bench eq "mc_check"} { foreach c $wc { lappend wsec "mos_${c}_mismatch" } }
    if {[lsort [dict get $got sections]] ne [lsort $wsec]} {
        lappend bad "$bench: ran model sections {[dict get $got sections]}, spec {$wsec}"
    }
    if {![same_set [dict get $got temps] $wt]} {
        lappend bad "$bench: ran at temperatures {[dict get $got temps]} C, spec {$wt}"
    }
    if {![same_set [dict get $got supplies] $ws]} {
        lappend bad "$bench: ran at supplies {[dict get $got supplies]} V, spec {$ws}"
    }
    foreach k {i_ref v_sum} {
        if {![dict exists $got $k]} {
            lappend bad "$bench: the result does not record $k"
        } elseif {abs([dict get $got $k] - [dict get $want $k]) > 1e-9 * max(1e-12, abs([dict get $want $k]))} {
            lappend bad "$bench: ran $k [dict get $got $k], spec [dict get $want $k]"
        }
    }
    if {$bench in {mc mc_check}} {
        foreach k {samples seed_base} {
            if {![dict exists $got $k] || [dict get $got $k] != [dict get $want $k]} {
                lappend bad "$bench: ran $k [expr {[dict exists $got $k] ? [dict get $got $k] : {none}}], spec [dict get $want $k]"
            }
        }
    }
    # a cell-specific condition the bench records under the spec table's own name (e.g.
    # the array's ucas_window, ucas_replica) must be the table's value
    foreach k [dict keys $got] {
        if {$k in {corners sections temps supplies i_ref v_sum samples seed_base comp_vref comp_drop}} continue
        if {![dict exists $want $k]} continue
        set a [dict get $got $k]; set b [dict get $want $k]
        if {[llength $a] != [llength $b] || ![same_set $a $b]} {
            lappend bad "$bench: ran $k {$a}, spec {$b}"
        }
    }
    if {$bench in {rout rout_check}} {
        foreach k {comp_vref comp_drop} {
            if {![dict exists $got $k] || abs([dict get $got $k] - [dict get $want $k]) > 1e-12} {
                lappend bad "$bench: ran $k [expr {[dict exists $got $k] ? [dict get $got $k] : {none}}], spec [dict get $want $k]"
            }
        }
    }
    return $bad
}
