# drc.tcl: the DRC gate (the kit's full KLayout deck, antenna rules on, no density or fill).
#
#   tclsh flow/drc.tcl <gds> <topcell> <rundir>
#   tclsh flow/drc.tcl -judge <log> <report> <rundir>
#
# Runs $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py single
# process, single thread (--mp=1 --density_thr=1: the threaded extra-rules deck once hung
# for 28 min; the thread count of both decks comes from --density_thr) with --antenna
# (off by default in the kit) and --no_density (density and fill belong to the finished
# tile), nothing else switched off; counts the violations itself from the merged .lyrdb and
# holds, from the deck's own log and report, that every rule group of the full deck ran
# (drc::groups). A group that did not run fails the gate, named, however clean the report.
# -judge gives the verdict on the log and report of a finished run again, without running
# the kit (run_drc.py's exit taken from its closing line in the log).
# Writes <rundir>/result.tcl:
#   step drc  variant <rundir name>  verdict pass|fail  seconds
#   figures {violations N tables_off N faults N}
#       violations  markers in the merged report (summed over item multiplicities)
#       tables_off  rule groups that did not run (0..11)
#       faults      violations + tables_off (the gate: 0)
#   detail  {rules {rule count ...} tables {main 1 feol 1 ...}
#            tables_off {group why ...} report <lyrdb> log <log>}
# Exit 0 pass, 1 violations or a group off, 2 tool/kit/input error (result written with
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

