# plant_layout.tcl: a copy of a cell's sources with one planted layout fault (or its twin).
#
#   tclsh tests/plant_layout.tcl <cell> <variant> <dir>
#
# The cell's generator draws the cell only. A planted variant (cells/<cell>/cell.tcl
# variants) is the patch its declaration names, applied here to a copy: <dir> is emptied
# and gets lib/, flow/, spec/ and cells/ of the project, then the patch (patch -p1,
# no fuzz: a patch that no longer fits is an error, never a near miss). Make runs the
# copy's generator (cells/<cell>/layout.tcl) for the variant's GDS and the copy's
# geometry check, which reads the copy's sizing (a placement patch changes both alike).
# A patch must say in its first three lines that it is a deliberate test change and what
# it changes, and may touch only files of cells/<cell>/. Exit 0 done; 2 error (named).
# Sourced, it defines plant::patch_of and plant::apply (errors raised, not exits).
source [file join [file dirname [info script]] .. lib hovrat.tcl]

namespace eval plant {}

proc plant::fail {msg} { error "plant_layout: $msg" }

# The files a unified diff changes (its +++ lines), repo-relative after -p1.
proc plant::targets {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^\+\+\+ (\S+)} $l -> p]} { lappend out [join [lrange [file split $p] 1 end] /] }
    }
    return $out
}

# The declared patch of a variant, repo-relative.
proc plant::patch_of {cell variant} {
    if {[catch {hovrat::variant $cell $variant} v]} { fail $v }
    set rel [dict get $v patch]
    if {$rel eq ""} { fail "cells/$cell/cell.tcl: variant $variant is the cell itself: no patch to plant" }
    return $rel
}

# The patch pf (shown as rel) applied to a fresh copy of the sources in dir.
proc plant::apply {cell pf rel dir} {
    set root [hovrat::root]
    if {![file readable $pf]} { fail "cells/$cell/cell.tcl: no patch $rel" }
    set fh [open $pf]; set text [read $fh]; close $fh
    set head [join [lrange [split $text \n] 0 2] \n]
    if {![regexp -nocase {deliberate[^:\n]*:[ \t]*\S} $head]} {
        fail "$rel:1: its first three lines do not say that it is a deliberate test change and what it changes"
    }
    set tg [targets $text]
    if {![llength $tg]} { fail "$rel: no +++ line: not a unified diff" }
    foreach t $tg {
        if {![string match "cells/$cell/*" $t]} { fail "$rel: changes $t, outside cells/$cell/" }
    }
    set dir [file normalize $dir]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach d {lib flow spec} { file copy [file join $root $d] [file join $dir $d] }
    # every cell (a cell's sources may read another's sizing); the committed datasheets and
    # plots are no source of a layout
    foreach c [glob -directory [file join $root cells] -type d *] {
        file copy $c [file join $dir cells [file tail $c]]
        file delete -force [file join $dir cells [file tail $c] datasheet]
    }
    if {[catch {exec patch -p1 --fuzz=0 --batch --no-backup-if-mismatch -d $dir -i $pf 2>@1} out]} {
        fail "$rel does not apply to the sources of cells/$cell: $out"
    }
    return "plant_layout: $cell: $rel applied to a copy in $dir"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tests/plant_layout.tcl <cell> <variant> <dir>"
        exit 2
    }
    lassign $argv cell variant dir
    if {[catch {
        if {[auto_execok patch] eq ""} { plant::fail "missing tool: patch (apt package patch)" }
        set rel [plant::patch_of $cell $variant]
        puts [plant::apply $cell [file join [hovrat::root] $rel] $rel $dir]
    } msg]} {
        puts stderr $msg
        exit 2
    }
}
