# cells: usrc_mini
# test_mut_rc_wire.tcl: the wiring-resistance checks fail on planted faults of the
# extraction and pass on flow/extract.tcl as it is. Each fault is a patch in tests/cases/
# (extract_*.patch, first lines: a deliberate test fault, what it changes) applied to a
# COPY of flow/extract.tcl (tests/rcwire.tcl rcw::extract_copy); each copy, and the file
# as it is, runs on the usrc_mini layout (build/usrc_mini/layout/ok/usrc_mini.gds) at its
# RC corners nom and hrhc, and is judged by
#   gate    the extraction's own check (detail r_not_magic: the written R+C netlist's
#           R elements against Magic's netlist of the same run);
#   magic   the comparison of tests/test_rc_wire_r.tcl: each written R+C netlist against
#           Magic's own extraction, run here once per corner (count 1 %, sum 2 %);
#   route   the known routes of tests/test_rc_wire_route.tcl through the copy's procs
#           (100 squares of Metal1 and Metal2 against the kit's sheet resistance, 2 %);
#   dc      the wiring part of the extraction check's figures (tests/test_rc_wire_r.tcl)
#           on the copy's nom netlist against Magic's own (15 %; nom only).
# Faults, and the RC corners on which each check must fail (exactly those; dc runs at nom):
#   extract_rewrite_r_half       ext::rewrite halves every R        gate, magic, route: nom hrhc; dc
#   extract_merge_r_half         ext::merge_caps halves every R     gate, magic, route: nom hrhc; dc
#   extract_rewrite_r_milli      ext::rewrite writes R with unit m  gate, magic, route: nom hrhc; dc
#   extract_rewrite_r_half_hrhc  the same at hrhc alone             gate, magic, route: hrhc; not dc
#   extract_rewrite_r_half_nom   the same at nom alone              gate, magic, route: nom; dc
#   extract_style_nom_lrlc       nom extracted with ngspice(lrlc)   magic, route, dc: nom; not gate
# (Measured: without these checks every one of them passed the extraction gate; a changed
# extresist tolerance, 0.01 to 1e6, left usrc_mini's and idiv's networks within Magic's
# run-to-run spread, so it is no fault these checks can or need see.) The gate's own
# comparison (ext::r_held) is also held at its limit here, on the netlists of the run as
# it is: one R value 2e-9 off (either way), one R dropped, added or on another node fails;
# 0.5e-9 off passes.
#   tclsh tests/test_mut_rc_wire.tcl
# About 25 s (seven extractions of usrc_mini, two at a time; ten check deck runs). Writes below
# build/tests/mut_rc_wire/.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] rcwire.tcl]
source [file join [file dirname [info script]] test_rc_wire_route.tcl]
set root [hovrat::root]
set cell usrc_mini
set B [hovrat::build_dir]
set T [file join $B tests mut_rc_wire]
set gds [file join $B $cell layout ok $cell.gds]
if {[catch {hovrat::kitdir; hovrat::need_tool magic} msg]} { check setup_tools 0 $msg; done }
if {![check setup_layout {[file exists $gds]} "no $gds (make CELL=$cell flow)"]} done
set kit [hovrat::kitdir]

# name -> {patch ("": the file as it is) {check -> the RC corners on which it must fail}}
set both {nom hrhc}
set cases [dict create \
    asis                        [list {} {gate {} magic {} route {} dc {}}] \
    extract_rewrite_r_half      [list tests/cases/extract_rewrite_r_half.patch [list gate $both magic $both route $both dc nom]] \
    extract_merge_r_half        [list tests/cases/extract_merge_r_half.patch [list gate $both magic $both route $both dc nom]] \
    extract_rewrite_r_milli     [list tests/cases/extract_rewrite_r_milli.patch [list gate $both magic $both route $both dc nom]] \
    extract_rewrite_r_half_hrhc [list tests/cases/extract_rewrite_r_half_hrhc.patch {gate hrhc magic hrhc route hrhc dc {}}] \
    extract_rewrite_r_half_nom  [list tests/cases/extract_rewrite_r_half_nom.patch {gate nom magic nom route nom dc nom}] \
    extract_style_nom_lrlc      [list tests/cases/extract_style_nom_lrlc.patch {gate {} magic nom route nom dc nom}] \
]
# each patch of flow/extract.tcl in tests/cases is proved here (what its first lines say is
# held by tests/test_planted_marks.tcl, for every planted patch)
set listed [lmap {n c} $cases { lindex $c 0 }]
foreach p [lsort [glob -nocomplain -directory [file join $root tests cases] extract_*.patch]] {
    set rel tests/cases/[file tail $p]
    check "patch_proved:[file tail $p]" {$rel in $listed} "$rel is proved by no case of this test"
}