# The rule groups of the kit's full deck and the evidence that each ran, all of which must
# hold (docs/flow.md). run_drc.py turns groups off while the deck runs clean: --no_feol,
# --no_beol, --no_offgrid, --no_angle, --no_recommended, --precheck_drc (nonprecheck),
# --disable_extra_rules, no --antenna, --table, --antenna_only, --density_only, --mp>1
# (per-table runs with FEOL/BEOL/PIN/FORBIDDEN off); --drc_json swaps the rule values.
#   log / nolog {} text  a line of the log holds / no line holds text
#   rules W {name ...}   each rule a category of the report (KLayout lists every rule a deck
#                        executed, violated or not) and executed per the log; asked only
#                        when the groups W ran (a recommended BEOL rule is BEOL's first)
#   json {} text         the line text <file>: the kit's own rule-values file
#   deck {} file         the report's generator is the kit's main deck (the report the
#                        others are merged into)
# A few rules a group, from every table file of FEOL and BEOL (across feol, beol,
# nonprecheck and recommended) and the drawn layers of off-grid and angle.
namespace eval drc {
    variable groups {
        main {
            log {} {Running IHP-SG13G2 main checks on design}
            log {} {tables selected: main}
            log {} {KLayout DRC run for tables 'main' completed}
            nolog {} {User-provided DRC rules JSON}
            json {} {Using DRC JSON file: }
            deck {} libs.tech/klayout/tech/drc/ihp-sg13g2.drc
        }
        feol {
            log {} {FEOL enabled: true}  nolog {} {FEOL enabled: false}
            log {} {Running all FEOL rules}
            log {} {CONNECTIVITY_RULES enabled: true.}
            rules {} {Act.a Act.b AFil.c1 TGO.f Gat.a Gat.b GFil.d Cnt.a Cnt.b}
        }
        beol {
            log {} {BEOL enabled: true}  nolog {} {BEOL enabled: false}
            log {} {Running all BEOL rules}
            rules {} {M1.a M1.b M2.a M5.b M1Fil.c V1.a V4.a TV1.a TM1.a TM1Fil.c TV2.a TM2.a
                      TM2Fil.c Pas.a Padc.a Pad.m Padb.a Seal.n LBE.a}
        }
        nonprecheck {
            log {} {PreCheck DRC enabled: false}  nolog {} {PreCheck DRC enabled: true}
            rules feol {NW.b PWB.e NBL.b pSD.c1 CntB.b1 Sdiod.b LU.b Gat.g Cnt.d AFil.c GFil.e}
            rules beol {M1.e M5.e V1.c TV1.c TV2.c Pas.c Pad.i Padb.d Seal.k MIM.c Slt.e1_M1
                        M1Fil.a2 TM1Fil.a1 TM2Fil.a1}
        }
        offgrid {
            log {} {OFFGRID enabled: true}  nolog {} {OFFGRID enabled: false}
            log {} {Starting 3.1. offgrid table}
            rules {} {activ_drw_Offgrid gatpoly_drw_Offgrid cont_drw_Offgrid psd_drw_Offgrid
                      thickgateox_drw_Offgrid nwell_drw_Offgrid metal1_drw_Offgrid
                      metal2_drw_Offgrid metal3_drw_Offgrid metal4_drw_Offgrid metal5_drw_Offgrid
                      via1_drw_Offgrid via4_drw_Offgrid topvia1_drw_Offgrid topmetal1_drw_Offgrid
                      topvia2_drw_Offgrid topmetal2_drw_Offgrid polyres_drw_Offgrid
                      salblock_drw_Offgrid extblock_drw_Offgrid}
        }
        angle {
            log {} {ANGLE enabled: true}  nolog {} {ANGLE enabled: false}
            log {} {Starting 3.2. angle table}
            rules {} {activ_drw_Acute gatpoly_drw_Acute metal1_drw_Acute metal5_drw_Acute
                      topmetal2_drw_Acute polyres_drw_Acute cont_drw_Angle90 via1_drw_Angle90
                      via4_drw_Angle90 topvia2_drw_Angle90 activ_drw_Angle45 gatpoly_drw_Angle45
                      metal1_drw_Angle45 metal2_drw_Angle45 metal5_drw_Angle45
                      topmetal1_drw_Angle45 topmetal2_drw_Angle45}
        }
        pin {
            log {} {PIN enabled: true}  nolog {} {PIN enabled: false}
            log {} {Running all PIN rules}
            log {} {Starting 7.4. PIN table}
            rules {} {Pin.a Pin.b Pin.e Pin.f_M2 Pin.f_M3 Pin.f_M4 Pin.f_M5 Pin.g Pin.h}
        }
        forbidden {
            log {} {FORBIDDEN enabled: true}  nolog {} {FORBIDDEN enabled: false}
            log {} {Running all FORBIDDEN rules}
            log {} {Starting 3.2. FORBIDDEN table}
            rules {} {forbidden.biwind forbidden.pemwind forbidden.baspoly forbidden.deepco
                      forbidden.pempoly forbidden.empoly forbidden.ldmos forbidden.pbiwind
                      forbidden.nodrc forbidden.flash forbidden.colwind}
        }
        extra {
            log {} {Running IHP-SG13G2 sg13g2_maximal checks}
            log {} {Starting running IHP-SG13G2 Klayout DRC maximum runset}
            log {} {KLayout DRC run for maximum ruleSet completed}
            log {} {Completed running Sg13g2_maximal checks.}
            rules {} {Gat.a3 NW.a Act.c pSD.a Sal.a Cnt.f M1.c V1.b1 Rppd.a Rsil.a nmosi.b
                      Seal.a_Activ LBE.f AFil.a GFil.a M1Fil.a1 LU.a LU.c}
        }
        antenna {
            log {} {Running IHP-SG13G2 antenna checks}
            log {} {Starting running IHP-SG13G2 Klayout DRC antenna runset}
            log {} {Completed running Antenna checks.}
            rules {} {Ant.a Ant.c Ant.b_Metal1 Ant.e_Metal1 Ant.b_Metal2 Ant.e_Metal2
                      Ant.b_Metal3 Ant.e_Metal3 Ant.b_Metal4 Ant.e_Metal4 Ant.b_Metal5
                      Ant.e_Metal5 Ant.b_TopMetal1 Ant.e_TopMetal1 Ant.b_TopMetal2
                      Ant.e_TopMetal2 Ant.d_Via1 Ant.f_Via1 Ant.d_Via2 Ant.f_Via2 Ant.d_Via3
                      Ant.f_Via3 Ant.d_Via4 Ant.f_Via4 Ant.d_TopVia1 Ant.f_TopVia1
                      Ant.d_TopVia2 Ant.f_TopVia2 Ant.g Ant.h Ant.i}
        }
        recommended {
            log {} {RECOMMENDED enabled: true}  nolog {} {RECOMMENDED enabled: false}
            rules {feol nonprecheck} {npn13G2.bR npn13G2L.cR npn13G2V.cR}
            rules {beol nonprecheck} {TM2.bR Pad.fR_M1 Pad.fR_M5 Pad.fR_TM2}
            rules extra {Pad.aR Pad.bR Pad.dR Pad.d1R Pad.gR Pad.jR Pad.kR}
        }
    }
    # the kit's rules-values file run_drc.py must name (below the kit)
    variable json libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json
}

