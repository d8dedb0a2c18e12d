# cells: none
# test_planted_marks.tcl: every planted-fault netlist and layout patch in tests/cases/
# says what it is.
#
#   tclsh tests/test_planted_marks.tcl
#
# A planted copy (tests/cases/*.sim.spice with a device line; a file of pins alone is a
# malformed-input case, not a copy), and every planted patch (tests/cases/*.patch: layout
# variants, faults of the flow's scripts), must say in its first three lines that it is a
# deliberate test fault ("planted" or "deliberate"), what was changed (text after the
# mark's colon) and which test uses it (tests/test_*.tcl, a test that exists); no comment
# line in it may call it the source netlist, and no line of the cell netlist's own header
# comment (cells/<cell>/<cell>.sp) may stand in it. The tests write every copy through
# plant_netlist (testlib.tcl). The checker's own planted cases (build/tests/planted_marks/):
# the cell's netlist itself, the mark on line 4 (just past) and on line 3 (just inside),
# a copy calling itself the source netlist, one naming no test or a missing one, one
# saying nothing after the mark, one keeping the cell's header.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# a copy of a cell netlist: some device line (X-call, element M or R)
proc is_planted {text} { return [regexp -line -nocase {^[xmr]} $text] }
# the comment lines of a cell netlist's own header (before its first statement), "*" alone left out
proc cell_header {cell} {
    set f [file join [hovrat::root] cells $cell $cell.sp]
    if {![file readable $f]} { return "" }
    set h {}
    foreach l [split [readf $f] \n] {
        if {![regexp {^\s*(\*|$)} $l]} break
        if {[regexp {^\s*\*\s*\S} $l]} { lappend h [string trim $l] }
    }
    return $h
}
# what a planted copy's marks lack: a list of reasons, {} when none
proc marks_faults {text} {
    set lines [split $text \n]
    set head [join [lrange $lines 0 2] \n]
    set why {}
    if {![regexp -nocase {planted|deliberate} $head]} {
        lappend why "no planted/deliberate mark in its first three lines"
    } elseif {![regexp -line -nocase {(planted|deliberate)[^:\n]*:[ \t]*\S} $head]} {
        lappend why "its first three lines do not say what was changed"
    }
    set tests [regexp -all -inline {tests/test_\w+\.tcl} $head]
    if {![llength $tests]} {
        lappend why "its first three lines name no test that uses it"
    }
    foreach t [lsort -unique $tests] {
        if {![file exists [file join [hovrat::root] $t]]} { lappend why "it names $t, which does not exist" }
    }
    set n 0
    foreach l $lines {
        incr n
        if {[regexp {^\s*\*} $l] && [regexp -nocase {source netlist} $l]} {
            lappend why "line $n calls it the source netlist"
            break
        }
    }
    if {[regexp -line {^\s*\.subckt\s+(\S+)} $text -> cell]} {
        set h [cell_header $cell]
        foreach l $lines {
            if {[string trim $l] in $h} {
                lappend why "it keeps the header of cells/$cell/$cell.sp ([string trim $l])"
                break
            }
        }
    }
    return $why
}

# ---------------------------------------------------------------- the copies in tests/cases
set n 0
foreach f [lsort [glob -nocomplain -directory [file join $root tests cases] *.sim.spice]] {
    set t [readf $f]
    if {![is_planted $t]} continue
    incr n
    set why [marks_faults $t]
    check "planted_marks:[file tail $f]" {![llength $why]} "tests/cases/[file tail $f]: [join $why {; }]"
}
check planted_copies_found {$n > 0} "no planted netlist under tests/cases"
# the planted patches: layout variants on a copy of a cell's sources (tests/plant_layout.tcl),
# faults of the flow's code on a copy of its script (e.g. tests/test_mut_rc_wire.tcl)
set n 0
foreach f [lsort [glob -nocomplain -directory [file join $root tests cases] *.patch]] {
    incr n
    set why [marks_faults [readf $f]]
    check "planted_marks:[file tail $f]" {![llength $why]} "tests/cases/[file tail $f]: [join $why {; }]"
}
check planted_patches_found {$n > 0} "no planted patch under tests/cases"

