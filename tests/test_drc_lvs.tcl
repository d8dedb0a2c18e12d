# test_drc_lvs.tcl: the DRC and LVS gates on the usrc_mini layout and its planted faults.
#
#   tclsh tests/test_drc_lvs.tcl
#
# Reads the layout variants that `make variants` built (build/usrc_mini/layout/<case>; the
# ok cell's DRC and LVS are the flow's own), runs flow/drc.tcl and flow/lvs.tcl on them
# (at most 4 at once, run folders build/usrc_mini/test/<step>/<case>) and checks, per case:
#   ok               DRC pass with 0 violations, LVS match
#   spacing_cut      DRC fail, on M1.b                 (gap 0.17 um, rule 0.18 um)
#   spacing_at_rule  DRC pass                          (same tabs, gap exactly 0.18 um)
#   gate_short       DRC pass, LVS fail, DA and DAB seen as one net
#   missized         DRC pass, LVS fail on a device W (XMA1 10 % wide; merged pair +5 %)
#   missized_1step   LVS fail on a device W (XMA1 one 10 nm grid step wide: +0.05 % merged)
#   no_dummy         DRC pass (the dummy check is the geometry step's)
#   nokit            drc.tcl and lvs.tcl exit 2 with a nokit message
# Prints `PASS name` / `FAIL name: why` per case; exit 1 if any case failed.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]
source [file join $root cells usrc_mini sizing.tcl]
cd $root

set T [file join build usrc_mini test]
set maxjobs 4
set failed 0

proc report {name ok why} {
    global failed
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr failed }
}

# --------------------------------------------------------------- job pool
# jobs: name -> {cmd {..} env {..}}; run at most maxjobs at once; returns name -> exit code.
proc run_jobs {jobs} {
    global maxjobs
    set queue [dict keys $jobs]
    set ::running {}
    set ::codes {}
    while {[llength $queue] || [dict size $::running]} {
        while {[llength $queue] && [dict size $::running] < $maxjobs} {
            set queue [lassign $queue name]
            set j [dict get $jobs $name]
            set envs {}
            dict for {k v} [dict get $j env] { lappend envs $k=$v }
            set log [dict get $j log]
            file mkdir [file dirname $log]
            set ch [open |[list env {*}$envs {*}[dict get $j cmd] < /dev/null 2>@1] r]
            set lf [open $log w]
            dict set ::running $name $ch
            fileevent $ch readable [list job_done $name $ch $lf]
        }
        vwait ::jobevent
    }
    return $::codes
}

proc job_done {name ch lf} {
    puts -nonewline $lf [read $ch]
    if {![eof $ch]} return
    close $lf
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    dict unset ::running $name
    dict set ::codes $name $code
    set ::jobevent $name
}

# The flow's own sign-off of the ok cell (make's build/usrc_mini/<step>/ok), when it is
# there and newer than the layout script, is read instead of run a second time.
set reuse_ok {}
foreach step {drc lvs} {
    set f [file join build usrc_mini $step ok result.tcl]
    if {[file exists $f] && [file mtime $f] >= [file mtime [file join cells usrc_mini layout.tcl]]
        && [file mtime $f] >= [file mtime [file join flow $step.tcl]]} {
        dict set reuse_ok $step [file dirname $f]
    }
}

proc result {step c} {
    global T reuse_ok
    set f [file join $T $step $c result.tcl]
    if {$c eq "ok" && [dict exists $reuse_ok $step]} {
        set f [file join [dict get $reuse_ok $step] result.tcl]
    }
    if {[catch {hovrat::read_result $f} r]} { return {} }
    return $r
}

# --------------------------------------------------------------- kit, netlist
if {[catch {hovrat::kitdir; hovrat::python_exe; hovrat::need_tool magic; hovrat::need_tool klayout} msg]} {
    puts "FAIL setup: $msg"
    exit 1
}
# the flow's CDL and layouts (make flow variants)
set L [file join build usrc_mini layout]
set cdl [file join build usrc_mini netlist usrc_mini.cdl]
if {![file exists $cdl]} { puts "FAIL setup: no $cdl (run make flow first)"; exit 1 }
set drc_cases {ok spacing_cut spacing_at_rule gate_short missized no_dummy}
set lvs_cases {ok gate_short missized missized_1step}
set built {}
foreach c [lsort -unique [concat $drc_cases $lvs_cases]] {
    set gds [file join $L $c usrc_mini.gds]
    if {![file exists $gds]} {
        report layout_$c 0 "no $gds (run make variants first)"
    } else {
        lappend built $c
    }
}

