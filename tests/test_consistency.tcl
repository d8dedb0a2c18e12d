# cells: each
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

source [file join $root tests consist.tcl]
# the typical Monte Carlo condition of a bench (the table's first, cut to the bench's decks)
proc typical_of {cell bench} {
    return [lindex [hovrat::mc_norm_cut [consist::want_mc [hovrat::cell $cell] $bench $::want]] 0]
}
foreach cell [hovrat::run_cells] {
    # the benches and netlists the flow runs: the cell's declaration (the Makefile reads the
    # same through flow/cellinfo.tcl), against the spec table's netlists
    set decl [hovrat::cell $cell]
    set benches [dict get $decl benches]
    foreach b $benches {
        set bnl [dict get $decl bench_netlists $b]
        check "cell_netlists_are_spec:$cell:$b" {[lsort $bnl] eq [lsort [dict get $c netlists]]} \
            "cells/$cell/cell.tcl: bench $b runs on {$bnl}, spec netlists {[dict get $c netlists]}"
    }
    set rc [catch {exec make -s -C $root -n flow MODE=$mode CELL=$cell 2>@1} mk]
    foreach b $benches {
        foreach nl [dict get $decl bench_netlists $b] {
            check "make_runs:$cell:$b-$nl" {[string match "*flow/sim.tcl $cell $b $nl $mode*" $mk] || [file exists [hovrat::result_path $cell $b $nl $mode]]} \
                "make -n flow does not run bench $b on $nl"
        }
    }

    # the extraction ran at every RC corner the cell's post-layout runs take, each netlist
    # naming its corner in its header
    set xr [file join [hovrat::build_dir] $cell extract result.tcl]
    if {[check "extracted:$cell" {[file exists $xr]} "no $xr"]} {
        set x [hovrat::read_result $xr]
        set need [hovrat::rc_corners_needed $cell]
        set got [expr {[dict exists $x conditions rc_corners] ? [dict get $x conditions rc_corners] : {}}]
        check "extract_rc_corners:$cell" {$got eq $need} "extracted at {$got}, the rc runs take {$need}"
        foreach rcc $got {
            set f [hovrat::rc_netlist [file dirname $xr] $cell $rcc]
            set head ""
            if {[file exists $f]} { set fh [open $f]; set head [read $fh 2000]; close $fh }
            check "extract_rc_header:$cell:$rcc" {[regexp -line "^\\* rc_corner $rcc: Magic extract style [string map {( \\( ) \\)} [hovrat::rc_style $rcc]]\$" $head]} \
                "$f: [string range $head 0 200]"
        }
    }

    # every row's bench is one the flow runs
    dict for {id row} [dict get $spec rows] {
        set b [dict get $row bench]
        if {$b eq "-" || [dict get $row cell] ne "$cell"} continue
        if {"layout" in [dict get $row netlists]} {
            check "row_bench_run:$id" {$b in {drc lvs geom extract}} "bench $b"
        } else {
            check "row_bench_run:$id" {$b in $benches} "bench $b not among the cell's benches: $benches"
        }
    }

    foreach b $benches {
        foreach nl [dict get $decl bench_netlists $b] {
            set p [hovrat::result_path $cell $b $nl $mode]
            if {![check "ran:$cell:$b-$nl" {[file exists $p]} "no $p"]} continue
            set r [hovrat::read_result $p]
            check "netlist_recorded:$cell:$b-$nl" {[dict get $r netlist] eq $nl} "result says [dict get $r netlist]"
            # the conditions read back from what ngspice ran, against the spec table
            set bad [consist::result $b $r $want $decl]
            check "conditions_ran:$cell:$b-$nl" {[llength $bad] == 0} [join $bad {; }]
            if {$nl eq "rc" && [dict exists $r netlist_file]} {
                check "rc_is_extracted:$cell:$b" {[string match *extract/$cell.rc.spice [dict get $r netlist_file]]} \
                    [dict get $r netlist_file]
            }
            # the RC corner of each post-layout run against the spec table's pairs, and the
            # netlists it included: each the extraction's file of that RC corner
            if {$nl eq "rc"} {
                set bad [consist::rc_pairs $b $r $want $decl]
                check "rc_pairs:$cell:$b" {[llength $bad] == 0} [join $bad {; }]
                set bad {}
                if {[dict exists $r rc_runs]} {
                    dict for {job run} [dict get $r rc_runs] {
                        foreach f [dict get $run files] {
                            set of [lindex [split [file tail $f] .] 0]
                            if {$f ne [file normalize [hovrat::rc_netlist [file join [hovrat::build_dir] $of extract] $of [dict get $run rc]]]} {
                                lappend bad "run $job at [dict get $run rc] included $f"
                            }
                        }
                    }
                }
                check "rc_netlists_of_corner:$cell:$b" {![llength $bad]} [join $bad {; }]
            }
            # the other cells the bench includes (cell.tcl uses): their netlist of the same kind
            if {[dict exists $decl uses $b]} {
                foreach other [dict get $decl uses $b] {
                    set f [expr {[dict exists $r uses_files $other] ? [dict get $r uses_files $other] : ""}]
                    set pat [expr {$nl eq "rc" ? "*extract/$other.rc.spice" : "*netlist/$other.sim.spice"}]
                    check "uses_netlist:$cell:$b-$nl:$other" {[string match $pat $f]} "the result names {$f} for $other"
                }
            }
        }
    }
}

