# cells: each
# test_plant_layout.tcl: the product's layout generators draw the cell only; every planted
# layout fault (and twin) is a patch that tests/plant_layout.tcl applies to a copy.
#
#   tclsh tests/test_plant_layout.tcl
#
# Per cell of the run (build/<cell>/test/plant_layout/):
#   generator_env      the cell's layout.tcl, sizing.tcl and lib/layout.tcl read no
#                      environment variable but HOVRAT_OUT (the output folder) and
#                      PDK_ROOT (the kit)
#   generator_no_switch  the cell's generator run with HOVRAT_VARIANT set to each of its
#                      planted faults' names in turn (the variable that once chose a
#                      drawing; one Magic run per DRC, LVS and geometry fault) draws the
#                      ok layout, shape for shape (GDS records, timestamps aside)
#   patch:<v>          each planted variant names its patch, which applies to a fresh copy,
#                      changes only cells/<cell>/, and draws a layout unlike the ok cell's
#                      and unlike its twin's (make variants built them)
# and once (first cell of the run), plant_layout.tcl's refusals on patches written here:
#   mark on line 4 (just past: refused), on line 3 (just inside: applies); a patch of
#   flow/drc.tcl (outside the cell); a patch whose context no longer fits (no fuzz); a file
#   that is no unified diff; the cell itself (ok) named as a variant; and the two generator
#   checks on a copy given a switch (its lay::setup reverses the placement's rows when
#   HOVRAT_VARIANT is set): both must flag it.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] plant_layout.tcl]
set root [hovrat::root]
cd $root

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# A GDS file's records with the creation and access dates of BGNLIB and BGNSTR zeroed:
# two layouts are the same drawing when these are equal.
proc gds_body {f} {
    set fh [open $f rb]; set d [read $fh]; close $fh
    set out {}
    set i 0
    set n [string length $d]
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucu len type
        if {$len < 4} break
        if {$type == 1 || $type == 5} {
            append out [string range $d $i [expr {$i + 3}]] [string repeat \0 [expr {$len - 4}]]
        } else {
            append out [string range $d $i [expr {$i + $len - 1}]]
        }
        incr i $len
    }
    return $out
}

set magic [list magic -dnull -noconsole -rcfile [file join [hovrat::kitdir] libs.tech magic ihp-sg13g2.magicrc]]
# the environment variables a cell's generator (under src, the project or a copy) reads,
# HOVRAT_OUT and PDK_ROOT aside: {file: NAME ..}
proc env_reads {src cell} {
    set envs {}
    foreach f [list cells/$cell/layout.tcl cells/$cell/sizing.tcl lib/layout.tcl] {
        foreach {m v} [regexp -all -inline {env\((\w+)\)} [readf [file join $src $f]]] {
            if {$v ni {HOVRAT_OUT PDK_ROOT}} { lappend envs "$f: $v" }
        }
    }
    return $envs
}
# the GDS body a cell's generator (under src) draws with HOVRAT_VARIANT=v, into T/env_<tag>;
# {} when it failed
proc draw_with {src cell v T tag} {
    global magic
    set out [file join $T env_$tag]
    set ::env(HOVRAT_VARIANT) $v
    set ::env(HOVRAT_OUT) $out
    set rc [catch {hovrat::run [file join $T env_$tag.log] {*}$magic [file join $src cells $cell layout.tcl]} code]
    unset ::env(HOVRAT_VARIANT) ::env(HOVRAT_OUT)
    set g [file join $out $cell.gds]
    if {$rc || $code != 0 || ![file exists $g]} { return {} }
    return [gds_body $g]
}

