# consist.tcl: what a bench ran (the conditions its result read back from ngspice: model
# section of the deck, sensor temperature, supply; I_REF and v_sum of the deck) against
# the spec table's own values for the mode. Sourced by test_consistency.tcl and the
# mutation proofs.
#
#   consist::result bench result want ?decl? -> list of disagreements (empty: consistent)
# want: hovrat::spec_conditions <mode>; decl: the cell's declaration (hovrat::cell), whose
# `runs` says what each bench runs (consist::runs); without it, benches whose name starts
# with mc run at the Monte Carlo condition (mc_corner, mc_temp, mc_supply), mc and mc_check
# on its mismatch section.

namespace eval consist {}

proc consist::same_set {a b} {
    set a [lsort -real $a]; set b [lsort -real $b]
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-6 * max(1.0, abs($y))} { return 0 } }
    return 1
}

# What a bench runs, from its cell's declaration (cells/<cell>/cell.tcl runs; the same
# defaults as flow/sim.tcl's hsim::runs_of, written here again on purpose): dict set
# corners|mc, models {mos res}, supply 1|0, nominal 1|0 (an mc-set bench that also runs
# the nominal sections).
proc consist::runs {decl bench} {
    set d [dict create set [expr {[string match mc* $bench] ? "mc" : "corners"}] models mos supply 1 nominal 0]
    if {[dict exists $decl runs $bench]} { set d [dict merge $d [dict get $decl runs $bench]] }
    return $d
}

# The model sections a bench must have run: per family of runs models, <fam>_<corner> over
# the family's corners (mos: corners, res: res_corners) or <fam>_<mc corner>_mismatch
# (mos: mc_corner, res: mc_res_corner), plus the nominal <fam>_<mc corner> when runs
# nominal says so. A cell without runs keeps the old rule by bench name (mc: mismatch,
# mc_check: both, others: nominal over the corners).
proc consist::want_sections {decl bench want} {
    set r [runs $decl $bench]
    if {![dict exists $decl runs $bench]} {
        set wc [expr {[dict get $r set] eq "mc" ? [list [dict get $want mc_corner]] : [dict get $want corners]}]
        set wsec {}
        foreach c $wc { lappend wsec [expr {$bench eq "mc" ? "mos_${c}_mismatch" : "mos_$c"}] }
        if {$bench eq "mc_check"} { foreach c $wc { lappend wsec "mos_${c}_mismatch" } }
        return [list $wc $wsec]
    }
    set wc {}; set wsec {}
    foreach fam [dict get $r models] {
        if {[dict get $r set] eq "mc"} {
            set c [dict get $want [expr {$fam eq "mos" ? "mc_corner" : "mc_res_corner"}]]
            if {![llength $wc]} { lappend wc $c }
            lappend wsec ${fam}_${c}_mismatch
            if {[dict get $r nominal]} { lappend wsec ${fam}_$c }
        } else {
            foreach c [dict get $want [expr {$fam eq "mos" ? "corners" : "res_corners"}]] {
                if {[llength [dict get $r models]] == 1 || $fam eq [lindex [dict get $r models] 0]} { lappend wc $c }
                lappend wsec ${fam}_$c
            }
        }
    }
    return [list $wc $wsec]
}