# ---- the copies, their extractions, and Magic's own (one per corner) in one pool
file delete -force $T
set jobs {}
set copies {}
dict for {name c} $cases {
    lassign $c patch
    if {[catch {rcw::extract_copy mut_rc_wire/copies $name [expr {$patch eq "" ? "" : [file join $root $patch]}]} path]} {
        check "patch_applies:$name" 0 $path
        dict unset cases $name
        continue
    }
    dict set copies $name $path
    dict set jobs $name [dict create cmd [list [info nameofexecutable] $path $gds [file join $T $name] $cell] \
        log [file join $T $name.log]]
}
set flat [hovrat::flat_on_read $gds $cell]
set routegds [route::gds [file join $T route.gds]]
foreach rc {nom hrhc} { dict set jobs magic:$rc [rcw::magic_job $gds $cell $rc [file join $T magic.$rc] $flat] }
set t0 [clock milliseconds]
set codes [pool::run $jobs 2]
puts "INFO [dict size $jobs] runs in [hovrat::since $t0] s (two at a time)"
set mag {}
foreach rc {nom hrhc} {
    if {[catch {rcw::magic_read [file join $T magic.$rc] [rcw::style $rc]} m]} { check "magic_own:$rc" 0 $m; done }
    dict set mag $rc $m
}

# the extraction check's deck on the schematic, on Magic's own nom netlist and on each
# case's nom netlist
set decl [hovrat::cell $cell]
set nets [list sch [file join $B $cell netlist $cell.sim.spice] \
    own [hovrat::write_file [file join $T dc own.spice] [rcw::own_subckt [file join $T magic.nom own_rc.spice] $cell [dict get $decl pins]]]]
dict for {name c} $cases {
    set f [hovrat::rc_netlist [file join $T $name] $cell nom]
    if {[file exists $f]} { dict set nets $name $f }
}
lassign [rcw::dc_jobs $cell $nets [file join $T dc]] jobs dcruns
pool::run $jobs 2
set dcr {}
dict for {tag lk} $dcruns { dict set dcr $tag [rcw::check_read {*}$lk] }