# the hand analysis (sizing.tcl) against the simulated operating point it assumed, for
# the cells whose mc_check measures it (figures gm_id, sigma_pair_pred): at the typical
# condition, the first of the Monte Carlo conditions (the hand analysis's)
foreach cell [hovrat::run_cells] {
  set sz [hovrat::cell_sizing $cell [hovrat::kitdir]]
  foreach nl [dict get $c netlists] {
    set p [hovrat::result_path $cell mc_check $nl $mode]
    if {![file exists $p]} continue
    lassign [lindex [hovrat::mc_results [hovrat::read_result $p]] 0] label r
    check "hand_at_typical:$cell:$nl" {[dict get $r conditions mc_conditions] eq [list [typical_of $cell mc_check]]} \
        "the first condition $label ran {[dict get $r conditions mc_conditions]}"
    if {![dict exists $r figures gm_id]} continue
    set gmid [dict get $r figures gm_id]
    check "hand_gm_over_id:$cell:$nl" {abs($gmid / [dict get $sz gm_I] - 1.0) < 0.15} \
        "hand 2/Vov = [format %.3g [dict get $sz gm_I]] /V, simulated [format %.3g $gmid] /V"
    set pred [dict get $r figures sigma_pair_pred]
    check "hand_sigma_pair:$cell:$nl" {abs($pred / [dict get $sz sigpair_pred] - 1.0) < 0.15} \
        "hand [format %.3g [dict get $sz sigpair_pred]], from simulated gm/Id [format %.3g $pred]"
  }
}
# the Monte Carlo pair sigma of every cell against its hand Pelgrom prediction (sizing.tcl
# sigpair_pred, from the kit's mismatch coefficients and the hand gm/I): a route that
# shares nothing with the bench but the kit file. Within 15 %: the sample sigma of 40
# samples (7 pairs each in the array, one in the spine) scatters by 4 to 11 %; a unit sigma
# reported for the pair's (1/sqrt 2, -29 %) or twice it fails
# (a cell's sizing may name its own Monte Carlo figure and prediction: key hand_sigma
# {bench figure pred ?values_per_sample n?}; the divider's is the sigma of its ratio
# error, P and N pooled: 2 values per sample. With values_per_sample the window is the
# sample sigma's own scatter, 5 % plus 3 standard errors (1 / sqrt(2 n) of n values):
# 0.29 for 40 samples (ci: it catches a factor 2, not sqrt 2; the bench check's exact
# recomputation of mc's statistics catches sqrt 2 there), 0.125 for 400 (full: both))
proc hand_sigma_ok {sim pred tol} { expr {abs($sim / $pred - 1.0) < $tol} }
foreach cell [hovrat::run_cells] {
  set sz [hovrat::cell_sizing $cell [hovrat::kitdir]]
  set hs [dict create bench mc figure sigma_pair pred [dict get $sz sigpair_pred]]
  if {[dict exists $sz hand_sigma]} { set hs [dict merge $hs [dict get $sz hand_sigma]] }
  set pred [dict get $hs pred]
  foreach nl [dict get $c netlists] {
    set p [hovrat::result_path $cell [dict get $hs bench] $nl $mode]
    if {![check "mc_ran:$cell:$nl" {[file exists $p]} "no $p"]} continue
    lassign [lindex [hovrat::mc_results [hovrat::read_result $p]] 0] label res
    check "hand_pelgrom_at_typical:$cell:$nl" {[dict get $res conditions mc_conditions] eq [list [typical_of $cell [dict get $hs bench]]]} \
        "the first condition $label ran {[dict get $res conditions mc_conditions]}"

    set sim [dict get $res figures [dict get $hs figure]]
    set tol 0.15
    if {[dict exists $hs values_per_sample]} {
        set n [expr {[dict get $res conditions samples] * [dict get $hs values_per_sample]}]
        set tol [expr {0.05 + 3.0 / sqrt(2.0 * $n)}]
    }
    check "hand_pelgrom_sigma_pair:$cell:$nl" {[hand_sigma_ok $sim $pred $tol]} \
        "Monte Carlo [format %.4g $sim], hand Pelgrom [format %.4g $pred] (window [format %.3f $tol])"
    # a unit sigma for the pair's (1/sqrt 2, -29 %) must fall outside the window even
    # when the sample sigma itself sits at its edge: windows up to 0.145 (29 % / 2)
    if {![dict exists $hs values_per_sample] || $tol <= 0.5 * (1.0 - 1.0 / sqrt(2.0))} {
        check "hand_pelgrom_catches_unit_for_pair:$cell:$nl" {![hand_sigma_ok [expr {$sim / sqrt(2.0)}] $pred $tol]} ""
    }
    check "hand_pelgrom_catches_pair_x2:$cell:$nl" {![hand_sigma_ok [expr {$sim * 2.0}] $pred $tol]} ""
    check "hand_pelgrom_catches_pair_half:$cell:$nl" {![hand_sigma_ok [expr {$sim / 2.0}] $pred $tol]} ""
  }
}
done
