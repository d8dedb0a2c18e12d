# cells: usrc_mini usrc_array idiv
# test_mc_conditions.tcl: the Monte Carlo benches run every Monte Carlo condition of the
# spec table and gate the worst (flow/sim.tcl hsim::mc_run, hsim::mc_merge).
#   tclsh tests/test_mc_conditions.tcl ?mode?      (mode: ci, the default, or full)
# (1) The worst-case merge, on planted per-condition results, for every binding row of a
#     built cell whose bench is a Monte Carlo one, with the conditions that bench runs:
#     each condition alone just past the limit (by 0.1 %, the others well inside) fails the
#     row's gate and the result names that condition; each condition alone just inside
#     (the others well inside) passes; equal values keep the first condition.
# (2) The flow's results: every gated figure of a Monte Carlo bench is the worst of its
#     conditions' own results (read from their folders), named where the worst is; the
#     consistency comparison (tests/consist.tcl) passes the result as it ran and fails it
#     with one condition left out, one condition's temperature or corner altered, or two
#     conditions swapped (the conditions are read back from what ngspice ran).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] consist.tcl]
set ::hsim_noauto 1
source [file join [file dirname [info script]] .. flow sim.tcl]
set mode [expr {[llength $argv] ? [lindex $argv 0] : "ci"}]
set spec [hovrat::spec_load]
set want [hovrat::spec_conditions $mode]

# the binding rows of the built cells gated on a Monte Carlo bench
set mcrows {}
foreach id [dict get $spec order] {
    set row [dict get $spec rows $id]
    set cell [dict get $row cell]
    if {[dict get $row kind] ne "binding" || ![hovrat::cell_built $cell]} continue
    set bench [dict get $row bench]
    set decl [hovrat::cell $cell]
    if {$bench ni [dict get $decl benches] || [dict get [hsim::runs_of $decl $bench] set] ne "mc"} continue
    lappend mcrows $id
}
check mc_rows_found {[llength $mcrows] >= 7} "rows: $mcrows"

# ---- (1) the merge on planted per-condition results
# per: {q result ...} with the row's figure at value vals(i) for condition i
proc planted {ctx qs figure vals} {
    set per {}
    foreach q $qs v $vals {
        set secs {}
        if {[dict get $q mos] ne "-"} { lappend secs mos_[dict get $q mos]_mismatch }
        if {[dict get $q res] ne "-"} { lappend secs res_[dict get $q res]_mismatch }
        set sup [expr {[dict get $q supply] eq "-" ? "none" : [dict get $q supply]}]
        lappend per $q [dict create conditions [dict create corners {} sections $secs \
                temps [list [dict get $q temp]] supplies [list $sup] seed_base 1000 samples 40] \
            figures [dict create $figure $v other [expr {-$v}]] \
            where [dict create $figure [dict create state S1]] detail [dict create label [dict get $q label]]]
    }
    return [hsim::mc_merge $ctx $per]
}
foreach id $mcrows {
    set row [dict get $spec rows $id]
    set cell [dict get $row cell]; set bench [dict get $row bench]; set fig [dict get $row figure]
    set decl [hovrat::cell $cell]
    set r [hsim::runs_of $decl $bench]
    set qs [hovrat::mc_bench_conditions [dict get $want mc_conditions] [dict get $r models] [dict get $r supply]]
    set n [llength $qs]
    check "mc_conditions_several:$id" {$n >= 3} "the bench runs $n conditions"
    set ctx [dict create cell $cell bench $bench out [file join [hovrat::build_dir] tests mc_conditions $bench]]
    set lim [expr {[dict get $row limit] / [dict get $hovrat::units [dict get $row unit]]}]
    set max [expr {[dict get $row side] eq "max"}]
    set well [expr {$max ? 0.5 * $lim : 2.0 * $lim}]
    foreach {case f verdict} [list past [expr {$max ? 1.001 : 0.999}] fail inside [expr {$max ? 0.999 : 1.001}] pass] {
        for {set i 0} {$i < $n} {incr i} {
            set vals [lrepeat $n $well]
            lset vals $i [expr {$f * $lim}]
            set m [planted $ctx $qs $fig $vals]
            set v [hovrat::verdict $row [dict get $m figures $fig]]
            set q [lindex $qs $i]
            set named [dict get $m where $fig mc_condition]
            check "mc_gate_${case}_alone:$id:[dict get $q label]" \
                {[dict get $v verdict] eq $verdict && [dict get $m detail worst_condition $fig] eq [dict get $q label]
                 && [string match "*[dict get $q temp] C*" $named]} \
                "condition [dict get $q label] at [format %.6g [dict get $v value]] [dict get $row unit] (limit [dict get $row limit]): [dict get $v verdict]; the result names $named ([dict get $m detail worst_condition $fig])"
        }
    }
    # a tie keeps the first condition (the typical one)
    set m [planted $ctx $qs $fig [lrepeat $n $well]]
    check "mc_tie_keeps_first:$id" {[dict get $m detail worst_condition $fig] eq [dict get [lindex $qs 0] label]} \
        "kept [dict get $m detail worst_condition $fig]"
}