# ---- each case through the four checks: the RC corners on which each fails
dict for {name c} $cases {
    lassign $c patch must
    set out [file join $T $name]
    if {[catch {hovrat::read_result [file join $out result.tcl]} res]} {
        check "ran:$name" 0 "exit [dict get $codes $name], no result: see [file join $T $name.log]"
        continue
    }
    set failed [dict create gate {} magic {} route {} dc {}]
    set why {}
    foreach rc {nom hrhc} {
        set sfx [expr {$rc eq "nom" ? "" : "_$rc"}]
        # gate: the extraction's own check
        if {[dict exists $res detail r_not_magic$sfx]} {
            dict lappend failed gate $rc
            dict lappend why gate "$rc: [dict get $res detail r_not_magic$sfx]"
        }
        # magic: the written R+C netlist against Magic's own
        set f [hovrat::rc_netlist $out $cell $rc]
        if {[catch {rcw::rsum $f} fl]} { set w $fl } else { set w [rcw::compare $fl [dict get $mag $rc]] }
        if {$w ne ""} { dict lappend failed magic $rc; dict lappend why magic "$rc: $w" }
        # route: the known routes through the copy's procs
        if {[catch {route::measure [dict get $copies $name] $routegds [file join $T route $name $rc] $rc} got]} {
            set w $got
        } else {
            set w [route::judge $got [route::sheet $kit $rc]]
        }
        if {$w ne ""} { dict lappend failed route $rc; dict lappend why route "$rc: $w" }
    }
    # dc: the wiring part of the extraction check's figures at nom
    if {![dict exists $dcr $name]} {
        set w "no run of the check deck on its nom netlist"
    } else {
        set j [rcw::wiring_judge [dict get $decl extract figures] [dict get $dcr sch] [dict get $dcr $name] [dict get $dcr own]]
        set w [expr {[llength [dict get $j held]] ? [join [dict get $j why] {; }] : "no figure held"}]
    }
    if {$w ne ""} { dict lappend failed dc nom; dict lappend why dc "nom: $w" }
    puts "INFO $name: fails {$failed}; the extraction's verdict [dict get $res verdict]"
    set label [expr {$patch eq "" ? "flow/extract.tcl as it is" : $patch}]
    if {$name eq "asis"} {
        check asis_verdict_pass {[dict get $res verdict] eq "pass"} "$label: verdict [dict get $res verdict]: [dict get $res detail]"
    }
    dict for {k want} $must {
        set got [dict get $failed $k]
        set what [expr {[llength $want] ? "must fail on {$want} alone" : "must pass"}]
        check "${k}:$name" {$got eq $want} \
            "$label: the check $k $what, it failed on {$got}[expr {[dict exists $why $k] ? ": [join [dict get $why $k] {; }]" : ""}]"
    }
}

# ---- ext::r_held at its limit, on the netlists of the run as it is (nom)
set i [interp create]
$i eval [list source [file join $root flow extract.tcl]]
set fh [open [file join $T asis magic magic_rc.spice]]; set mt [read $fh]; close $fh
set fh [open [hovrat::rc_netlist [file join $T asis] $cell nom]]; set wt [read $fh]; close $fh
proc held {text} { return [lindex [$::i eval [list ext::r_held $text $::cell $::mt ${::cell}_flat]] 2] }
# the first R line of the written netlist, its value scaled by f, or dropped, or doubled
proc alter {how {f 1}} {
    set lines [split $::wt \n]
    set k [lsearch -regexp $lines {^R\S*\s}]
    set l [lindex $lines $k]
    switch -- $how {
        scale { set lines [lreplace $lines $k $k [lreplace $l 3 3 [format %.15g [expr {[lindex $l 3] * $f}]]]] }
        drop  { set lines [lreplace $lines $k $k] }
        add   { set lines [linsert $lines $k "Rextra [lrange $l 1 end]"] }
        node  { set lines [lreplace $lines $k $k [lreplace $l 2 2 [lindex $l 2]_moved]] }
    }
    return [join $lines \n]
}
check r_held_asis {[held $wt] eq ""} [held $wt]
check r_held_inside_high {[held [alter scale [expr {1 + 0.5e-9}]]] eq ""} [held [alter scale [expr {1 + 0.5e-9}]]]
check r_held_inside_low {[held [alter scale [expr {1 - 0.5e-9}]]] eq ""} [held [alter scale [expr {1 - 0.5e-9}]]]
check r_held_planted_high {[string match "*R elements differ*" [held [alter scale [expr {1 + 2e-9}]]]]} "one R 2e-9 high passed"
check r_held_planted_low {[string match "*R elements differ*" [held [alter scale [expr {1 - 2e-9}]]]]} "one R 2e-9 low passed"
check r_held_planted_dropped {[string match "*R elements, Magic's netlist*" [held [alter drop]]]} "one R dropped passed"
check r_held_planted_node {[string match "*R elements differ*" [held [alter node]]]} "one R moved to another node passed"
check r_held_planted_added {[string match "*R elements, Magic's netlist*" [held [alter add]]]} "one R added passed"
interp delete $i
done
