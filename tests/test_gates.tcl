# cells: each
# test_gates.tcl: `make test` holds the real results of every cell of the run against the
# spec table (hovrat::run_cells: `make test CELL=x` takes x, else every cells/<cell>/cell.tcl):
# every binding row of such a cell must be measured on every
# netlist it is gated on, in this run's results (mode ci unless given), and met. A miss is
# a FAIL here, so `make test` fails; only rows of blocks not built yet go to the unmet list.
#   tclsh tests/test_gates.tcl ?mode?
# Proof (skipped inside the nested run itself, HOVRAT_NESTED=1): a copy of the spec table
# with one row's side flipped makes the test runner (tests/run.tcl test_gates, as `make
# test` calls it) exit 1 naming the row; every binding row of a built cell whose value
# is not at its limit fails its gate when its side is flipped.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set mode [expr {[llength $argv] ? [lindex $argv 0] : "ci"}]
set root [hovrat::root]
set spec [hovrat::spec_load]
set rows [dict get $spec rows]

set cells [hovrat::run_cells]
check built_cells_found {[llength $cells] > 0} "no cells/<cell>/cell.tcl"
set status [hovrat::spec_status $mode]
foreach cell $cells {
    set n 0
    foreach item $status {
        lassign $item id row meas
        if {[dict get $row cell] ne $cell || [dict get $row kind] ne "binding"} continue
        dict for {nl m} $meas {
            incr n
            set st [dict get $m state]
            if {$st ne "measured"} {
                check "gate:$id:$nl" 0 "$st: [dict get $m why]"
            } else {
                check "gate:$id:$nl" {[dict get $m verdict] eq "pass"} \
                    "[format %.5g [dict get $m value]] [dict get $row unit] misses [dict get $row side] [dict get $row limit] ([dict get $m path])"
            }
        }
    }
    check "gates_present:$cell" {$n > 0} "built cell $cell has no binding row in [hovrat::spec_file]"
}
# the unmet list holds every binding row not met; with the gates of the run's cells met
# (above) it holds only rows of blocks not built yet or of cells left out of the run
foreach u [hovrat::unmet $mode] {
    lassign $u id cell why
    check "unmet_not_built:$id" {$cell ni $cells} "row $id of built cell $cell in the unmet list: $why"
}

if {![info exists ::env(HOVRAT_NESTED)]} {
    # ---- proof: a flipped side fails, end to end through the test runner
    set fh [open [hovrat::spec_file]]; set lines [split [read $fh] \n]; close $fh
    set flipped {}
    foreach cell $cells {
        foreach item $status {
            lassign $item id row meas
            if {[dict get $row cell] ne $cell || [dict get $row kind] ne "binding"} continue
            set at_limit 0
            dict for {nl m} $meas {
                if {[dict get $m state] eq "measured" && [dict get $m margin] == 0} { set at_limit 1 }
            }
            # a count at its limit (0 violations, 1 match) passes either side: not a case
            if {!$at_limit} { lappend flipped $id }
        }
    }
    check flip_cases_found {[llength $flipped] >= 5} "rows: $flipped"
    set dir [file join [hovrat::build_dir] tests gates_flip]
    file mkdir $dir
    foreach id $flipped {
        set row [dict get $rows $id]
        set ln [dict get $row line]
        set last [expr {$ln - 1}]
        while {[string index [lindex $lines $last] end] eq "\\"} { incr last }
        set old [join [lrange $lines [expr {$ln - 1}] $last] \n]
        set to [expr {[dict get $row side] eq "min" ? "max" : "min"}]
        set new [regsub {\mside (min|max)\M} $old "side $to"]
        set f [file join $dir spec_flip_$id.tcl]
        hovrat::write_file $f [join [lreplace $lines [expr {$ln - 1}] $last $new] \n]
        set miss [hovrat::gate_misses $mode [dict get $row cell] $f]
        check "flipped_side_fails:$id" {[lsearch -glob $miss "$id *"] >= 0} "side $to: misses {$miss}"
        # and the unmet list that CI prints holds it, marked as a missed gate
        set u [lsearch -index 0 -inline [hovrat::unmet $mode $f] $id]
        check "flipped_side_in_unmet:$id" {[string match "GATE MISSED*" [lindex $u 2]]} "unmet entry: {$u}"
    }
    # one of them through the runner that `make test` calls
    set id [lindex $flipped 0]
    set f [file join $dir spec_flip_$id.tcl]
    set r [run_tcl [list env HOVRAT_SPEC=$f HOVRAT_NESTED=1 HOVRAT_TESTS_OUT=[file join $dir tests]] \
        tests/run.tcl test_gates]
    set out [dict get $r out]
    check "flipped_side_fails_make_test:$id" {[dict get $r rc] == 1 && [regexp "FAIL gate:$id:" $out] \
        && [regexp -line {^\d+ passed, [1-9]\d* failed$} $out]} [string range $out end-600 end]
}
done
