# testlib.tcl: what every tests/test_*.tcl shares.
#   check name {expr} why   prints `PASS name` or `FAIL name: why`
#   run_tcl envprefix script args   runs tclsh script (relative to the repo) -> {rc out}
#   done                    exits 1 when a check failed
set ::test_failed 0
proc check {name cond why} {
    if {[catch {uplevel 1 [list expr $cond]} ok]} {
        puts "FAIL $name: error: $ok"; set ::test_failed 1; return 0
    }
    if {$ok} { puts "PASS $name"; return 1 }
    regsub -all {\s+} $why " " why
    puts "FAIL $name: [string range $why 0 400]"
    set ::test_failed 1
    return 0
}
proc run_tcl {prefix script args} {
    set cmd [concat $prefix [list tclsh [file join [hovrat::root] $script]] $args]
    set rc [catch {exec {*}$cmd < /dev/null 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [dict create rc $rc out $out]
}
proc done {} { exit $::test_failed }
