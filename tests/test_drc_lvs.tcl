# cells: usrc_mini
# test_drc_lvs.tcl: the DRC and LVS gates on the usrc_mini layout and its planted faults.
#
#   tclsh tests/test_drc_lvs.tcl
#
# Reads the layout variants that `make variants` built (build/usrc_mini/layout/<case>; the
# ok cell's DRC and LVS are the flow's own), runs flow/drc.tcl and flow/lvs.tcl on them
# (at most 4 at once, run folders build/usrc_mini/test/<step>/<case>) and checks, per case:
#   ok               DRC pass with 0 violations and every rule group of the kit's full deck
#                    run (read from the deck's log and report; each group alone off:
#                    tests/test_drc_groups.tcl), LVS match
#   spacing_cut      DRC fail, on M1.b only             (gap 0.17 um, rule 0.18 um)
#   spacing_at_rule  DRC pass                           (same tabs, gap exactly 0.18 um)
#   feol_sliver      DRC fail, on Gat.a only            (GatPoly 0.125 um wide, rule 0.13 um)
#   feol_at_rule     DRC pass, LVS match                (same stripe exactly 0.13 um wide)
#   gate_short       DRC pass, LVS fail, DA and DAB seen as one net
#   missized         DRC pass, LVS fail on a device W (XMA1 10 % wide; merged pair +5 %)
#   missized_1step   LVS fail on a device W (XMA1 one 10 nm grid step wide: +0.05 % merged)
#   no_dummy         DRC pass (the dummy check is the geometry step's)
#   placement_swap   DRC pass, LVS match (wiring follows the roles: only the geometry
#   placement_mirror step's centroid check may catch the swap; tests/test_geom_extract.tcl)
#   nokit            drc.tcl and lvs.tcl exit 2 with a nokit message
#   drawn_<case>     the fault/twin feature is in the GDS with its declared size
# The rule-table check, proven on mutated copies of flow/drc.tcl (written to
# build/usrc_mini/test/drc_mut/<m>.tcl) run on the ok layout:
#   no_antenna       `--antenna` removed: DRC fail, table antenna named, 0 violations
#   no_feol          `--no_feol` added:   DRC fail, table feol named, 0 violations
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

source [file join [file dirname [info script]] pool.tcl]

# The flow's own sign-off runs (make's build/usrc_mini/<step>/<case>: the ok cell and the
# faults' declared gates, `make variants`), when there and newer than their layout and the
# step's script, are read instead of run a second time.
set reuse {}
proc reusable {step c} {
    set f [file join build usrc_mini $step $c result.tcl]
    set gds [file join build usrc_mini layout $c usrc_mini.gds]
    expr {[file exists $f] && [file exists $gds] && [file mtime $f] >= [file mtime $gds]
          && [file mtime $f] >= [file mtime [file join flow $step.tcl]]}
}

