# cellinfo.tcl: one field of a cell's declaration, for the Makefile.
#   tclsh flow/cellinfo.tcl <cell> pins|benches|netlists|benchruns|benchdeps|benchuses|variants|faults|faultgates
# benchruns: <bench>-<netlist> of every bench on each netlist it runs on; benchdeps:
# <run>:<run it reads> (cell.tcl reads); benchuses: <run>:<other cell> whose netlist of the
# same kind the run includes (cell.tcl uses); faults: the
# variants other than ok; faultgates: <gate>/<variant> of each of them, the sign-off step
# its declaration (cell.tcl variants, key gate) names to catch it (or pass it). Prints the words on one line; an error (exit 2)
# names the file, and prints nothing on stdout (the Makefile then stops).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
lassign $argv cell field
if {[catch {
    set d [hovrat::cell $cell]
    switch -- $field {
        faults  { set out [lsearch -all -inline -not -exact [dict get $d variants] ok] }
        faultgates {
            set out {}
            foreach v [lsearch -all -inline -not -exact [dict get $d variants] ok] {
                lappend out [dict get [hovrat::variant $cell $v] gate]/$v
            }
        }
        benchdeps {
            set out {}
            dict for {b rs} [dict get $d reads] {
                foreach r $rs {
                    foreach n [dict get $d bench_netlists $b] { lappend out $b-$n:$r-$n }
                }
            }
        }
        benchuses {
            # <bench>-<netlist>:<other cell> for every other cell a bench includes (cell.tcl uses)
            set out {}
            if {[dict exists $d uses]} {
                dict for {b others} [dict get $d uses] {
                    if {$b ni [dict get $d benches]} { error "[dict get $d file]: uses: '$b' is not a bench of the cell" }
                    foreach o $others {
                        hovrat::cell $o
                        foreach n [dict get $d bench_netlists $b] { lappend out $b-$n:$o }
                    }
                }
            }
        }
        benchruns {
            set out {}
            dict for {b nl} [dict get $d bench_netlists] { foreach n $nl { lappend out $b-$n } }
        }
        pins - benches - netlists - variants { set out [dict get $d $field] }
        default { error "cellinfo: unknown field '$field' (pins benches netlists benchruns benchdeps benchuses variants faults faultgates)" }
    }
} msg]} {
    puts stderr "cellinfo: $msg"
    exit 2
}
puts [join $out]