set first 1
foreach cell [hovrat::run_cells] {
    set B [file join [hovrat::build_dir] $cell]
    set T [file join $B test plant_layout]
    file delete -force $T
    file mkdir $T
    set decl [hovrat::cell $cell]
    set planted [lsearch -all -inline -not -exact [dict get $decl variants] ok]
    set okgds [file join $B layout ok $cell.gds]
    if {![check "layout_ok:$cell" {[file exists $okgds]} "no $okgds (make flow first)"]} continue
    set okbody [gds_body $okgds]

    # ---- the generator reads no switch from the environment
    set envs [env_reads $root $cell]
    check "generator_env:$cell" {![llength $envs]} "reads [join $envs {, }]"
    set tried {}
    foreach gate {drc lvs geom} {
        foreach v $planted {
            set d [hovrat::variant $cell $v]
            if {[dict get $d gate] ne $gate || [dict get $d verdict] ne "fail"} continue
            check "generator_no_switch:$cell:$v" {[draw_with $root $cell $v $T $v] eq $okbody} \
                "the generator with HOVRAT_VARIANT=$v did not draw the ok layout (log [file join $T env_$v.log])"
            lappend tried $v
            break
        }
    }
    check "generator_no_switch_tried:$cell" {[llength $tried] > 0} "no planted fault to try"

    # ---- each planted variant: its patch, applied to a copy, draws something else
    foreach v $planted {
        set d [hovrat::variant $cell $v]
        set rel [dict get $d patch]
        set ok [expr {![catch {plant::apply $cell [file join $root $rel] $rel [file join $T tree_$v]} msg]}]
        if {$ok} {
            set tg [plant::targets [readf [file join $root $rel]]]
            set ok [expr {[llength $tg] > 0 && [llength [lsearch -all -inline -not -glob $tg cells/$cell/*]] == 0}]
            set msg "changes {$tg}"
        }
        check "patch_applies:$cell:$v" $ok $msg
        set g [file join $B layout $v $cell.gds]
        if {![check "patch_built:$cell:$v" {[file exists $g]} "no $g (make variants)"]} continue
        set body [gds_body $g]
        check "patch_draws:$cell:$v" {$body ne $okbody} "$g is the ok layout: the patch draws nothing"
        set tw [dict get $d twin]
        set tg [file join $B layout $tw $cell.gds]
        if {$tw ne "" && [file exists $tg]} {
            check "patch_twin_differs:$cell:$v" {$body ne [gds_body $tg]} "$v and its twin $tw draw the same layout"
        }
    }

    # ---- plant_layout.tcl's refusals, on patches written here (once)
    if {!$first} continue
    set first 0
    set v [lindex $planted 0]
    set rel [dict get [hovrat::variant $cell $v] patch]
    set lines [split [readf [file join $root $rel]] \n]
    set diff [join [lrange $lines [lsearch -regexp $lines {^--- }] end] \n]
    set mark "# deliberate test fault: a copy of $rel for tests/test_plant_layout.tcl"
    set bad [dict create \
        mark_line3 [list "# a\n# b\n$mark\n$diff" {}] \
        mark_line4 [list "# a\n# b\n# c\n$mark\n$diff" {*:1: its first three lines do not say*}] \
        outside    [list "$mark\n--- a/flow/drc.tcl\n+++ b/flow/drc.tcl\n@@ -1,1 +1,1 @@\n-x\n+y\n" {*changes flow/drc.tcl, outside cells/*}] \
        stale      [list "$mark\n[regsub {\n ([^\n]*)} $diff "\n \\1 stale"]" {*does not apply*}] \
        nodiff     [list "$mark\nnothing here\n" {*not a unified diff*}]]
    dict for {name c} $bad {
        lassign $c text pat
        set pf [hovrat::write_file [file join $T cases $name.patch] $text]
        set rc [catch {plant::apply $cell $pf cases/$name.patch [file join $T tree_$name]} msg]
        if {$pat eq ""} {
            check "plant_accepts:$name" {!$rc} $msg
        } else {
            check "plant_refuses:$name" {$rc && [string match $pat $msg]} "exit $rc: $msg (want $pat)"
        }
    }
    # the two generator checks on a copy given a switch (lib/layout.tcl's lay::setup
    # reverses the placement's rows when HOVRAT_VARIANT is set): both must see it
    set src [file join $T tree_mark_line3]
    set lf [file join $src lib layout.tcl]
    set lt [readf $lf]
    set sw [string map [list "    return \[dict create S \$S out \$out\]" \
        "    if {\[info exists ::env(HOVRAT_VARIANT)\]} { dict set S placement \[lreverse \[dict get \$S placement\]\] }\n    return \[dict create S \$S out \$out\]"] $lt]
    if {[check switch_planted {$sw ne $lt} "lay::setup's return line not found in $lf"]} {
        hovrat::write_file $lf "# deliberate test fault: lay::setup reverses the placement's rows when HOVRAT_VARIANT is set (tests/test_plant_layout.tcl)\n$sw"
        check switch_env_seen {[llength [env_reads $src $cell]] > 0} "the switch was not seen"
        set b [draw_with $src $cell $v $T switch]
        check switch_drawing_seen {$b ne "" && $b ne $okbody} "the switched copy drew the ok layout (or nothing)"
    }
    set r [run_tcl {} tests/plant_layout.tcl $cell ok [file join $T tree_ok]]
    check plant_refuses_ok {[dict get $r rc] == 2 && [string match "*variant ok is the cell itself*" [dict get $r out]]} \
        "exit [dict get $r rc]: [dict get $r out]"
}
done