proc result {step c} {
    global T reuse
    set f [file join $T $step $c result.tcl]
    if {[dict exists $reuse $step/$c]} { set f [dict get $reuse $step/$c] }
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
set drc_cases {ok spacing_cut spacing_at_rule feol_sliver feol_at_rule gate_short missized no_dummy
               placement_swap placement_mirror}
set lvs_cases {ok gate_short missized missized_1step feol_at_rule placement_swap placement_mirror}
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
foreach step {drc lvs} {
    foreach c [set ${step}_cases] {
        if {$c in $built && [reusable $step $c]} {
            dict set reuse $step/$c [file join build usrc_mini $step $c result.tcl]
        }
    }
}
set jobs {}
foreach c $drc_cases {
    if {$c ni $built || [dict exists $reuse drc/$c]} continue
    dict set jobs drc/$c [dict create env {} \
        log [file join $T drc $c.log] \
        cmd [list tclsh flow/drc.tcl [file join $L $c usrc_mini.gds] usrc_mini [file join $T drc $c]]]
}
foreach c $lvs_cases {
    if {$c ni $built || [dict exists $reuse lvs/$c]} continue
    dict set jobs lvs/$c [dict create env {} \
        log [file join $T lvs $c.log] \
        cmd [list tclsh flow/lvs.tcl [file join $L $c usrc_mini.gds] $cdl usrc_mini [file join $T lvs $c]]]
}
# mutated copies of flow/drc.tcl (a rule table switched off), run on the ok layout; the copy
# sources the glue library from the repo
set fh [open [file join flow drc.tcl]]; set src [read $fh]; close $fh
set rootline {set root [file normalize [file join [file dirname [info script]] ..]]}
set mutations [dict create \
    no_antenna {{--no_density --antenna } {--no_density }} \
    no_feol    {{--no_density } {--no_density --no_feol }}]
set mutated {}
dict for {m edit} $mutations {
    set txt [string map [list $rootline [list set root $root]] $src]
    set txt2 [string map $edit $txt]
    if {$txt eq $src || $txt2 eq $txt} {
        report drc_mut_$m 0 "the mutation did not apply to flow/drc.tcl (root line or '[lindex $edit 0]' not found)"
        continue
    }
    set mf [hovrat::write_file [file join $T drc_mut $m.tcl] $txt2]
    dict set jobs drc_mut/$m [dict create env {} \
        log [file join $T drc_mut $m.log] \
        cmd [list tclsh $mf [file join $L ok usrc_mini.gds] usrc_mini [file join $T drc_mut $m]]]
    lappend mutated $m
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
set codes [pool::run $jobs $maxjobs]
puts "drc+lvs: [hovrat::since $t0] s"
dict for {job f} $reuse {
    set r [hovrat::read_result $f]
    dict set codes $job [expr {[dict get $r verdict] eq "pass" ? 0 : 1}]
    puts "$job: the flow's run in [file dirname $f]"
}

proc code {job} { global codes; expr {[dict exists $codes $job] ? [dict get $codes $job] : "not run"} }

# DRC expectation per case: pass (0 violations) or fail naming rule (and no other rule);
# every case must have run every rule table
proc check_drc {c want {rule ""}} {
    set code [code drc/$c]
    set r [result drc $c]
    if {$r eq ""} { report drc_$c 0 "no result (exit $code)"; return }
    set n [dict get $r figures violations]
    set rules [dict get $r detail rules]
    set toff [expr {[dict exists $r figures tables_off] ? [dict get $r figures tables_off] : "none"}]
    if {$want eq "pass"} {
        report drc_$c [expr {$code == 0 && [dict get $r verdict] eq "pass" && $n == 0 && $toff == 0}] \
            "exit $code verdict [dict get $r verdict], $n violations: $rules, tables_off $toff"
    } else {
        report drc_$c [expr {$code == 1 && [dict get $r verdict] eq "fail" && $n > 0 && $toff == 0 &&
                              [dict keys $rules] eq [list $rule]}] \
            "exit $code verdict [dict get $r verdict], $n violations ($rules), want $rule alone, tables_off $toff"
    }
}
check_drc ok pass
check_drc spacing_cut fail M1.b
check_drc spacing_at_rule pass
check_drc feol_sliver fail Gat.a
check_drc feol_at_rule pass
check_drc gate_short pass
check_drc missized pass
check_drc no_dummy pass
check_drc placement_swap pass
check_drc placement_mirror pass

# the rule tables of the ok cell, as its result records them (read from the deck's log)
set r [result drc ok]
set want {main 1 extra 1 antenna 1 feol 1 beol 1}
set got [expr {$r ne "" && [dict exists $r detail tables] ? [dict get $r detail tables] : "none"}]
set ok [expr {$got ne "none" && [dict get $r figures tables_off] == 0 && [dict get $r figures faults] == 0}]
foreach {t v} $want { if {$got eq "none" || ![dict exists $got $t] || [dict get $got $t] != $v} { set ok 0 } }
report drc_tables_ok $ok "tables $got, figures [expr {$r ne {} ? [dict get $r figures] : {}}]"

# mutation proof: a copy of drc.tcl with a table switched off fails, naming the table
foreach {m table} {no_antenna antenna no_feol feol} {
    if {$m ni $mutated} continue
    set code [code drc_mut/$m]
    set r [result drc_mut $m]
    if {$r eq ""} { report drc_mut_$m 0 "no result (exit $code)"; continue }
    set off [expr {[dict exists $r detail tables_off] ? [dict get $r detail tables_off] : {}}]
    report drc_mut_$m [expr {$code == 1 && [dict get $r verdict] eq "fail" &&
                             [dict get $r figures tables_off] == 1 && [dict get $r figures violations] == 0 &&
                             [dict get $r figures faults] == 1 &&
                             [dict keys $off] eq [list $table] && [dict get $r detail tables $table] == 0}] \
        "exit $code verdict [dict get $r verdict], figures [dict get $r figures], tables_off {$off}, want $table named"
}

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
check_lvs feol_at_rule match
check_lvs placement_swap match
check_lvs placement_mirror match

foreach step {drc lvs} {
    set r [result $step nokit]
    set err [expr {$r ne "" && [dict exists $r detail error] ? [dict get $r detail error] : ""}]
    report ${step}_nokit [expr {[code $step/nokit] == 2 && [string match nokit:* $err]}] \
        "exit [code $step/nokit], error '$err'"
}

# The fault and its twin are drawn as declared (read back from the GDS, not from
# layout.tcl): below the ok cell's lowest shape of the layer, spacing_cut/spacing_at_rule
# have two Metal1 tabs 0.17/0.18 um apart, feol_sliver/feol_at_rule one GatPoly stripe
# 0.125/0.13 um wide; the ok cell has nothing there. (A twin drawn without its feature
# passes DRC for no reason.)
source [file join $root flow gds.tcl]
proc below_ok {c key} {
    global L
    set lib [gds::read [file join $L $c usrc_mini.gds]]
    set nm [expr {[dict get $lib dbu_uu] * 1000.0}]
    set flat [gds::flatten $lib usrc_mini]
    set okf [gds::flatten [gds::read [file join $L ok usrc_mini.gds]] usrc_mini]
    set ymin [tcl::mathfunc::min {*}[lmap r [gds::layer $okf $key] {lindex $r 1}]]
    set clip {}
    foreach r [gds::union [gds::layer $flat $key]] {
        lassign $r x1 y1 x2 y2
        if {$y1 < $ymin} { lappend clip [list $x1 $y1 $x2 [expr {min($y2, $ymin)}]] }
    }
    set bbs {}
    foreach cp [gds::components $clip] { lappend bbs [lmap v [lindex $cp 0] {expr {round($v * $nm)}}] }
    return [lsort -integer -index 0 $bbs]
}
foreach {c key what nm} {spacing_cut 8/0 gap 170 spacing_at_rule 8/0 gap 180 feol_sliver 5/0 width 125 feol_at_rule 5/0 width 130} {
    if {$c ni $built} { report drawn_$c 0 "no layout"; continue }
    if {[catch {below_ok $c $key} bbs]} { report drawn_$c 0 "reading the GDS: $bbs"; continue }
    if {$what eq "gap"} {
        set ok [expr {[llength $bbs] == 2 && [lindex $bbs 1 0] - [lindex $bbs 0 2] == $nm}]
    } else {
        set ok [expr {[llength $bbs] == 1 && [lindex $bbs 0 2] - [lindex $bbs 0 0] == $nm}]
    }
    report drawn_$c $ok "$key shapes below the ok cell's (nm): $bbs, want $what $nm nm"
}

# timings of the ok cell
foreach step {drc lvs} {
    set r [result $step ok]
    if {$r ne ""} { puts "info: $step ok [dict get $r seconds] s" }
}
exit [expr {$failed ? 1 : 0}]