# --------------------------------------------------------------- DRC and LVS
set jobs {}
foreach c $drc_cases {
    if {$c ni $built || ($c eq "ok" && [dict exists $reuse_ok drc])} continue
    dict set jobs drc/$c [dict create env [dict create HOVRAT_VARIANT $c] \
        log [file join $T drc $c.log] \
        cmd [list tclsh flow/drc.tcl [file join $L $c usrc_mini.gds] usrc_mini [file join $T drc $c]]]
}
foreach c $lvs_cases {
    if {$c ni $built || ($c eq "ok" && [dict exists $reuse_ok lvs])} continue
    dict set jobs lvs/$c [dict create env [dict create HOVRAT_VARIANT $c] \
        log [file join $T lvs $c.log] \
        cmd [list tclsh flow/lvs.tcl [file join $L $c usrc_mini.gds] $cdl usrc_mini [file join $T lvs $c]]]
}
# a kit that is not there: both gates must stop with exit 2 and say nokit
foreach step {drc lvs} {
    set args [list [file join $L ok usrc_mini.gds]]
    if {$step eq "lvs"} { lappend args $cdl }
    lappend args usrc_mini [file join $T $step nokit]
    dict set jobs $step/nokit [dict create env [dict create PDK_ROOT [file join $T no_such_kit]] \
        log [file join $T $step nokit.log] cmd [list tclsh flow/$step.tcl {*}$args]]
}
set t0 [clock milliseconds]
set codes [run_jobs $jobs]
puts "drc+lvs: [hovrat::since $t0] s"
dict for {step dir} $reuse_ok {
    set r [hovrat::read_result [file join $dir result.tcl]]
    dict set codes $step/ok [expr {[dict get $r verdict] eq "pass" ? 0 : 1}]
    puts "$step ok: the flow's run in $dir"
}

proc code {job} { global codes; expr {[dict exists $codes $job] ? [dict get $codes $job] : "not run"} }

# DRC expectation per case: pass (0 violations) or fail naming rule
proc check_drc {c want {rule ""}} {
    set code [code drc/$c]
    set r [result drc $c]
    if {$r eq ""} { report drc_$c 0 "no result (exit $code)"; return }
    set n [dict get $r figures violations]
    set rules [dict get $r detail rules]
    if {$want eq "pass"} {
        report drc_$c [expr {$code == 0 && [dict get $r verdict] eq "pass" && $n == 0}] \
            "exit $code verdict [dict get $r verdict], $n violations: $rules"
    } else {
        report drc_$c [expr {$code == 1 && [dict get $r verdict] eq "fail" && $n > 0 &&
                              [dict exists $rules $rule]}] \
            "exit $code verdict [dict get $r verdict], $n violations ($rules), want $rule"
    }
}
check_drc ok pass
check_drc spacing_cut fail M1.b
check_drc spacing_at_rule pass
check_drc gate_short pass
check_drc missized pass
check_drc no_dummy pass

# LVS: ok matches; faults fail for their reason
proc check_lvs {c want} {
    set code [code lvs/$c]
    set r [result lvs $c]
    if {$r eq ""} { report lvs_$c 0 "no result (exit $code)"; return }
    set m [dict get $r figures match]
    set d [dict get $r detail]
    switch -- $want {
        match {
            report lvs_$c [expr {$code == 0 && $m == 1 && [dict get $r verdict] eq "pass"}] \
                "exit $code match $m: [dict get $d unmatched] [dict get $d messages]"
        }
        short {
            set hit [expr {[lsearch -glob [dict get $d messages] "*DA,DAB*"] >= 0 ||
                           [lsearch -glob [dict get $d messages] "*DAB,DA*"] >= 0}]
            report lvs_$c [expr {$code == 1 && $m == 0 && $hit}] \
                "exit $code match $m, want DA and DAB merged: [dict get $d messages]"
        }
        size {
            # a device pair whose L agree and W differ
            set hit 0
            foreach dv [dict get $d devices] {
                set lay [dict get $dv layout]; set sch [dict get $dv schematic]
                if {$lay eq "none" || $sch eq "none"} continue
                if {[dict get $lay L] == [dict get $sch L] && [dict get $lay W] != [dict get $sch W]} {
                    set hit 1
                }
            }
            report lvs_$c [expr {$code == 1 && $m == 0 && $hit}] \
                "exit $code match $m, want a W mismatch: [dict get $d devices]"
        }
    }
}
check_lvs ok match
check_lvs gate_short short
check_lvs missized size
check_lvs missized_1step size

foreach step {drc lvs} {
    set r [result $step nokit]
    set err [expr {$r ne "" && [dict exists $r detail error] ? [dict get $r detail error] : ""}]
    report ${step}_nokit [expr {[code $step/nokit] == 2 && [string match nokit:* $err]}] \
        "exit [code $step/nokit], error '$err'"
}

# timings of the ok cell
foreach step {drc lvs} {
    set r [result $step ok]
    if {$r ne ""} { puts "info: $step ok [dict get $r seconds] s" }
}
exit [expr {$failed ? 1 : 0}]