# Was rule name executed, per the log text?
proc drc::executed {text name} {
    set q [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    return [regexp -line "(?:Executing (?:rule )?$q\\s*\$)|(?:^Rule $q: \\d+ error)" $text]
}

# "rules a, b, c (and N more of M)" for a message
proc drc::few {names of} {
    set s "rules [join [lrange $names 0 3] {, }]"
    if {[llength $names] > 4} { append s " (and [expr {[llength $names] - 4}] more)" }
    return "$s, [llength $names] of [llength $of]"
}

# Is the path the same file as the kit's? (Python resolves symlinks, Tcl does not.)
proc drc::same_file {a b} {
    if {[catch {file stat $a sa; file stat $b sb}]} { return 0 }
    expr {$sa(dev) == $sb(dev) && $sa(ino) == $sb(ino)}
}

# The rule groups that ran, from the log file and the report (its categories and
# generator). Returns {tables {group 0|1 ...} off {group why ...}}.
proc drc::groups {log report kit} {
    variable groups
    variable json
    set fh [open $log]; set text [read $fh]; close $fh
    set categories [lyrdb_categories $report]
    set fh [open $report]; set rtext [read $fh]; close $fh
    set tables {}
    set off {}
    dict for {g items} $groups {
        set why {}
        foreach {kind within arg} $items {
            set skip 0
            foreach w $within {
                if {![dict exists $tables $w]} { error "drc::groups: group $g needs $w, not yet judged" }
                if {![dict get $tables $w]} { set skip 1 }
            }
            if {$skip} continue
            switch -- $kind {
                log { if {[string first $arg $text] < 0} { lappend why "no '$arg' in the log" } }
                nolog { if {[string first $arg $text] >= 0} { lappend why "'$arg' in the log" } }
                json {
                    set want [file join $kit $json]
                    if {![regexp -line "[regsub -all {[][{}()*+?.\\^$|]} $arg {\\&}](.*)\$" $text -> f]} {
                        lappend why "no '$arg' in the log"
                    } elseif {![same_file [string trim $f] $want]} {
                        lappend why "rule values from [string trim $f], not the kit's $json"
                    }
                }
                deck {
                    if {![regexp {<generator>drc: script='([^']*)'</generator>} $rtext -> f]} {
                        lappend why "the report names no deck that wrote it"
                    } elseif {![same_file $f [file join $kit $arg]]} {
                        lappend why "the report was written by $f, not the kit's $arg"
                    }
                }
                rules {
                    set nocat {}; set norun {}
                    foreach r $arg {
                        if {$r ni $categories} { lappend nocat $r }
                        if {![executed $text $r]} { lappend norun $r }
                    }
                    if {[llength $nocat]} { lappend why "[few $nocat $arg] not in the report" }
                    if {[llength $norun]} { lappend why "[few $norun $arg] not executed per the log" }
                }
                default { error "drc::groups: group $g: unknown evidence kind $kind" }
            }
        }
        dict set tables $g [expr {[llength $why] == 0}]
        if {[llength $why]} { dict set off $g [join $why "; "] }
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

# The verdict on a finished run: {counts {rule n ..} n N tb {tables .. off ..}}; rc is
# run_drc.py's exit (0 clean, 1 violations), which must agree with the report.
proc drc::judge {log report rc kit} {
    set counts [lyrdb_counts $report]
    set tb [groups $log $report $kit]
    set n 0
    dict for {k v} $counts { incr n $v }
    if {($n == 0) != ($rc == 0)} {
        error "run_drc.py exit $rc disagrees with $n violations in $report (see $log)"
    }
    return [dict create counts $counts n $n tb $tb]
}

# run_drc.py's exit as its closing lines in the log say it.
proc drc::log_rc {log} {
    set fh [open $log]; set text [read $fh]; close $fh
    if {[string first "KLayout DRC Check Passed" $text] >= 0} { return 0 }
    if {[string first "KLayout DRC Check Failed" $text] >= 0} { return 1 }
    error "bad input: $log: no 'KLayout DRC Check Passed' or 'Failed' line (not a finished run_drc.py log)"
}

proc drc::main {argv} {
    set t0 [clock milliseconds]
    set usage "usage: tclsh flow/drc.tcl <gds> <topcell> <rundir> | -judge <log> <report> <rundir>"
    if {[llength $argv] != 4 && [llength $argv] != 3 || ([llength $argv] == 4) != ([lindex $argv 0] eq "-judge")} {
        puts stderr $usage
        return 2
    }
    set judge [expr {[lindex $argv 0] eq "-judge"}]
    if {$judge} { set argv [lrange $argv 1 end] }
    lassign $argv gds top rundir
    set rundir [file normalize $rundir]
    set variant [hovrat::variant_of $rundir]
    set res [dict create step drc variant $variant verdict fail seconds 0 figures {} detail {}]
    set resfile [file join $rundir result.tcl]
    file mkdir $rundir
    if {[catch {
        set kit [hovrat::kitdir]
        if {$judge} {
            set log [file normalize $gds]
            set report [file normalize $top]
            foreach f [list $log $report] {
                if {![file readable $f]} { error "bad input: $f: no such file" }
            }
            set rc [drc::log_rc $log]
        } else {
            set kdir [file join $rundir klayout]
            set log [file join $rundir drc.log]
            set py [hovrat::python_exe]
            hovrat::need_tool klayout
            if {![file readable $gds]} { error "bad input: $gds: no such GDS file" }
            set gds [file normalize $gds]
            # a fresh KLayout folder: the verdict must come from this run's report only
            file delete -force $kdir
            file mkdir $kdir
            set rc [hovrat::run $log $py [file join $kit libs.tech klayout tech drc run_drc.py] \
                --path=$gds --topcell=$top --run_dir=$kdir --no_density --antenna --mp=1 --density_thr=1]
            # the decks' reports are merged into <gds stem>_<top>_full.lyrdb; when only one
            # deck ran there is nothing to merge and its own report is the only one
            set report [file join $kdir [file rootname [file tail $gds]]_${top}_full.lyrdb]
            if {![file exists $report]} {
                set one [glob -nocomplain -directory $kdir *.lyrdb]
                if {[llength $one] != 1} {
                    error "KLayout DRC wrote no merged report (exit $rc): [hovrat::log_tail $log]"
                }
                set report [lindex $one 0]
            }
        }
        set j [drc::judge $log $report $rc $kit]
    } msg]} {
        return [hovrat::step_error $res $resfile $t0 drc $msg]
    }
    set counts [dict get $j counts]
    set n [dict get $j n]
    set tables [dict get $j tb tables]
    set off [dict get $j tb off]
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
    dict for {t why} $off { puts "drc $variant: rule group $t did not run in full: $why" }
    return [expr {$faults == 0 ? 0 : 1}]
}

# run as a script (a test may source this file for the group table alone)
if {[file normalize $::argv0] eq [file normalize [info script]]} { exit [drc::main $argv] }
