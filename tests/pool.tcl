# pool.tcl: run commands a few at once (the tests' flow runs: DRC, LVS). Sourced by tests.
# jobs: name -> {cmd {..} env {..} log FILE}; at most maxjobs at once, each one's output
# (stdout and stderr) to its log. Returns name -> exit code (-1: no exit status).
namespace eval pool {}
proc pool::run {jobs maxjobs} {
    variable running {}
    variable codes {}
    set queue [dict keys $jobs]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $maxjobs} {
            set queue [lassign $queue name]
            set j [dict get $jobs $name]
            set envs {}
            if {[dict exists $j env]} { dict for {k v} [dict get $j env] { lappend envs $k=$v } }
            set log [dict get $j log]
            file mkdir [file dirname $log]
            set ch [open |[list env {*}$envs {*}[dict get $j cmd] < /dev/null 2>@1] r]
            set lf [open $log w]
            dict set running $name $ch
            fileevent $ch readable [list pool::done $name $ch $lf]
        }
        vwait ::pool::event
    }
    return $codes
}

proc pool::done {name ch lf} {
    variable running; variable codes
    puts -nonewline $lf [read $ch]
    if {![eof $ch]} return
    close $lf
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    dict unset running $name
    dict set codes $name $code
    set ::pool::event $name
}
