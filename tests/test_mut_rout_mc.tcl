# cells: usrc_mini
# test_mut_rout_mc.tcl: mutation proofs for benches rout and mc against their independent
# checks rout_check and mc_check (tests/agree_rout_mc.tcl) and the read-back conditions
# (tests/consist.tcl).
#
#   tclsh tests/test_mut_rout_mc.tcl ?-mode ci|full?
#
# Each mutation is a copy of the benches with one change (tests/mutlib.tcl); the flow's own
# ngspice runs (build/usrc_mini/sim/<mode>/<bench>-<netlist>/run, made by `make test` or
# flow/sim.tcl) are reduced again by it: no new simulation, except the Monte Carlo deck
# run at 125 C, which must run (the ci samples once, schematic, typical condition) and is caught by
# tests/consist.tcl. An unmutated copy (control) must agree everywhere and reproduce the
# flow's figures, else the proofs prove nothing. Prints `PASS name` / `FAIL name: why`.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] mutlib.tcl]
source [file join [file dirname [info script]] agree_rout_mc.tcl]
source [file join [file dirname [info script]] consist.tcl]

set mode [mut::mode $argv test_mut_rout_mc.tcl]

set out [file join [hovrat::build_dir] tests mut_rout_mc]
set want [hovrat::spec_conditions $mode]
set decl [hovrat::cell usrc_mini]
set benches {rout rout_check mc mc_check}

proc agree_of {pair} {
    return [concat [agree::rout [dict get $pair rout] [dict get $pair rout_check]] \
                   [agree::each agree::mc [dict get $pair mc] [dict get $pair mc_check]]]
}

# ---------------------------------------------------------------- control
set ctl [mut::copy_benches rout_mc_control {}]
set base {}
foreach kind {schematic rc} {
    foreach b $benches {
        set sd [mut::simdir $b $kind $mode]
        if {![file isdirectory [file join $sd run]]} {
            check mut_flow_runs_$b-$kind 0 "no flow runs in $sd (run make test or flow/sim.tcl $b $kind $mode)"
            continue
        }
        if {[catch {mut::rereduce $b $kind $mode $ctl $sd [file join $out control $b-$kind]} res]} {
            check mut_control_$b-$kind 0 $res
            continue
        }
        dict set base $kind $b $res
        # the re-reduction gives the flow's own figures (the flow's results are current)
        set flow [hovrat::read_result [file join $sd result.tcl]]
        check mut_control_same_$b-$kind {[dict get $flow figures] eq [dict get $res figures] \
            && [dict get $flow where] eq [dict get $res where]} \
            "re-reduced {[dict get $res figures]}, the flow's result {[dict get $flow figures]}: re-run flow/sim.tcl $b $kind $mode"
        set bad [consist::result $b $res $want $decl]
        check mut_control_consist_$b-$kind {[llength $bad] == 0} [join $bad {; }]
    }
    if {[dict exists $base $kind] && [dict size [dict get $base $kind]] == [llength $benches]} {
        set f [mut::failing [agree_of [dict get $base $kind]]]
        check mut_control_agree_$kind {[llength $f] == 0} "the unmutated re-reduction disagrees: $f"
    }
}

# (repeatability: a second simulation of every bench gives byte-identical figures and
# where-dicts: tests/test_repro.tcl)

