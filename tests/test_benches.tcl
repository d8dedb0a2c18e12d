# cells: usrc_mini
# runs: {-netlist schematic -reuse} {-netlist rc -reuse}
# tests/test_benches.tcl: the usrc_mini simulation benches against their independent
# checks (tests/agree_*.tcl), repeatability of the Monte Carlo and error handling.
#
#   tclsh tests/test_benches.tcl ?-netlist schematic|rc? ?-mode ci|full? ?-reuse?
#
# Runs the six benches (flow/sim.tcl) into their usual folders build/usrc_mini/sim/
# <mode>/<bench>-<netlist>/ (hovrat::result_path; with -reuse, reads what is there), then
# the extra runs into build/usrc_mini/sim/<mode>/test-<netlist>/. Prints "PASS name" / "FAIL name: why" lines;
# exits 1 on any FAIL.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]
source [file join $root cells usrc_mini sizing.tcl]

set kind schematic
set mode ci
set reuse 0
set usage "usage: tclsh tests/test_benches.tcl ?-netlist schematic|rc? ?-mode ci|full? ?-reuse?"
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -netlist { set kind [lindex $argv [incr i]] }
        -mode    { set mode [lindex $argv [incr i]] }
        -reuse   { set reuse 1 }
        default  { puts stderr $usage; exit 2 }
    }
}
if {$kind ni {schematic rc} || $mode ni {ci full}} { puts stderr $usage; exit 2 }

set fails 0
proc pass {name} { puts "PASS $name" }
proc fail {name why} { global fails; incr fails; puts "FAIL $name: $why" }
proc check {name cond why} { if {$cond} { pass $name } else { fail $name $why } }

set sim [file join $root flow sim.tcl]
set tclsh [info nameofexecutable]
# the benches' folders: where the spec table's reader looks (as flow/sim.tcl writes)
if {[info commands ::hovrat::result_path] ne ""} {
    set simroot [file dirname [file dirname [hovrat::result_path usrc_mini dc $kind $mode]]]
} else {
    set simroot [file join $root build usrc_mini sim]
}
set testout [file join $simroot test-$kind]

# Run flow/sim.tcl; returns {exitcode output}.
proc sim {args} {
    global sim tclsh root
    set rc [catch {exec $tclsh $sim usrc_mini {*}$args 2>@1} out opts]
    if {$rc == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 99 $out]
}

# Run a tclsh script text with an environment change; returns {exitcode output}.
proc tcl_with_env {envmod script args} {
    global tclsh
    # (never unset the whole env array: Tcl then stops passing changes to children)
    set saved {}
    foreach {k v} $envmod {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 {}]}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {exec $tclsh {*}$args << $script 2>@1} out opts]
    dict for {k sv} $saved {
        if {[lindex $sv 0]} { set ::env($k) [lindex $sv 1] } else { unset -nocomplain ::env($k) }
    }
    if {$rc == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 99 $out]
}

# the verdict of the spec table's row id on an SI value (the gate the flow applies)
set spec_rows [dict get [hovrat::spec_load] rows]
proc gate {id si} {
    global spec_rows
    return [dict get [hovrat::verdict [dict get $spec_rows $id] $si] verdict]
}

proc result {bench {dir ""}} {
    global simroot kind
    if {$dir eq ""} { set dir [file join $simroot $bench-$kind] }
    return [hovrat::read_result [file join $dir result.tcl]]
}

proc fig {res name} {
    if {![dict exists $res figures $name]} { error "no figure $name" }
    return [dict get $res figures $name]
}

proc relclose {a b tol} {
    set m [expr {max(abs($a), abs($b))}]
    if {$m == 0} { return 1 }
    return [expr {abs($a - $b) / $m <= $tol}]
}

proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- the benches
set order {dc rout mc dc_check rout_check mc_check}
set ran {}
foreach b $order {
    if {$reuse && [file exists [file join $simroot $b-$kind result.tcl]]} {
        lappend ran $b
        continue
    }
    lassign [sim $b $kind $mode] rc out
    if {$rc == 0} {
        pass "run_$b"
        lappend ran $b
    } else {
        fail "run_$b" "exit $rc: [string range $out 0 600]"
    }
}
if {[llength $ran] != [llength $order]} {
    puts "FAIL benches: not every bench ran; the comparisons are skipped"
    exit 1
}
foreach b $order { set R($b) [result $b] }

set ::hsim_noauto 1
source $sim
set cond [hovrat::spec_conditions $mode]
# (what each bench ran against the spec table: tests/test_consistency.tcl)
foreach b $order {
    check "netlist_$b" [expr {[dict get $R($b) netlist] eq $kind && [dict get $R($b) step] eq $b}] \
        "step [dict get $R($b) step] netlist [dict get $R($b) netlist]"
}

