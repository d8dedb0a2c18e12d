# cells: usrc_mini
# test_drc_groups.tcl: the DRC gate (flow/drc.tcl) holds every rule group of the kit's full
# deck, from the deck's log and report, and catches off-grid and off-angle shapes.
#
#   tclsh tests/test_drc_groups.tcl
#
# Writes DELIBERATE TEST FAULTS (planted), each on a COPY under build/usrc_mini/test/drc_groups/,
# never in the product: the file's first line says so and what it changes.
#   groups_ok            the flow's own ok run of usrc_mini (build/usrc_mini/drc/ok) judged
#                        again (drc.tcl -judge): pass, every group on
#   group_<g>_<side>     a copy of that run's log and report with the evidence of rule group g
#                        alone removed (drc::groups: switch lines turned, lines and rule
#                        executions cut, categories and the report's deck cut), from the log
#                        (side log), the report (report) or both: fail, 0 violations, g alone
#                        named
#   shape_<case>         tests/cases/usrc_mini_drc_shapes.tcl on a copy of the ok GDS, the
#                        real gate: offgrid fails on metal1_drw_Offgrid alone, angle on
#                        metal1_drw_Angle45 alone, their twins (on-grid box, 45-degree edge)
#                        pass; every group ran in each
#   drawn_<case>         the copy holds the planted shapes where declared (read back)
#   mut_three_switches   a copy of flow/drc.tcl with --no_offgrid --no_angle --no_recommended
#                        added to its run_drc.py call, run on the offgrid copy: fails naming
#                        offgrid, angle and recommended, and the shape_offgrid check fails on
#                        its result (this file would fail with that patch in flow/drc.tcl)
# Four KLayout runs, two at once: about 40 s on 2 cores. The shapes run on usrc_mini alone:
# the off-grid and angle rules are per layer, not per cell, and every cell's own sign-off
# run holds that those groups ran.
# Prints `PASS name` / `FAIL name: why` per case; exit 1 if any case failed.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]
source [file join $root flow drc.tcl]
source [file join $root flow gds.tcl]
source [file join $root tests gdswrite.tcl]
source [file join $root tests pool.tcl]
source [file join $root tests cases usrc_mini_drc_shapes.tcl]
cd $root

