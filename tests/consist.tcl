# consist.tcl: what a bench ran (the conditions its result read back from ngspice: model
# section of the deck, sensor temperature, supply; I_REF and v_sum of the deck) against
# the spec table's own values for the mode. Sourced by test_consistency.tcl and the
# mutation proofs.
#
#   consist::result bench result want ?decl? -> list of disagreements (empty: consistent)
# want: hovrat::spec_conditions <mode>; decl: the cell's declaration (hovrat::cell), whose
# `runs` says what each bench runs (consist::runs); without it, benches whose name starts
# with mc run the Monte Carlo conditions (mc_conditions, MOS only), mc and mc_check on the
# mismatch sections. A Monte Carlo bench must have run every condition of the table (cut
# to its model families and supply; mode ci: mc_conditions_ci, less mc_skip_rc_ci on rc),
# in the table's order, each read back (conditions mc_conditions: hsim::mc_readback), and
# the sample count of its cell (hovrat::samples_of).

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
# the family's corners (mos: corners, res: res_corners) or <fam>_<c>_mismatch over its
# Monte Carlo conditions' corners (consist::want_mc), plus the nominal <fam>_<c> when runs
# nominal says so. A cell without runs keeps the old rule by bench name (mc: mismatch,
# mc_check: both, others: nominal over the corners).
# The Monte Carlo conditions a bench must have run (the table's, cut to what its decks
# hold: hovrat::mc_bench_conditions; on rc in mode ci less mc_skip_rc_ci): list of {mos res
# temp supply} ("-" for a part it has not).
proc consist::want_mc {decl bench want {mode ""} {kind ""}} {
    set r [runs $decl $bench]
    set qs [hovrat::mc_bench_conditions [dict get $want mc_conditions] [dict get $r models] [dict get $r supply]]
    set skip {}
    if {$mode eq "ci" && $kind eq "rc" && [dict exists $want mc_skip_rc_ci]} { set skip [hovrat::mc_norm [dict get $want mc_skip_rc_ci]] }
    set out {}
    foreach q $qs {
        if {[dict get $q from] in $skip} continue
        lappend out [list [dict get $q mos] [dict get $q res] [dict get $q temp] [dict get $q supply]]
    }
    return $out
}

# The table's conditions a bench's rc run in mode ci leaves out (mc_skip_rc_ci, among the
# conditions the bench runs): the result must record them (conditions mc_skipped), so the
# unmet list names them as not run.
proc consist::want_skipped {decl bench want {mode ""} {kind ""}} {
    if {$mode ne "ci" || $kind ne "rc" || ![dict exists $want mc_skip_rc_ci]} { return {} }
    set r [runs $decl $bench]
    set skip [hovrat::mc_norm [dict get $want mc_skip_rc_ci]]
    set out {}
    foreach q [hovrat::mc_bench_conditions [dict get $want mc_conditions] [dict get $r models] [dict get $r supply]] {
        if {[dict get $q from] in $skip} { lappend out [dict get $q from] }
    }
    return $out
}

proc consist::want_sections {decl bench want {mode ""} {kind ""}} {
    set r [runs $decl $bench]
    if {[dict get $r set] eq "mc"} {
        set wc {}; set wsec {}
        set nominal [expr {[dict exists $decl runs $bench] ? [dict get $r nominal] : $bench eq "mc_check"}]
        foreach q [want_mc $decl $bench $want $mode $kind] {
            lassign $q mos res
            foreach fam [dict get $r models] {
                set c [expr {$fam eq "res" ? $res : $mos}]
                if {$fam eq [lindex [dict get $r models] 0] && $c ni $wc} { lappend wc $c }
                foreach sec [concat [list ${fam}_${c}_mismatch] [expr {$nominal ? [list ${fam}_$c] : {}}]] {
                    if {$sec ni $wsec} { lappend wsec $sec }
                }
            }
        }
        return [list $wc $wsec]
    }
    if {![dict exists $decl runs $bench]} {
        set wc [dict get $want corners]
        return [list $wc [lmap c $wc { string cat mos_ $c }]]
    }
    set wc {}; set wsec {}
    foreach fam [dict get $r models] {
        foreach c [dict get $want [expr {$fam eq "mos" ? "corners" : "res_corners"}]] {
            if {[llength [dict get $r models]] == 1 || $fam eq [lindex [dict get $r models] 0]} { lappend wc $c }
            lappend wsec ${fam}_$c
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
    set mode [expr {[dict exists $result mode] ? [dict get $result mode] : ""}]
    set kind [expr {[dict exists $result netlist] ? [dict get $result netlist] : ""}]
    if {[dict get $r set] eq "mc"} {
        set wq [want_mc $decl $bench $want $mode $kind]
        set wt [lsort -unique -real [lmap q $wq { lindex $q 2 }]]
        set wsup [expr {[dict get $r supply] ? [lsort -unique -real [lmap q $wq { lindex $q 3 }]] : "none"}]
        # every condition, in the table's order, as each read back
        set gq [expr {[dict exists $got mc_conditions] ? [hovrat::mc_norm_cut [dict get $got mc_conditions]] : "none"}]
        if {$gq ne [hovrat::mc_norm_cut $wq]} {
            lappend bad "$bench: ran the Monte Carlo conditions {$gq}, spec {[hovrat::mc_norm_cut $wq]}"
        }
        set gsk [expr {[dict exists $got mc_skipped] ? [hovrat::mc_norm [dict get $got mc_skipped]] : {}}]
        set wsk [want_skipped $decl $bench $want $mode $kind]
        if {$gsk ne $wsk} {
            lappend bad "$bench: records the Monte Carlo conditions not run as {$gsk}, spec mc_skip_rc_ci {$wsk}"
        }
        set ws $wsup
    } else {
        set wt [dict get $want temps]
        set ws [dict get $want supplies]
    }
    if {![dict get $r supply]} { set ws none }
    lassign [want_sections $decl $bench $want $mode $kind] wc wsec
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
    if {[dict get $r set] eq "mc"} {
        set wn [dict create seed_base [dict get $want seed_base] samples [dict get $want samples]]
        if {[dict exists $decl name] && $mode ne ""} { dict set wn samples [hovrat::samples_of $mode [dict get $decl name]] }
        foreach k {samples seed_base} {
            if {![dict exists $got $k] || [dict get $got $k] != [dict get $wn $k]} {
                lappend bad "$bench: ran $k [expr {[dict exists $got $k] ? [dict get $got $k] : {none}}], spec [dict get $wn $k]"
            }
        }
    }
    # a cell-specific condition the bench records under the spec table's own name (e.g.
    # the array's ucas_window, ucas_replica) must be the table's value
    foreach k [dict keys $got] {
        if {$k in {corners sections temps supplies i_ref v_sum samples seed_base comp_vref comp_drop mc_conditions}} continue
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