# ---- (2) the flow's results
set benches {}
foreach id $mcrows {
    set row [dict get $spec rows $id]
    dict lappend benches [dict get $row cell] [dict get $row bench]
}
foreach cell [hovrat::run_cells] {
    set decl [hovrat::cell $cell]
    foreach bench [dict get $decl benches] {
        if {[dict get [hsim::runs_of $decl $bench] set] ne "mc"} continue
        foreach nl [dict get $decl bench_netlists $bench] {
            set p [hovrat::result_path $cell $bench $nl $mode]
            if {![check "mc_ran:$cell:$bench-$nl" {[file exists $p]} "no $p"]} continue
            set res [hovrat::read_result $p]
            set ctx [dict create cell $cell bench $bench]
            set per [hovrat::mc_results $res]
            set wq [hovrat::mc_norm_cut [consist::want_mc $decl $bench $want $mode $nl]]
            check "mc_every_condition:$cell:$bench-$nl" {[llength $per] == [llength $wq]} \
                "[llength $per] condition results, the table [llength $wq]"
            # the gated figures: the worst of the conditions' own
            dict for {f v} [dict get $res figures] {
                set side [hsim::fig_side $ctx $f]
                if {$side eq "abs"} continue
                set best ""; set at ""
                foreach lr $per {
                    lassign $lr label r
                    set x [dict get $r figures $f]
                    if {$best eq "" || ($side eq "max" ? $x > $best : $x < $best)} { set best $x; set at $label }
                }
                check "mc_worst_of_conditions:$cell:$bench-$nl:$f" \
                    {$v == $best && [dict get $res detail worst_condition $f] eq $at} \
                    "result $v at [dict get $res detail worst_condition $f], the conditions' worst $best at $at"
            }
            # the consistency comparison: as ran, and planted
            set bad [consist::result $bench $res $want $decl]
            check "mc_consist_as_ran:$cell:$bench-$nl" {![llength $bad]} [join $bad {; }]
            set got [dict get $res conditions mc_conditions]
            set planted [list drop_last [lrange $got 0 end-1] \
                warmer [lreplace $got end end [lreplace [lindex $got end] 2 2 [expr {[lindex $got end 2] + 1}]]] \
                corner [lreplace $got 0 0 [lreplace [lindex $got 0] [expr {[lindex $got 0 0] eq "-" ? 1 : 0}] \
                    [expr {[lindex $got 0 0] eq "-" ? 1 : 0}] [expr {[lindex $got 0 0] eq "-" ? "nokit" : "sf"}]]] \
                swapped [lreplace $got 0 1 [lindex $got 1] [lindex $got 0]]]
            foreach {case alt} $planted {
                set r2 $res
                dict set r2 conditions mc_conditions $alt
                set bad [consist::result $bench $r2 $want $decl]
                check "mc_consist_planted_$case:$cell:$bench-$nl" {[lsearch -glob $bad "*Monte Carlo conditions*"] >= 0} \
                    "conditions {$alt} accepted: {$bad}"
            }
        }
    }
}

# ---- (3) conditions left out of make test's R+C runs (spec mc_skip_rc_ci): a table naming
# one leaves it out of what the rc runs of mode ci must have run (and only there); every
# rc result of a Monte Carlo bench in mode ci records what it left out, as the table says
# (consist: a result that does not record it, or records another, fails), and the unmet
# list that make test prints names each gated row with the condition not run
set fh [open [hovrat::spec_file]]; set text [read $fh]; close $fh
set ci [dict get $spec conditions mc_conditions_ci]
set q [lindex $ci end]
set f [file join [hovrat::build_dir] tests mc_conditions spec_skip.tcl]
hovrat::write_file $f [regsub -line {^condition mc_skip_rc_ci .*$} $text "condition mc_skip_rc_ci [list [list $q]]"]
set decl [hovrat::cell usrc_array]
set w2 [hovrat::spec_conditions ci $f]
set rcq [consist::want_mc $decl mc $w2 ci rc]
set schq [consist::want_mc $decl mc $w2 ci schematic]
check mc_skip_rc_only {[llength $rcq] == [llength $ci] - 1 && [llength $schq] == [llength $ci]
    && [lindex $q 2] ni [lmap x $rcq {lindex $x 2}]} "rc wants {$rcq}, schematic {$schq}"
set wf [hovrat::spec_conditions full $f]
check mc_skip_not_in_full {[llength [consist::want_mc $decl mc $wf full rc]] == [llength [dict get $wf mc_conditions]]} \
    "make (full) runs every condition on rc"
set skip [expr {$mode eq "ci" ? [dict get $want mc_skip_rc_ci] : {}}]
set u [hovrat::format_unmet $mode]
set sect ""
regexp {Monte Carlo conditions not run[^\n]*\n(.*?)\nstretch rows} $u -> sect
check mc_skip_section {[llength $skip] == 0 ? $sect eq "" : $sect ne ""} "the unmet list's section: {$sect}"
foreach id $mcrows {
    set row [dict get $spec rows $id]
    if {"rc" ni [dict get $row netlists]} continue
    set p [hovrat::result_path [dict get $row cell] [dict get $row bench] rc $mode]
    if {![file exists $p]} continue
    set r [hovrat::read_result $p]
    set d [hovrat::cell [dict get $row cell]]
    set wsk [consist::want_skipped $d [dict get $row bench] $want $mode rc]
    foreach x $wsk {
        check "mc_skip_named:$id:[hovrat::mc_label $x]" {[regexp -line "^  $id +\\S+ +rc: not run at .*[string map {. \\.} $x]" $sect]} \
            "the unmet list does not name $id as not run at {$x}: {$sect}"
    }
    if {[llength $wsk]} {
        foreach {case alt} [list unrecorded {} other [list [lindex $ci 0]]] {
            set r2 $r
            if {$alt eq {}} { dict unset r2 conditions mc_skipped } else { dict set r2 conditions mc_skipped $alt }
            set bad [consist::result [dict get $row bench] $r2 $want $d]
            check "mc_skip_planted_$case:$id" {[lsearch -glob $bad "*not run*"] >= 0} "accepted: {$bad}"
        }
    }
}
done