set cell usrc_mini
set T [file join build $cell test drc_groups]
set failed 0
proc report {name ok why} {
    global failed
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr failed }
}
proc readf {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
proc writef {f t} { file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh; return $f }

if {[catch {hovrat::kitdir; hovrat::python_exe; hovrat::need_tool klayout} msg]} {
    puts "FAIL setup: $msg"; exit 1
}
set kit [hovrat::kitdir]
set okres [file join build $cell drc ok result.tcl]
set okgds [file join build $cell layout ok $cell.gds]
if {[catch {hovrat::read_result $okres} okr] || ![dict exists $okr detail log]} {
    puts "FAIL setup: no DRC run of the ok cell ($okres; run make CELL=$cell $okres)"; exit 1
}
set oklog [dict get $okr detail log]
set okrep [dict get $okr detail report]
file delete -force $T
file mkdir $T

# ------------------------------------------------- the shapes, on copies of the ok GDS
# The copy of the GDS with polygons (nm) added to the top structure, before its ENDSTR.
proc plant_gds {src dst top x0 y0 shapes} {
    set data [readf $src]
    set lib [gds::read $src]
    set s [expr {1e-9 / [dict get $lib dbu_m]}]
    if {abs($s - round($s)) > 1e-9} { error "$src: database unit not a whole fraction of 1 nm" }
    set s [expr {round($s)}]
    set add ""
    foreach sh $shapes {
        lassign $sh layer dt pts
        set p {}
        foreach {x y} $pts { lappend p [expr {($x0 + $x) * $s}] [expr {($y0 + $y) * $s}] }
        append add [gw::poly $layer $dt $p]
    }
    set off 0; set intop 0; set at -1
    while {$off + 4 <= [string length $data]} {
        binary scan $data @${off}Sucu len rt
        if {$len < 4} { error "$src: bad record at byte $off" }
        if {$rt == 6} {
            set name [string trimright [string range $data [expr {$off + 4}] [expr {$off + $len - 1}]] "\x00"]
            set intop [expr {$name eq $top}]
        } elseif {$rt == 7 && $intop} {
            set at $off; break
        }
        incr off $len
    }
    if {$at < 0} { error "$src: no structure $top" }
    writef $dst [string range $data 0 [expr {$at - 1}]]$add[string range $data $at end]
    return $dst
}

# the ok cell's extent (nm): where the shapes go, and what is new in a copy
set oklib [gds::read $okgds]
set nm [expr {[dict get $oklib dbu_uu] * 1000.0}]
set okflat [gds::flatten $oklib $cell]
set xmax -1e30; set ymin 1e30
foreach kind {rects offgrid} {
    dict for {k rs} [dict get $okflat $kind] {
        foreach r $rs {
            set xmax [expr {max($xmax, [lindex $r 2] * $nm)}]
            set ymin [expr {min($ymin, [lindex $r 1] * $nm)}]
        }
    }
}
set x0 [expr {round($xmax) + 20000}]
set y0 [expr {round($ymin)}]

set jobs {}
set shapes_ok {}
foreach {c want shapes} $drc_shapes {
    set gds [file join $T shapes $c $cell.gds]
    if {[catch {plant_gds $okgds $gds $cell $x0 $y0 $shapes} msg]} {
        report drawn_$c 0 "writing the copy: $msg"; continue
    }
    # read back: the 8/0 shapes right of the ok cell are the planted ones (bounding boxes, nm)
    set flat [gds::flatten [gds::read $gds] $cell]
    set got {}
    foreach kind {rects offgrid} {
        if {![dict exists $flat $kind 8/0]} continue
        foreach r [dict get $flat $kind 8/0] {
            set b [lmap v $r { expr {round($v * $nm)} }]
            if {[lindex $b 0] >= $x0} { lappend got $b }
        }
    }
    set exp {}
    foreach sh $shapes {
        set xs {}; set ys {}
        foreach {x y} [lindex $sh 2] { lappend xs [expr {$x0 + $x}]; lappend ys [expr {$y0 + $y}] }
        lappend exp [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    set ok [expr {[lsort $got] eq [lsort $exp]}]
    report drawn_$c $ok "8/0 right of the cell (nm): $got, want $exp"
    if {!$ok} continue
    dict set shapes_ok $c $gds
    dict set jobs shape/$c [dict create env {} log [file join $T shape $c.log] \
        cmd [list tclsh flow/drc.tcl $gds $cell [file join $T shape $c]]]
}

# the mutation: flow/drc.tcl with three rule groups switched off (the copy sources the
# glue library from the repo)
set src [readf [file join flow drc.tcl]]
set rootline {set root [file normalize [file join [file dirname [info script]] ..]]}
set sw {--no_offgrid --no_angle --no_recommended}
set mut [string map [list $rootline [list set root $root] {--no_density --antenna } "--no_density --antenna $sw "] $src]
set mutated 0
if {[string first $rootline $src] < 0 || [string first "--no_density --antenna " $src] < 0} {
    report mut_three_switches 0 "the mutation did not apply to flow/drc.tcl (root line or '--no_density --antenna ' not found)"
} elseif {![dict exists $shapes_ok offgrid]} {
    report mut_three_switches 0 "no offgrid copy to run it on"
} else {
    set mf [writef [file join $T mut drc_three.tcl] \
        "# DELIBERATE TEST FAULT (planted): a copy of flow/drc.tcl with $sw added to its run_drc.py call\n$mut"]
    dict set jobs mut/three [dict create env {} log [file join $T mut three.log] \
        cmd [list tclsh $mf [dict get $shapes_ok offgrid] $cell [file join $T mut three]]]
    set mutated 1
}

set t0 [clock milliseconds]
set codes [pool::run $jobs 2]
puts "info: [dict size $jobs] KLayout DRC runs, two at once: [hovrat::since $t0] s"

proc result {dir} { if {[catch {hovrat::read_result [file join $dir result.tcl]} r]} { return {} }; return $r }
proc tables_off {r} {
    expr {[dict exists $r detail tables_off] ? [dict keys [dict get $r detail tables_off]] : {}}
}
# a shape case's verdict: "" when as wanted, else why not
proc shape_miss {code r want} {
    if {$r eq ""} { return "no result (exit $code)" }
    set n [dict get $r figures violations]
    set rules [dict get $r detail rules]
    set toff [dict get $r figures tables_off]
    set say "exit $code verdict [dict get $r verdict], $n violations ($rules), groups off: [tables_off $r]"
    if {$want eq "pass"} {
        if {$code == 0 && [dict get $r verdict] eq "pass" && $n == 0 && $toff == 0} { return "" }
    } elseif {$code == 1 && $n > 0 && $toff == 0 && [dict keys $rules] eq [list $want]} {
        return ""
    }
    return "$say; want [expr {$want eq "pass" ? "pass" : "$want alone"}]"
}
foreach {c want shapes} $drc_shapes {
    if {![dict exists $shapes_ok $c]} continue
    set r [result [file join $T shape $c]]
    set miss [shape_miss [dict get $codes shape/$c] $r $want]
    report shape_$c [expr {$miss eq ""}] $miss
    if {$r ne ""} { puts "info: shape_$c DRC [dict get $r seconds] s" }
}
if {$mutated} {
    set code [dict get $codes mut/three]
    set r [result [file join $T mut three]]
    if {$r eq ""} {
        report mut_three_switches 0 "no result (exit $code)"
    } else {
        set off [lsort [tables_off $r]]
        set caught [expr {[shape_miss $code $r metal1_drw_Offgrid] ne ""}]
        report mut_three_switches [expr {$code == 1 && [dict get $r figures violations] == 0 &&
                                         $off eq {angle offgrid recommended} && $caught}] \
            "exit $code, figures [dict get $r figures], groups off: $off (want angle offgrid recommended), shape check fails on it: $caught"
    }
}

# ------------------------------------------------- the groups, on copies of the ok run
proc judge {name log rep} {
    global T
    set d [file join $T judge $name]
    set code [catch {exec tclsh flow/drc.tcl -judge $log $rep $d < /dev/null 2>@1} out]
    if {$code} { set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}] }
    return [list $code [result $d] $out]
}
# the groups the kit's full deck runs by default (density and fill aside), held here apart
# from the gate's own table
set want_groups {main feol beol nonprecheck offgrid angle pin forbidden extra antenna recommended}
lassign [judge ok $oklog $okrep] code r out
set on [expr {$r ne "" ? [dict get $r detail tables] : {}}]
report groups_ok [expr {$code == 0 && $r ne "" && [dict get $r verdict] eq "pass" &&
                        [lsort [dict keys $on]] eq [lsort $want_groups] &&
                        [lsort [dict keys $drc::groups]] eq [lsort $want_groups] &&
                        [lsort -unique [dict values $on]] eq 1}] \
    "exit $code, groups $on (want every one of $want_groups on): $out"

set logtext [readf $oklog]
set reptext [readf $okrep]
# a rule's execution line, as drc::executed reads it
proc exec_re {name} {
    set q [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    return "(?:Executing (?:rule )?$q\\s*\$)|(?:^Rule $q: \\d+ error)"
}
# the log without group g's evidence
proc cut_log {text g items} {
    global T kit
    set lines [split $text \n]
    foreach {kind within arg} $items {
        switch -- $kind {
            log {
                set new {}
                foreach l $lines {
                    if {[string first $arg $l] < 0} { lappend new $l; continue }
                    if {[string match {*: true} $arg]} { lappend new [string map {{: true} {: false}} $l]
                    } elseif {[string match {*: false} $arg]} { lappend new [string map {{: false} {: true}} $l] }
                }
                set lines $new
            }
            nolog { if {[lsearch -glob $lines *$arg*] < 0} { lappend lines "$arg (planted)" } }
            json {
                # rule values from another file: a copy of the kit's
                set other [file normalize [file join $T judge values_$g.json]]
                file copy -force [file join $kit $drc::json] $other
                set lines [lmap l $lines {
                    if {[string first $arg $l] >= 0} { regsub "[regsub -all {[][{}()*+?.\\^$|]} $arg {\\&}].*\$" $l "$arg$other" l }
                    set l
                }]
            }
            rules {
                foreach rule $arg {
                    set re [exec_re $rule]
                    set lines [lmap l $lines { if {[regexp $re $l]} continue; set l }]
                }
            }
        }
    }
    return [join $lines \n]
}
# the report without group g's evidence
proc cut_report {text items} {
    foreach {kind within arg} $items {
        switch -- $kind {
            rules {
                foreach rule $arg {
                    set i [string first "<name>$rule</name>" $text]
                    if {$i < 0} continue
                    set a [string last "<category>" $text $i]
                    set b [string first "</category>" $text $i]
                    set text [string replace $text $a [expr {$b + [string length "</category>"] - 1}]]
                }
            }
            deck { regsub {(<generator>drc: script=')[^']*(')} $text "\\1/nowhere/[file tail $arg]\\2" text }
        }
    }
    return $text
}
dict for {g items} $drc::groups {
    set kinds [dict keys [dict create {*}[concat {*}[lmap {k w a} $items { list $k 1 }]]]]
    set sides {log both}
    if {"rules" in $kinds || "deck" in $kinds} { lappend sides report } else {
        report group_${g}_report 0 "group $g has no report evidence in drc::groups"
    }
    foreach side $sides {
        set name group_${g}_$side
        set d [file join $T judge $name]
        set head "DELIBERATE TEST FAULT (planted): a copy of the log and report of build/$cell/drc/ok with the evidence of rule group $g removed from the [expr {$side eq "both" ? "log and the report" : $side}]"
        set lt [expr {$side in {log both} ? [cut_log $logtext $g $items] : $logtext}]
        set rt [expr {$side in {report both} ? [cut_report $reptext $items] : $reptext}]
        set lf [writef [file join $d.in drc.log] "$head\n$lt"]
        regsub {^(<\?xml[^>]*\?>)} $rt "\\1\n<!-- [string map {-- -} $head] -->" rt
        set rf [writef [file join $d.in report.lyrdb] $rt]
        if {($side in {log both} && $lt eq $logtext) || ($side in {report both} && $rt eq $reptext)} {
            report $name 0 "the plant changed nothing"; continue
        }
        lassign [judge $name $lf $rf] code r out
        if {$r eq ""} { report $name 0 "no result (exit $code): $out"; continue }
        report $name [expr {$code == 1 && [dict get $r verdict] eq "fail" && [dict get $r figures violations] == 0 &&
                            [tables_off $r] eq [list $g]}] \
            "exit $code, figures [dict get $r figures], groups off: [tables_off $r] (want $g alone): [string range $out 0 400]"
    }
}
exit [expr {$failed ? 1 : 0}]
