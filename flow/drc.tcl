# drc.tcl: the DRC gate (kit KLayout deck: main, extra and antenna rules, no density).
#
#   tclsh flow/drc.tcl <gds> <topcell> <rundir>
#
# Runs $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py single
# process, single thread (--mp=1 --density_thr=1: the threaded extra-rules deck once hung
# for 28 min; the thread count of both decks comes from --density_thr) with --antenna
# (off by default in the kit) and --no_density (density belongs to the finished tile),
# counts the violations itself from the merged .lyrdb and checks from the deck's own log
# which rule tables ran (drc::tables). Required: main (ihp-sg13g2.drc), its FEOL and
# BEOL parts, extra (rule_decks/sg13g2_maximal.drc) and antenna (rule_decks/antenna.drc).
# A table that did not run fails the gate, named, however clean the report.
# Writes <rundir>/result.tcl:
#   step drc  variant <HOVRAT_VARIANT or rundir name>  verdict pass|fail  seconds
#   figures {violations N tables_off N faults N}
#       violations  markers in the merged report (summed over item multiplicities)
#       tables_off  required tables that did not run (0..5)
#       faults      violations + tables_off (the gate: 0)
#   detail  {rules {rule count ...} tables {main 1 extra 1 antenna 1 feol 1 beol 1}
#            tables_off {table why ...} report <lyrdb> log <log>}
# Exit 0 pass, 1 violations or a table off, 2 tool/kit/input error (result written with
# verdict fail and detail {error <message>}).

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

# The rule tables the kit deck ran, read from run_drc.py's log (its own lines and those of
# the KLayout decks it starts, in one file) and confirmed in the report: a table is on
# (1) only when every log line below is there and the report lists the table's marker rule
# (KLayout writes a category for every rule a deck executed, violated or not).
#   main     "Running IHP-SG13G2 main checks on design"      (run_drc.py, before the deck)
#            "KLayout DRC run for tables 'main' completed"  (ihp-sg13g2.drc, at its end)
#   feol     "FEOL enabled: true", "Running all FEOL rules"  (ihp-sg13g2.drc; --no_feol
#            turns them into "FEOL enabled: false")           marker Gat.a
#   beol     "BEOL enabled: true", "Running all BEOL rules"   marker M1.b
#   extra    "Running IHP-SG13G2 sg13g2_maximal checks", "KLayout DRC run for maximum
#            ruleSet completed", "Completed running Sg13g2_maximal checks."  marker Gat.a3
#            (--disable_extra_rules drops them)
#   antenna  "Running IHP-SG13G2 antenna checks", "Starting running IHP-SG13G2 Klayout DRC
#            antenna runset", "Completed running Antenna checks."  marker Ant.a
#            (only with --antenna)
# feol and beol need main too. Returns {tables {name 0|1 ...} off {name why ...}}.
namespace eval drc {
    variable required {main extra antenna feol beol}
    variable evidence {
        main    {lines {{Running IHP-SG13G2 main checks on design}
                        {KLayout DRC run for tables 'main' completed}} marker {}}
        feol    {lines {{FEOL enabled: true} {Running all FEOL rules}} marker Gat.a}
        beol    {lines {{BEOL enabled: true} {Running all BEOL rules}} marker M1.b}
        extra   {lines {{Running IHP-SG13G2 sg13g2_maximal checks}
                        {KLayout DRC run for maximum ruleSet completed}
                        {Completed running Sg13g2_maximal checks.}} marker Gat.a3}
        antenna {lines {{Running IHP-SG13G2 antenna checks}
                        {Starting running IHP-SG13G2 Klayout DRC antenna runset}
                        {Completed running Antenna checks.}} marker Ant.a}
    }
}

proc drc::tables {log categories} {
    variable required
    variable evidence
    set fh [open $log]; set text [read $fh]; close $fh
    set tables {}
    set off {}
    foreach t $required {
        set why {}
        foreach line [dict get $evidence $t lines] {
            if {[string first $line $text] < 0} { lappend why "no '$line' in the log" }
        }
        set mk [dict get $evidence $t marker]
        if {$mk ne "" && $mk ni $categories} { lappend why "no rule $mk in the report" }
        if {$t in {feol beol} && [dict get $tables main] == 0} { lappend why "main did not run" }
        dict set tables $t [expr {[llength $why] == 0}]
        if {[llength $why]} { dict set off $t [join $why "; "] }
    }
    return [dict create tables $tables off $off]
}

# The rule names (categories) a report lists, violated or not.
proc drc::lyrdb_categories {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set out {}
    foreach {m name} [regexp -all -inline {<category>\s*<name>'?([^<']*)'?</name>} $text] {
        lappend out $name
    }
    return [lsort -unique $out]
}

proc drc::main {argv} {
    set t0 [clock milliseconds]
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/drc.tcl <gds> <topcell> <rundir>"
        return 2
    }
    lassign $argv gds top rundir
    set rundir [file normalize $rundir]
    set variant [hovrat::variant_of $rundir]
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
            --path=$gds --topcell=$top --run_dir=$kdir --no_density --antenna --mp=1 --density_thr=1]
        # the tables' reports are merged into <gds stem>_<top>_full.lyrdb; when only one
        # table ran there is nothing to merge and its own report is the only one
        set report [file join $kdir [file rootname [file tail $gds]]_${top}_full.lyrdb]
        if {![file exists $report]} {
            set one [glob -nocomplain -directory $kdir *.lyrdb]
            if {[llength $one] != 1} {
                error "KLayout DRC wrote no merged report (exit $rc): [hovrat::log_tail $log]"
            }
            set report [lindex $one 0]
        }
        set counts [drc::lyrdb_counts $report]
        set tb [drc::tables $log [drc::lyrdb_categories $report]]
        set n 0
        dict for {k v} $counts { incr n $v }
        if {($n == 0) != ($rc == 0)} {
            error "run_drc.py exit $rc disagrees with $n violations in $report (see $log)"
        }
    } msg]} {
        return [hovrat::step_error $res $resfile $t0 drc $msg]
    }
    set tables [dict get $tb tables]
    set off [dict get $tb off]
    set noff [dict size $off]
    set faults [expr {$n + $noff}]
    dict set res verdict [expr {$faults == 0 ? "pass" : "fail"}]
    dict set res seconds [hovrat::since $t0]
    dict set res figures [dict create violations $n tables_off $noff faults $faults]
    set det [dict create rules $counts tables $tables]
    if {$noff} { dict set det tables_off $off }
    dict set det report $report
    dict set det log $log
    dict set res detail $det
    hovrat::write_result $resfile $res
    puts "drc $variant: [dict get $res verdict] ($n violations[expr {$n ? ": $counts" : ""}]) in [dict get $res seconds] s"
    dict for {t why} $off { puts "drc $variant: rule table $t did not run: $why" }
    return [expr {$faults == 0 ? 0 : 1}]
}

exit [drc::main $argv]