# ---------------------------------------------------------------- the checker's own cases
set T [file join [hovrat::build_dir] tests planted_marks]
file delete -force $T
set cell usrc_mini
set good [hovrat::netlist [file join $root cells $cell $cell.sp] [hovrat::cell_sizing $cell] sim]
set wide [regsub -line {^(XMA1 .* w=)\S+} $good {\19.9u}]
check self_setup {$wide ne $good} "could not plant a width on XMA1"
set what "XMA1 (one half of unit A) drawn w = 9.9u"
# through plant_netlist, with a line in its body calling it the source netlist (left out)
set body [regsub "\n(XMA1 )" $wide "\n* The one source netlist.\n\\1"]
set pl [readf [plant_netlist [file join $T ${cell}_ok.sim.spice] $cell $what $body]]
set pl_lines [split $pl \n]
set nohead [join [lrange $pl_lines 2 end] \n]
set m1 [lindex $pl_lines 0]; set m2 [lindex $pl_lines 1]
proc pad {k} { set l {}; for {set i 0} {$i < $k} {incr i} { lappend l "* note $i" }; return $l }
set m "* DELIBERATE TEST FAULT (planted): $what; used by tests/test_planted_marks.tcl"
# name -> {text  must be flagged  the reason that must be given (a glob)}
set self [list \
    ok            [list $pl 0 {}] \
    cell_netlist  [list $good 1 {*no planted/deliberate mark*}] \
    mark_line3    [list [join [concat [pad 2] [list $m $nohead]] \n] 0 {}] \
    mark_line4    [list [join [concat [pad 3] [list $m $nohead]] \n] 1 {*no planted/deliberate mark*}] \
    source_claim  [list [join [list $m1 $m2 "* The one source netlist." $nohead] \n] 1 {*line 3 calls it the source netlist*}] \
    no_test       [list [join [list $m1 "* not the cell's netlist" $nohead] \n] 1 {*name no test*}] \
    missing_test  [list [join [list $m1 "* used by tests/test_nosuch.tcl" $nohead] \n] 1 {*test_nosuch.tcl, which does not exist*}] \
    no_what       [list [join [list "* DELIBERATE TEST FAULT (planted):" $m2 $nohead] \n] 1 {*do not say what was changed*}] \
    cell_header   [list [join [list $m1 $m2 "* Cascodes (gate UCAS) and the differential switch pairs sit outside the array." $nohead] \n] 1 {*keeps the header of cells/usrc_mini/usrc_mini.sp*}] \
]
dict for {name c} $self {
    lassign $c text flag pat
    hovrat::write_file [file join $T ${cell}_$name.sim.spice] "$text\n"
    set why [marks_faults $text]
    if {$flag} {
        check "self_flagged:$name" {[llength $why] > 0 && [string match $pat [join $why {; }]]} \
            "expected a reason like $pat, got {[join $why {; }]}"
    } else {
        check "self_passes:$name" {![llength $why]} [join $why {; }]
    }
}
# plant_netlist: the mark on line 1, the writer named, the source claim and the cell's
# header left out, the body otherwise whole
check plant_first_line {[string match "* DELIBERATE TEST FAULT (planted): $what" $m1]} "line 1: $m1"
check plant_names_test {[string match "*tests/test_planted_marks.tcl, which writes it*cells/usrc_mini/usrc_mini.sp*" $m2]} "line 2: $m2"
set wsub [string range $wide [string first ".subckt" $wide] end]
check plant_body_whole {[string trim $nohead] eq [string trim $wsub]} "the body differs from the planted netlist's"
check plant_users {[string match "*which writes it, and by tests/test_ipath_faults.tcl;*" \
    [lindex [split [readf [plant_netlist [file join $T ${cell}_users.sim.spice] $cell $what $wide test_ipath_faults.tcl]] \n] 1]]} \
    "the users are not named on line 2"
check plant_what_one_line {[catch {plant_netlist [file join $T ${cell}_bad.sim.spice] $cell "two\nlines" $wide}]} \
    "a two-line description was accepted"
# a file of pins alone is a malformed-input case, not a planted copy
check pins_only_not_planted {![is_planted "* pins in the wrong order\n.subckt usrc_mini UMIRR UCAS DAB DA DB DBB OUTP OUTN VSS\n.ends\n"]} \
    "a pins-only file counted as a planted copy"
done
