# run.tcl: run every tests/test_*.tcl (each prints `PASS name` / `FAIL name: why` lines)
# of the cells of this run, then print the count as `N passed, N failed` and exit 1 on
# any failure.
#   tclsh tests/run.tcl ?test_name ...?
# The cells of the run: $HOVRAT_CELLS (`make test CELL=x` exports it), else every cell
# (hovrat::run_cells). Each test file says on its first line which cells it needs:
#   # cells: <cell> ?<cell> ...?   runs when every one of them is in the run
#   # cells: each                  runs always, over the run's cells (hovrat::run_cells)
#   # cells: none                  needs no cell's results: runs always
# A file left out is named in the output; a file without the line fails.
# Logs and the summary go to build/tests/ ($HOVRAT_TESTS_OUT when set: a nested run of
# the tests by a test keeps its logs apart).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
set logdir [file join [hovrat::root] build tests]
if {[info exists ::env(HOVRAT_TESTS_OUT)] && $::env(HOVRAT_TESTS_OUT) ne ""} { set logdir $::env(HOVRAT_TESTS_OUT) }
set dir [file join [hovrat::root] tests]
set only $argv
set pass 0; set fail 0
set failed {}
if {[catch {hovrat::run_cells} cells]} { puts stderr "run: $cells"; exit 2 }
set allcells [hovrat::built_cells]
puts "cells of this run: $cells"
set leftout {}
# A test may ask to be run several times with arguments: a header line
#   # runs: {args of run 1} {args of run 2} ...
set jobs {}
foreach f [lsort [glob -directory $dir test_*.tcl]] {
    set base [file rootname [file tail $f]]
    if {[llength $only] && $base ni $only} continue
    set fh [open $f]; set head [read $fh 4000]; close $fh
    set first [lindex [split $head \n] 0]
    if {![regexp {^# cells: (.+)$} $first -> need] || [catch {llength $need}]} {
        incr fail
        lappend failed "$base: tests/$base.tcl:1: no `# cells: <cell> ...|each|none` line"
        continue
    }
    set need [string trim $need]
    if {$need in {each none}} {
        set need {}
    } else {
        set bad [lmap c $need { if {$c in $allcells} continue; set c }]
        if {[llength $bad]} {
            incr fail
            lappend failed "$base: tests/$base.tcl:1: cells: '[join $bad]' not a cell (cells: $allcells; or each, none)"
            continue
        }
        set out [lmap c $need { if {$c in $cells} continue; set c }]
        if {[llength $out]} { lappend leftout "$base (needs $need)"; continue }
    }
    if {[regexp -line {^# runs: (.*)$} $head -> runs]} {
        foreach a $runs { lappend jobs $f "$base [join $a]" $a }
    } else {
        lappend jobs $f $base {}
    }
}
foreach {f name targs} $jobs {
    puts "== $name"
    set t0 [clock milliseconds]
    set log [file join $logdir [regsub -all {[^A-Za-z0-9_.-]+} $name _].log]
    file mkdir [file dirname $log]
    set rc [catch {exec tclsh $f {*}$targs < /dev/null |& tee $log >@ stdout} msg opts]
    set fh [open $log]; set out [read $fh]; close $fh
    set np 0; set nf 0
    foreach line [split $out \n] {
        if {[regexp {^PASS } $line]} { incr np }
        if {[regexp {^FAIL } $line]} { incr nf; lappend failed "$name: [string range $line 5 end]" }
    }
    if {$rc && $nf == 0} {
        # the script died without saying which case: that is a failure of its own
        incr nf
        lappend failed "$name: exited abnormally ([string trim [lindex [split [string trim $msg] \n] end]])"
    }
    if {$np == 0 && $nf == 0} {
        incr nf; lappend failed "$name: ran no case"
    }
    incr pass $np; incr fail $nf
    puts "-- $name: $np passed, $nf failed ([hovrat::since $t0] s)"
}
if {[llength $leftout]} {
    puts "left out, their cells are not in this run ($cells):"
    foreach t $leftout { puts "  $t" }
}
if {[llength $failed]} {
    puts "failed cases:"
    foreach f $failed { puts "  $f" }
}
set summary "$pass passed, $fail failed"
hovrat::write_file [file join $logdir summary.txt] "$summary\n"
puts $summary
exit [expr {$fail > 0}]
