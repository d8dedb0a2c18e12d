# drc.tcl: the DRC gate (kit KLayout deck, main + extra rules, no density).
#
#   tclsh flow/drc.tcl <gds> <topcell> <rundir>
#
# Runs $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py single
# process, single thread (--mp=1 --density_thr=1: the threaded extra-rules deck once hung
# for 28 min; the thread count of both decks comes from --density_thr), counts the
# violations itself from the merged .lyrdb and writes <rundir>/result.tcl:
#   step drc  variant <HOVRAT_VARIANT or rundir name>  verdict pass|fail  seconds
#   figures {violations N}  detail {rules {rule count ...} report <lyrdb> log <log>}
# Exit 0 pass, 1 violations, 2 tool/kit/input error (result written with verdict fail and
# detail {error <message>}).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]

namespace eval drc {}

# Violations per rule from a KLayout report database: {rule count ...} (count summed over
# item multiplicities), or an error if the file is not a report database.
proc drc::lyrdb_counts {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    if {![string match *<report-database>* $text]} {
        error "$path: not a KLayout report database"
    }
    set counts [dict create]
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $body -> cat]} {
            error "$path: an item without a category"
        }
        set mult 1
        regexp {<multiplicity>(\d+)</multiplicity>} $body -> mult
        dict incr counts $cat $mult
    }
    return $counts
}

proc drc::main {argv} {
    set t0 [clock milliseconds]
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/drc.tcl <gds> <topcell> <rundir>"
        return 2
    }
    lassign $argv gds top rundir
    set rundir [file normalize $rundir]
    set variant [expr {[info exists ::env(HOVRAT_VARIANT)] && $::env(HOVRAT_VARIANT) ne ""
                       ? $::env(HOVRAT_VARIANT) : [file tail $rundir]}]
    set res [dict create step drc variant $variant verdict fail seconds 0 figures {} detail {}]
    set resfile [file join $rundir result.tcl]
    file mkdir $rundir
    set kdir [file join $rundir klayout]
    set log [file join $rundir drc.log]
    if {[catch {
        set kit [hovrat::kitdir]
        set py [hovrat::python_exe]
        hovrat::need_tool klayout
        if {![file readable $gds]} { error "bad input: $gds: no such GDS file" }
        set gds [file normalize $gds]
        # a fresh KLayout folder: the verdict must come from this run's report only
        file delete -force $kdir
        file mkdir $kdir
        set rc [hovrat::run $log $py [file join $kit libs.tech klayout tech drc run_drc.py] \
            --path=$gds --topcell=$top --run_dir=$kdir --no_density --mp=1 --density_thr=1]
        # main + extra rules are merged into <gds stem>_<top>_full.lyrdb
        set report [file join $kdir [file rootname [file tail $gds]]_${top}_full.lyrdb]
        if {![file exists $report]} {
            error "KLayout DRC wrote no merged report (exit $rc): [hovrat::log_tail $log]"
        }
        set counts [drc::lyrdb_counts $report]
        set n 0
        dict for {k v} $counts { incr n $v }
        if {($n == 0) != ($rc == 0)} {
            error "run_drc.py exit $rc disagrees with $n violations in $report (see $log)"
        }
    } msg]} {
        dict set res seconds [hovrat::since $t0]
        dict set res detail [dict create error $msg]
        hovrat::write_result $resfile $res
        puts stderr "drc: $msg"
        return 2
    }
    dict set res verdict [expr {$n == 0 ? "pass" : "fail"}]
    dict set res seconds [hovrat::since $t0]
    dict set res figures [dict create violations $n]
    dict set res detail [dict create rules $counts report $report log $log]
    hovrat::write_result $resfile $res
    puts "drc $variant: [dict get $res verdict] ($n violations[expr {$n ? ": $counts" : ""}]) in [dict get $res seconds] s"
    return [expr {$n == 0 ? 0 : 1}]
}

exit [drc::main $argv]
