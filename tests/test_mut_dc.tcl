# cells: usrc_mini
# test_mut_dc.tcl: the dc benches' planted faults (each gate past its limit must fail, a
# just-inside twin must pass, on the gate the flow applies: hovrat::verdict on the spec
# row), repeatability of their worst-case conditions, and mutation proofs that
# tests/agree_dc.tcl catches wrong figures of bench dc and check dc_check.
#
#   tclsh tests/test_mut_dc.tcl ?-mode ci|full?
#
# Planted netlists (schematic, written here into tests/cases/ at run time) are simulated
# into build/tests/mut_dc/; the mutation proofs re-reduce the flow's own ngspice runs
# (build/usrc_mini/sim/<mode>/dc*-<netlist>/run, made by `make test` or flow/sim.tcl) with
# mutated copies of the bench scripts (tests/mutlib.tcl): no new simulation, except the
# deck-temperature mutation, which must run (one dc run) and is caught by
# tests/consist.tcl. Prints `PASS name` / `FAIL name: why`.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] mutlib.tcl]
source [file join [file dirname [info script]] agree_dc.tcl]
source [file join [file dirname [info script]] consist.tcl]
set root [hovrat::root]
source [file join $root cells usrc_mini sizing.tcl]

set mode [mut::mode $argv test_mut_dc.tcl]

set out [file join [hovrat::build_dir] tests mut_dc]
set cases [file join $root tests cases]
interp alias {} gate {} mut::gate
interp alias {} fig {} mut::fig
# Run a bench on a netlist into build/tests/mut_dc/<tag>; the result dict, or "" after a FAIL.
proc runbench {bench netlist tag} {
    global out
    return [mut::runbench $bench $netlist [file join $out $tag] run_]
}

# ---------------------------------------------------------------- planted netlists
set siz [usrc_mini::sizing [hovrat::kitdir]]
set src [file join $root cells usrc_mini usrc_mini.sp]
set good [hovrat::netlist $src $siz sim]
set ws [dict get $siz w_s]

# XMA1 (one half of unit A) resized: unit A moves by about half the factor's excess.
# name factor {row verdict ...}: the verdicts the gate must give on bench dc's figure.
set wide {
    wideA1          1.10  {usrc_i_max fail usrc_ab_sys fail}
    wideA1_in       1.001 {usrc_i_max pass usrc_ab_sys pass}
    wideA1_abpast   1.003 {usrc_ab_sys fail usrc_i_max pass}
    wideA1_imaxpast 1.03  {usrc_i_max fail}
    wideA1_imaxin   1.01  {usrc_i_max pass}
    narrowA1        0.97  {usrc_i_min fail}
    narrowA1_in     0.99  {usrc_i_min pass}
}
set figof {usrc_i_max i_unit_max usrc_i_min i_unit_min usrc_ab_sys ab_sys_max usrc_leak i_leak_max}
foreach {name f want} $wide {
    set nl [file join $cases usrc_mini_$name.sim.spice]
    plant_netlist $nl usrc_mini "XMA1 (one half of unit A) drawn w = [hovrat::um_text [expr {$f * $ws}]] ($f x w_s)" \
        [hovrat::netlist $src $siz sim [dict create XMA1 [dict create w [expr {$f * $ws}]]]]
    set r [runbench dc $nl dc-$name]
    if {$r eq ""} continue
    check fault_${name}_variant {[dict get $r variant] eq "usrc_mini_$name"} "variant [dict get $r variant]"
    foreach {row v} $want {
        set k [dict get $figof $row]
        check fault_${name}_$row {[gate $row [fig $r $k]] eq $v} \
            "XMA1 w x $f: $k [fig $r $k] gives [gate $row [fig $r $k]] on $row, expected $v"
    }
}