# ---------------------------------------------------------------- main vs check
# Each figure against its independent check: tests/agree_dc.tcl (dc vs dc_check) and
# tests/agree_rout_mc.tcl (rout vs rout_check, mc vs mc_check). Each returns a list of
# {name ok why}; the mutation proofs (tests/test_mut_*.tcl) apply the same procs to
# results of mutated bench copies.
source [file join $root tests agree_dc.tcl]
source [file join $root tests agree_rout_mc.tcl]
foreach c [concat [agree::dc $R(dc) $R(dc_check)] [agree::rout $R(rout) $R(rout_check)] \
                  [agree::each agree::mc $R(mc) $R(mc_check)]] {
    lassign $c name ok why
    check $name $ok $why
}

# ---------------------------------------------------------------- Monte Carlo repeatability
# (a second full run gives the same samples byte for byte: tests/test_repro.tcl); sample
# K alone runs every Monte Carlo condition, each against its line in that condition's run
set per [hovrat::mc_results $R(mc)]
set lines [split [string trim [readfile [file join [dict get [lindex $per 0 1] detail samples_file]]]] \n]
set n [llength $lines]
check mc_sample_count [expr {$n == [hovrat::samples_of $mode usrc_mini]}] "$n samples in samples.tcl"
foreach K [lsort -unique -integer [list 0 [expr {$n / 2 + 1}] [expr {$n - 1}]]] {
    set d [file join $testout mc-k$K]
    lassign [sim mc $kind $mode -sample $K -out $d] rc out
    if {$rc != 0} { fail mc_sample_$K "exit $rc: $out"; continue }
    foreach lr $per {
        lassign $lr label r
        set full [lindex [split [string trim [readfile [dict get $r detail samples_file]]] \n] $K]
        set f [file join [file dirname $d] $label [file tail $d] samples.tcl]
        set alone [expr {[file exists $f] ? [string trim [readfile $f]] : "(no $f)"}]
        check mc_sample_${K}:$label [expr {$alone eq $full}] "alone '$alone', in the full run '$full'"
    }
}
# a sample's draw differs from its neighbour's (the seed is really used)
check mc_samples_differ [expr {[lindex $lines 0] ne [lindex $lines 1] \
    && [lrange [lindex $lines 0] 1 end] ne [lrange [lindex $lines 1] 1 end]}] \
    "samples 0 and 1 identical"

# (planted faults of the dc benches: tests/test_mut_dc.tcl)

# ---------------------------------------------------------------- errors
set cases [file join $root tests cases]
set missing [file join $cases no_such_netlist.spice]
lassign [sim dc $kind $mode -netlist $missing -out [file join $testout dc-missing]] rc out
check error_missing_netlist [expr {$rc == 2 && [string first $missing $out] >= 0}] \
    "exit $rc, message: $out"

set bad [file join $cases usrc_mini_badpins.sim.spice]
hovrat::write_file $bad "* pins in the wrong order\n.subckt usrc_mini UMIRR UCAS DAB DA DB DBB OUTP OUTN VSS\n.ends\n"
lassign [sim dc $kind $mode -netlist $bad -out [file join $testout dc-badpins]] rc out
check error_bad_pins [expr {$rc == 2 && [string first "$bad:2:" $out] >= 0}] \
    "exit $rc, message: $out"

set script [string map [list @SIM@ $sim @OUT@ [file join $testout dc-xx] @KIND@ $kind] {
    set ::hsim_noauto 1
    source {@SIM@}
    proc hovrat::spec_conditions {mode} {
        return {corners {tt xx} temps {27} supplies {3.3} seed_base 1000 samples 4
                mc_conditions {{tt typ 27 3.3}}
                v_sum 0.70 i_ref 16e-6 netlists {schematic rc}}
    }
    if {[catch {hsim::main {usrc_mini dc @KIND@ ci -out {@OUT@}}} msg]} {
        puts stderr "sim.tcl: $msg"
        exit 2
    }
    exit 0
}]
lassign [tcl_with_env {} $script] rc out
check error_unknown_corner [expr {$rc == 2 && [string match "*unknown corner 'xx'*" $out]}] \
    "exit $rc, message: $out"

lassign [tcl_with_env [list PDK_ROOT [file join $testout no_kit_here]] "" $sim usrc_mini dc $kind $mode \
    -out [file join $testout dc-nokit]] rc out
check error_nokit [expr {$rc == 2 && [string match "*nokit*" $out]}] "exit $rc, message: $out"

lassign [tcl_with_env [list PATH [file join $testout no_tools_here]] "" $sim usrc_mini dc $kind $mode \
    -out [file join $testout dc-notool]] rc out
check error_no_ngspice [expr {$rc == 2 && [string match "*ngspice*" $out]}] "exit $rc, message: $out"

lassign [sim dc $kind $mode -sample 0 -out [file join $testout dc-sample]] rc out
check error_sample_without_samples [expr {$rc == 2 && [string match "*bench dc draws no samples*" $out]}] "exit $rc, message: $out"

lassign [sim nosuchbench $kind $mode] rc out
check error_unknown_bench [expr {$rc == 2 && [string match "*nosuchbench*" $out]}] "exit $rc, message: $out"

puts [expr {$fails == 0 ? "ALL PASS" : "$fails FAIL"}]
exit [expr {$fails == 0 ? 0 : 1}]
