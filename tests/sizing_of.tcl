# sizing_of.tcl: one key of a cell's sizing, read from a copy of the project's sources
# (a planted variant's, tests/plant_layout.tcl), printed as a Tcl value.
#   tclsh tests/sizing_of.tcl <tree> <cell> <key>
lassign $argv tree cell key
source [file join $tree lib hovrat.tcl]
if {[catch {dict get [hovrat::cell_sizing $cell] $key} v]} { puts stderr "sizing_of: $tree: $v"; exit 2 }
puts $v
