# cellinfo.tcl: one field of a cell's declaration, for the Makefile.
#   tclsh flow/cellinfo.tcl <cell> pins|benches|netlists|variants|faults
# faults: the variants other than ok. Prints the words on one line; an error (exit 2)
# names the file, and prints nothing on stdout (the Makefile then stops).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
lassign $argv cell field
if {[catch {
    set d [hovrat::cell $cell]
    switch -- $field {
        faults  { set out [lsearch -all -inline -not -exact [dict get $d variants] ok] }
        pins - benches - netlists - variants { set out [dict get $d $field] }
        default { error "cellinfo: unknown field '$field' (pins benches netlists variants faults)" }
    }
} msg]} {
    puts stderr "cellinfo: $msg"
    exit 2
}
puts [join $out]