# Switch gates of unit A swapped (DA drives the OUTN switch): dc_check's own gate table
# must see the sense reversed; the good netlist (the flow's run) keeps +1.
set swapped [regsub -line {^(XSAP OUTP) DA } $good {\1 DAB }]
set swapped [regsub -line {^(XSAN OUTN) DAB } $swapped {\1 DA }]
if {$swapped eq $good} {
    check fault_swapA 0 "could not plant the swap"
} else {
    set nl [file join $cases usrc_mini_swapA.sim.spice]
    plant_netlist $nl usrc_mini "the switch gates of unit A swapped: XSAP (to OUTP) on DAB, XSAN (to OUTN) on DA" $swapped
    set r [runbench dc_check $nl dc_check-swapA]
    if {$r ne ""} {
        check fault_swapA_state_sense {[fig $r state_sense] == -1} \
            "DA/DAB swapped: state_sense [fig $r state_sense], expected -1"
    }
}
set pgood [file join [mut::simdir dc_check schematic $mode] result.tcl]
if {[file exists $pgood]} {
    set rg [hovrat::read_result $pgood]
    check fault_swapA_twin_good_state_sense {[fig $rg state_sense] == 1} \
        "good netlist: state_sense [fig $rg state_sense]"
} else {
    check fault_swapA_twin_good_state_sense 0 "no flow result $pgood (run make test or flow/sim.tcl dc_check schematic $mode)"
}

# Leaky switches: an ideal resistor from OUTN to VSS inside the cell (test input only),
# sized for the given current per off switch at v_sum (the OUTN side has two off switches
# when both units steer to OUTP): R = v_sum / (2 I). Both routes must give the gate's
# verdict, agree on the leak, and put it at the side it was planted.
set vsum [dict get [hovrat::spec_conditions $mode] v_sum]
set leaks {
    leak10n  10e-9  fail
    leak5n5  5.5e-9 fail
    leak4n   4e-9   pass
}
set leakruns {}
foreach {name i want} $leaks {
    set r [format %.6g [expr {$vsum / (2.0 * $i)}]]
    set what "an ideal leak RLEAKN ($r ohm) from OUTN to VSS, $i A per off switch at v_sum"
    set t [mut::before_ends usrc_mini $good [list "* planted (test input): $what" "RLEAKN OUTN VSS $r"]]
    if {$t eq ""} { check fault_$name 0 "could not plant the leak"; continue }
    set nl [mut::plant usrc_mini $name $what $t]
    if {[mut::leak_cases $name $nl $i $want usrc_leak runbench agree::dc_leak fault_] ne ""} {
        dict set leakruns $name 1
    }
}

# (repeatability: a second simulation of every bench gives byte-identical figures and
# where-dicts: tests/test_repro.tcl)

# ---------------------------------------------------------------- mutation proofs
# Each mutation: a copy of the benches with one change, the flow's runs reduced again by
# it; agree::dc against the unmutated other bench must now report a failure. The control
# (unmutated copy) must agree everywhere, else the proofs prove nothing.
set ctl [mut::copy_benches dc_control {}]
set base {}
foreach kind {schematic rc} {
    set ok 1
    foreach b {dc dc_check} {
        if {![file isdirectory [file join [mut::simdir $b $kind $mode] run]]} {
            check mut_flow_runs_$b-$kind 0 "no flow runs in [mut::simdir $b $kind $mode] (run make test or flow/sim.tcl $b $kind $mode)"
            set ok 0
            continue
        }
        if {[catch {mut::rereduce $b $kind $mode $ctl [mut::simdir $b $kind $mode] \
                [file join $out control $b-$kind]} res]} {
            check mut_control_$b-$kind 0 $res
            set ok 0
            continue
        }
        dict set base $kind $b $res
    }
    if {!$ok} continue
    set f [mut::failing [agree::dc [dict get $base $kind dc] [dict get $base $kind dc_check]]]
    check mut_control_agree_$kind {[llength $f] == 0} "the unmutated re-reduction disagrees: $f"
    # the re-reduction gives the flow's own figures (the flow's results are current)
    foreach b {dc dc_check} {
        set flow [hovrat::read_result [file join [mut::simdir $b $kind $mode] result.tcl]]
        check mut_control_same_$b-$kind {[dict get $flow figures] eq [dict get $base $kind $b figures] \
            && [dict get $flow where] eq [dict get $base $kind $b where]} \
            "re-reduced {[dict get $base $kind $b figures]}, the flow's result {[dict get $flow figures]}: re-run flow/sim.tcl $b $kind $mode"
    }
}