# ---------------------------------------------------------------- mutation proofs
# name bench what {file regexp replacement ...}; each is re-reduced on both netlists and
# agree::rout / agree::mc against the unmutated other bench must report a failure.
set mutations {
    rout_min_for_max rout {(a) rout reports the minimum of comp over the conditions as comp_max} {
        rout.tcl {(hsim::worst acc comp_max \$comp \$where) max} {\1 min}
    }
    rout_interp_sign rout {(b) sign flip in rout's interpolation of the compliance point} {
        rout.tcl {\$pv \+ \(\$thr - \$pi\) \*} {$pv - ($thr - $pi) *}
    }
    mc_unit_as_pair mc {(c) mc reports the unit sigma as sigma_pair} {
        mc.tcl {sigma_pair \$sp mean_pair} {sigma_pair [expr {$sa / $ma}] mean_pair}
    }
    mc_pair_over_sqrt2 mc {(c) mc reports sigma_pair / sqrt 2 (the unit sigma from the pair)} {
        mc.tcl {sigma_pair \$sp mean_pair} {sigma_pair [expr {$sp / sqrt(2.0)}] mean_pair}
    }
    mc_pair_times_sqrt2 mc {(c) mc reports sigma_pair x sqrt 2} {
        mc.tcl {sigma_pair \$sp mean_pair} {sigma_pair [expr {$sp * sqrt(2.0)}] mean_pair}
    }
    mc_pair_17_high mc {(d) mc's sigma_pair 17 % high} {
        mc.tcl {sigma_pair \$sp mean_pair} {sigma_pair [expr {1.17 * $sp}] mean_pair}
    }
    mc_pair_17_low mc {(d) mc's sigma_pair 17 % low} {
        mc.tcl {sigma_pair \$sp mean_pair} {sigma_pair [expr {0.83 * $sp}] mean_pair}
    }
}
foreach {name bench what muts} $mutations {
    foreach c [mut::prove $name $bench $muts $base $mode $out agree_of] {
        lassign $c cname ok why
        check $cname {$ok} "$what: $why"
    }
}

# ---------------------------------------------------------------- read-back mutations
# Bench rout's compliance threshold changed (re-reduction): its reported comp_drop is its
# own, so its conditions disagree with the spec.
set name rout_drop_x2
if {[catch {mut::copy_benches $name {rout.tcl {set tol \[dict get \$ctx cond comp_drop\]} {set tol [expr {2 * [dict get $ctx cond comp_drop]}]}}} bd]} {
    check mut_$name 0 $bd
} elseif {[catch {mut::rereduce rout schematic $mode $bd [mut::simdir rout schematic $mode] \
        [file join $out $name rout-schematic]} res]} {
    check mut_$name 0 $res
} else {
    set bad [consist::result rout $res $want $decl]
    if {[llength $bad]} { puts "  $name caught by consist: [join $bad {; }]" }
    check mut_$name {[llength $bad] > 0 && [string match "*comp_drop*" $bad]} \
        "consist::result accepts rout with twice the threshold comp_drop"
}
# rout_check's reduction threshold no longer the one its decks bisected at: the bracket
# the decks left does not hold the reduction's threshold, and the reduction refuses.
set name rout_check_drop_x2
if {[catch {mut::copy_benches $name {rout_check.tcl {set drop \[dict get \$ctx cond comp_drop\]} {set drop [expr {2 * [dict get $ctx cond comp_drop]}]}}} bd]} {
    check mut_$name 0 $bd
} else {
    set rc [catch {mut::rereduce rout_check schematic $mode $bd [mut::simdir rout_check schematic $mode] \
        [file join $out $name rout_check-schematic]} res]
    if {$rc} { puts "  $name refused: [string range $res 0 200]" }
    check mut_$name {$rc && [string match "*threshold*" $res]} \
        "rout_check reduced with another threshold than its decks ran: [string range $res 0 300]"
}

# (e) The Monte Carlo deck run at 125 C under its labels (needs a simulation: the mode's
# samples once, schematic, at the typical condition alone, 27 C by its label): the
# read-back temperature must disagree with the spec.
set bd [mut::copy_benches mc_deck_125 {mc.sp {\.temp \{\{MCTEMP\}\}} {.temp 125}}]
set d [file join $out mc_deck_125 mc-schematic]
lassign [mut::sim mc schematic $mode -benchdir $bd -out $d -mc typical] rc msg
if {$rc != 0} {
    check mut_mc_deck_125 0 "exit $rc: [string range $msg 0 400]"
} else {
    set r [hovrat::read_result [file join $d result.tcl]]
    set bad [consist::result mc $r $want $decl]
    if {[llength $bad]} { puts "  mc_deck_125 caught by consist: [join $bad {; }]" }
    check mut_mc_deck_125 {[llength $bad] > 0 && [lsort -real [dict get $r conditions temps]] == 125} \
        "consist::result accepts an mc deck run at 125 C (read back temps {[dict get $r conditions temps]}): {$bad}"
}

done
