# test_consistency.tcl: what the benches actually ran equals the spec table's values, so
# the table cannot drift from what is simulated: corners (model sections of the decks that
# ran), temperatures and supplies (read back by the decks' sensor), Monte Carlo seed base
# and sample count, the summing-node voltage and I_REF (of the decks that ran), and the
# netlist pairs (every row's bench ran on every netlist the row is gated on, the rc run on
# the extracted netlist). The comparison is tests/consist.tcl (shared with the mutation
# proofs).
#   tclsh tests/test_consistency.tcl ?mode?      (mode: ci, the default, or full)
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set mode [expr {[llength $argv] ? [lindex $argv 0] : "ci"}]
set root [hovrat::root]
set spec [hovrat::spec_load]
set c [dict get $spec conditions]
set want [hovrat::spec_conditions $mode]

# the benches and netlists the flow runs: the cell's declaration (the Makefile reads the
# same through flow/cellinfo.tcl), against the spec table's netlists
set decl [hovrat::cell usrc_mini]
set benches [dict get $decl benches]
check cell_netlists_are_spec {[lsort [dict get $decl netlists]] eq [lsort [dict get $c netlists]]} \
    "cells/usrc_mini/cell.tcl: [dict get $decl netlists], spec: [dict get $c netlists]"
set rc [catch {exec make -s -C $root -n flow MODE=$mode CELL=usrc_mini 2>@1} mk]
foreach b $benches {
    foreach nl [dict get $c netlists] {
        check "make_runs:$b-$nl" {[string match "*flow/sim.tcl usrc_mini $b $nl $mode*" $mk] || [file exists [hovrat::result_path usrc_mini $b $nl $mode]]} \
            "make -n flow does not run bench $b on $nl"
    }
}

# every row's bench is one the flow runs
dict for {id row} [dict get $spec rows] {
    set b [dict get $row bench]
    if {$b eq "-" || [dict get $row cell] ne "usrc_mini"} continue
    if {"layout" in [dict get $row netlists]} {
        check "row_bench_run:$id" {$b in {drc lvs geom extract}} "bench $b"
    } else {
        check "row_bench_run:$id" {$b in $benches} "bench $b not among the cell's benches: $benches"
    }
}

source [file join $root tests consist.tcl]
foreach b $benches {
    foreach nl [dict get $c netlists] {
        set p [hovrat::result_path usrc_mini $b $nl $mode]
        if {![check "ran:$b-$nl" {[file exists $p]} "no $p"]} continue
        set r [hovrat::read_result $p]
        check "netlist_recorded:$b-$nl" {[dict get $r netlist] eq $nl} "result says [dict get $r netlist]"
        # the conditions read back from what ngspice ran, against the spec table
        set bad [consist::result $b $r $want]
        check "conditions_ran:$b-$nl" {[llength $bad] == 0} [join $bad {; }]
        if {$nl eq "rc" && [dict exists $r netlist_file]} {
            check "rc_is_extracted:$b" {[string match *extract/usrc_mini.rc.spice [dict get $r netlist_file]]} \
                [dict get $r netlist_file]
        }
    }
}

# the hand analysis (sizing.tcl) against the simulated operating point it assumed
source [file join $root cells usrc_mini sizing.tcl]
set sz [usrc_mini::sizing [hovrat::kitdir]]
foreach nl [dict get $c netlists] {
    set p [hovrat::result_path usrc_mini mc_check $nl $mode]
    if {![file exists $p]} continue
    set r [hovrat::read_result $p]
    set gmid [dict get $r figures gm_id]
    check "hand_gm_over_id:$nl" {abs($gmid / [dict get $sz gm_I] - 1.0) < 0.15} \
        "hand 2/Vov = [format %.3g [dict get $sz gm_I]] /V, simulated [format %.3g $gmid] /V"
    set pred [dict get $r figures sigma_pair_pred]
    check "hand_sigma_pair:$nl" {abs($pred / [dict get $sz sigpair_pred] - 1.0) < 0.15} \
        "hand [format %.3g [dict get $sz sigpair_pred]], from simulated gm/Id [format %.3g $pred]"
}
done
