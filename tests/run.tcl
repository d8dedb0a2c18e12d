# run.tcl: run every tests/test_*.tcl (each prints `PASS name` / `FAIL name: why` lines),
# then print the count as `N passed, N failed` and exit 1 on any failure.
#   tclsh tests/run.tcl ?test_name ...?
# Logs and the summary go to build/tests/ ($HOVRAT_TESTS_OUT when set: a nested run of
# the tests by a test keeps its logs apart).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
set logdir [file join [hovrat::root] build tests]
if {[info exists ::env(HOVRAT_TESTS_OUT)] && $::env(HOVRAT_TESTS_OUT) ne ""} { set logdir $::env(HOVRAT_TESTS_OUT) }
set dir [file join [hovrat::root] tests]
set only $argv
set pass 0; set fail 0
set failed {}
# A test may ask to be run several times with arguments: a header line
#   # runs: {args of run 1} {args of run 2} ...
set jobs {}
foreach f [lsort [glob -directory $dir test_*.tcl]] {
    set base [file rootname [file tail $f]]
    if {[llength $only] && $base ni $only} continue
    set fh [open $f]; set head [read $fh 4000]; close $fh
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
if {[llength $failed]} {
    puts "failed cases:"
    foreach f $failed { puts "  $f" }
}
set summary "$pass passed, $fail failed"
hovrat::write_file [file join $logdir summary.txt] "$summary\n"
puts $summary
exit [expr {$fail > 0}]
