# netlist.tcl: write the two forms of a cell's one source netlist.
#   tclsh flow/netlist.tcl <cell> <outdir>
# -> <outdir>/<cell>.sim.spice (X-calls, for ngspice) and <outdir>/<cell>.cdl (for LVS)
source [file join [file dirname [info script]] .. lib hovrat.tcl]
lassign $argv cell outdir
if {[catch {
    set dir [file join [hovrat::root] cells $cell]
    source [file join $dir sizing.tcl]
    set sz [${cell}::sizing [hovrat::kitdir]]
    set src [file join $dir $cell.sp]
    foreach form {sim cdl} ext {sim.spice cdl} {
        hovrat::write_file [file join $outdir $cell.$ext] "[hovrat::netlist $src $sz $form]\n"
    }
} msg]} {
    puts stderr "netlist: $msg"
    exit 2
}