# name bench {file regexp replacement ...}
set mutations {
    dc_leak_x1000 dc {
        dc.tcl {set lk3 \[expr \{abs\(\$in\(S3\)\) / 2\.0\}\]} {set lk3 [expr {abs($in(S3)) / 2000.0}]}
        dc.tcl {set lk4 \[expr \{abs\(\$ip\(S4\)\) / 2\.0\}\]} {set lk4 [expr {abs($ip(S4)) / 2000.0}]}
    }
    dc_unit_ab_swap dc {
        dc.tcl {\[list \$ip\(S1\) A S1\] \[list \$in\(S1\) B S1\]} {[list $ip(S1) B S1] [list $in(S1) A S1]}
        dc.tcl {\[list \$ip\(S2\) B S2\] \[list \$in\(S2\) A S2\]} {[list $ip(S2) A S2] [list $in(S2) B S2]}
    }
    dc_min_for_max dc {
        dc.tcl {(hsim::worst acc i_unit_max \$i \[concat \$where state \$s unit \$u\]) max} {\1 min}
    }
    dc_unit_x2 dc {
        dc.tcl {set ip\(\$s\) \[dict get \$r ip\]} {set ip($s) [expr {2.0 * [dict get $r ip]}]}
    }
    dc_check_leak_no_count dc_check {
        dc_check.tcl {\[expr \{abs\(\$raw\) / \$noff\}\]} {[expr {abs($raw) / 1.0}]}
    }
    dc_check_pairs_swap dc_check {
        dc_check.tcl {variable pairs \{A \{0 1\} B \{2 3\}\}} {variable pairs {A {2 3} B {0 1}}}
    }
}
proc agree_dc_pair {pair} { return [agree::dc [dict get $pair dc] [dict get $pair dc_check]] }
foreach {name bench muts} $mutations {
    foreach c [mut::prove $name $bench $muts $base $mode $out agree_dc_pair] {
        lassign $c cname ok why
        check $cname {$ok} $why
    }
}

# A swapped side in dc's off-side table: the good cell is symmetric, so only the planted
# one-sided leak can tell; re-reduce that run (no new simulation).
if {[dict exists $leakruns leak10n]} {
    set muts {dc.tcl {lappend offside \[list \$c \$t \$v OUTN \$in\(S3\)\] \[list \$c \$t \$v OUTP \$ip\(S4\)\]}
                     {lappend offside [list $c $t $v OUTP $in(S3)] [list $c $t $v OUTN $ip(S4)]}}
    set bd [mut::copy_benches dc_offside_swap $muts]
    set chk [hovrat::read_result [file join $out dc_check-leak10n result.tcl]]
    if {[catch {mut::rereduce dc schematic $mode $ctl [file join $out dc-leak10n] \
            [file join $out dc_offside_swap ctl-dc]} ctl_dc]} {
        check mut_dc_offside_swap_control 0 $ctl_dc
    } else {
        set f0 [mut::failing [agree::dc_leak $ctl_dc $chk]]
        check mut_dc_offside_swap_control {[llength $f0] == 0} "unmutated re-reduction of the leaky run disagrees: $f0"
    }
    if {[catch {mut::rereduce dc schematic $mode $bd [file join $out dc-leak10n] \
            [file join $out dc_offside_swap dc]} res]} {
        check mut_dc_offside_swap_leak10n 0 $res
    } else {
        set f [mut::failing [agree::dc_leak $res $chk]]
        if {[llength $f]} { puts "  dc_offside_swap (leak10n) caught by: $f" }
        check mut_dc_offside_swap_leak10n {[llength $f] > 0} "agree::dc_leak accepts dc's swapped off sides"
    }
} else {
    check mut_dc_offside_swap_leak10n 0 "the planted leak10n runs are missing"
}

# The deck's temperature changed under its labels (needs a simulation: one dc run, the
# cheapest bench): the read-back conditions must disagree with the spec (tests/consist.tcl).
set want [hovrat::spec_conditions $mode]
set bd [mut::copy_benches dc_deck_temp {dc.sp {option temp=\$t} {option temp=30}}]
set d [file join $out dc_deck_temp dc-schematic]
lassign [mut::sim dc schematic $mode -benchdir $bd -out $d] rc msg
if {$rc != 0} {
    check mut_dc_deck_temp 0 "exit $rc: [string range $msg 0 400]"
} else {
    set bad [consist::result dc [hovrat::read_result [file join $d result.tcl]] $want]
    if {[llength $bad]} { puts "  dc_deck_temp caught by consist: [join $bad {; }]" }
    check mut_dc_deck_temp {[llength $bad] > 0} "consist::result accepts a deck run at 30 C for every temperature"
}

done