proc consist::result {bench result want {decl {}}} {
    set bad {}
    if {![dict exists $result conditions]} { return [list "$bench: the result records no conditions"] }
    set got [dict get $result conditions]
    foreach k {corners sections temps supplies} {
        if {![dict exists $got $k] || [dict get $got $k] eq ""} {
            lappend bad "$bench: the result records no $k read back from ngspice"
        }
    }
    if {[llength $bad]} { return $bad }
    set r [runs $decl $bench]
    if {[dict get $r set] eq "mc"} {
        set wt [list [dict get $want mc_temp]]
        set ws [list [dict get $want mc_supply]]
    } else {
        set wt [dict get $want temps]
        set ws [dict get $want supplies]
    }
    if {![dict get $r supply]} { set ws none }
    lassign [want_sections $decl $bench $want] wc wsec
    if {[lsort [dict get $got corners]] ne [lsort $wc]} {
        lappend bad "$bench: ran corners {[dict get $got corners]}, spec {$wc}"
    }
    if {[lsort [dict get $got sections]] ne [lsort $wsec]} {
        lappend bad "$bench: ran model sections {[dict get $got sections]}, spec {$wsec}"
    }
    if {![same_set [dict get $got temps] $wt]} {
        lappend bad "$bench: ran at temperatures {[dict get $got temps]} C, spec {$wt}"
    }
    if {$ws eq "none"} {
        if {[dict get $got supplies] ne "none"} {
            lappend bad "$bench: ran at supplies {[dict get $got supplies]} V, the bench declares none (cell.tcl runs)"
        }
    } elseif {![same_set [dict get $got supplies] $ws]} {
        lappend bad "$bench: ran at supplies {[dict get $got supplies]} V, spec {$ws}"
    }
    # I_REF only where the bench has the array's MOS; v_sum always (summing nodes)
    set need [expr {"mos" in [dict get $r models] ? {i_ref v_sum} : {v_sum}}]
    # a bench without the array that still records I_REF (e.g. the input it derived from
    # it, read back) must have run the table's
    if {"i_ref" ni $need && [dict exists $got i_ref]} { lappend need i_ref }
    foreach k $need {
        if {![dict exists $got $k]} {
            lappend bad "$bench: the result does not record $k"
        } elseif {abs([dict get $got $k] - [dict get $want $k]) > 1e-9 * max(1e-12, abs([dict get $want $k]))} {
            lappend bad "$bench: ran $k [dict get $got $k], spec [dict get $want $k]"
        }
    }
    if {$bench in {mc mc_check} || ([dict exists $decl runs $bench] && [dict get $r set] eq "mc")} {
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

# The RC corner each post-layout run took (result rc_runs: job -> {corner sections rc},
# read back by flow/sim.tcl from the netlists its deck included) against the spec table's
# pairs, written here again on purpose: a Monte Carlo bench's runs (runs set mc) and any
# deck on a _mismatch section at mc_rc_corner; a corner run at rc_pairs of its MOS
# section's corner, a resistor-only deck at rc_res_pairs. Every device corner that ran
# must have run at its pair, and every run's included netlists at one RC corner.
proc consist::rc_pairs {bench result want {decl {}}} {
    if {![dict exists $result rc_runs] || ![dict size [dict get $result rc_runs]]} {
        return [list "$bench: the post-layout result records no rc_runs (the RC corner of each run)"]
    }
    set bad {}
    set mc [expr {[dict get [runs $decl $bench] set] eq "mc"}]
    dict for {job r} [dict get $result rc_runs] {
        set secs [dict get $r sections]
        set wantrc ""
        if {$mc || [llength [lsearch -all -inline -glob $secs *_mismatch]]} {
            set wantrc [dict get $want mc_rc_corner]
            set what "mc_rc_corner"
        } elseif {[llength [set m [lsearch -all -inline -regexp $secs {^mos_}]]]} {
            set c [string range [lindex $m 0] 4 end]
            set what "rc_pairs $c"
            if {[dict exists $want rc_pairs $c]} { set wantrc [dict get $want rc_pairs $c] }
        } elseif {[llength [set m [lsearch -all -inline -regexp $secs {^res_}]]]} {
            set c [string range [lindex $m 0] 4 end]
            set what "rc_res_pairs $c"
            if {[dict exists $want rc_res_pairs $c]} { set wantrc [dict get $want rc_res_pairs $c] }
        } else {
            lappend bad "$bench: run $job ran sections {$secs}: no device corner"
            continue
        }
        if {[dict get $r rc] ne $wantrc} {
            lappend bad "$bench: run $job (sections {$secs}) ran at RC corner [dict get $r rc], spec $what: {$wantrc}"
        }
    }
    return $bad
}
