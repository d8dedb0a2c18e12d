# timed.tcl: run one flow step, keep its output in a log and record its time.
#   tclsh flow/timed.tcl <cell> <step> <logfile> <command> ?args...?
# Writes build/<cell>/times/<step>.tcl {step <step> seconds S rc N}; exits with the
# command's code (2 when the command could not be started, naming it).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
lassign $argv cell step log
set cmd [lrange $argv 3 end]
set t0 [clock milliseconds]
if {[catch {hovrat::run $log {*}$cmd} rc]} {
    puts stderr "$step: $rc"
    exit 2
}
hovrat::write_result [file join [hovrat::build_dir] $cell times $step.tcl] \
    [dict create step $step seconds [hovrat::since $t0] rc $rc]
if {$rc != 0} { puts stderr "$step: exit $rc, see $log" }
exit $rc
