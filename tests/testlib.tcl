# testlib.tcl: what every tests/test_*.tcl shares.
#   check name {expr} why   prints `PASS name` or `FAIL name: why`
#   run_tcl envprefix script args   runs tclsh script (relative to the repo) -> {rc out}
#   variant_gates cell expect   the planted layout faults of a cell against the flow's
#                           results (build/<cell>/<gate>/<variant>/result.tcl, made by
#                           `make variants`): expect {variant {gate g verdict v what w} ..};
#                           w: for DRC the rule that alone must fire ({} a clean run), for
#                           LVS and geometry an expression on the result r naming the fault
#   plant_netlist path cell what text ?users?
#                           writes a planted-fault copy of the netlist of cell (text: its
#                           simulation form with the fault in it) to path: the cell netlist's
#                           own header comment (every comment line before its first
#                           statement) and any comment calling it the source netlist left
#                           out, and first lines that say it is a deliberate test fault, what
#                           was changed (what, one line) and which tests use it (the running
#                           tests/test_*.tcl, which writes it, and the users named). Returns path.
#   done                    exits 1 when a check failed
set ::test_failed 0
proc check {name cond why} {
    if {[catch {uplevel 1 [list expr $cond]} ok]} {
        puts "FAIL $name: error: $ok"; set ::test_failed 1; return 0
    }
    if {$ok} { puts "PASS $name"; return 1 }
    regsub -all {\s+} $why " " why
    puts "FAIL $name: [string range $why 0 400]"
    set ::test_failed 1
    return 0
}
proc run_tcl {prefix script args} {
    set cmd [concat $prefix [list tclsh [file join [hovrat::root] $script]] $args]
    set rc [catch {exec {*}$cmd < /dev/null 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [dict create rc $rc out $out]
}
# A copy of the project's sources with a planted layout variant's patch applied
# (tests/plant_layout.tcl) in dir; returns dir. A patch that does not apply stops the test.
proc planted_tree {cell variant dir} {
    set r [run_tcl {} tests/plant_layout.tcl $cell $variant $dir]
    if {[dict get $r rc] != 0} {
        check "planted_tree:$cell:$variant" 0 [dict get $r out]
        done
    }
    return $dir
}
proc variant_gates {cell expect} {
    set B [file join [hovrat::build_dir] $cell]
    set decl [hovrat::cell $cell]
    check faults_declared {[lsort [dict get $decl variants]] eq [lsort [dict keys $expect]]} \
        "cell.tcl declares {[dict get $decl variants]}, this test expects {[dict keys $expect]}"
    dict for {v e} $expect {
        if {$v eq "ok" || $v ni [dict get $decl variants]} continue
        set d [hovrat::variant $cell $v]
        check "fault_gate_declared:$v" {[dict get $d gate] eq [dict get $e gate] && [dict get $d verdict] eq [dict get $e verdict]} \
            "cell.tcl: gate [dict get $d gate] verdict [dict get $d verdict]; expected [dict get $e gate] [dict get $e verdict]"
        check "fault_twin_declared:$v" {[dict get $d twin] ne "" && [dict get $d twin] in [dict get $decl variants]} \
            "twin '[dict get $d twin]'"
        set f [file join $B [dict get $e gate] $v result.tcl]
        if {![check "fault_ran:$v" {[file exists $f]} "no $f (make variants)"]} continue
        set r [hovrat::read_result $f]
        check "fault_verdict:$v" {[dict get $r verdict] eq [dict get $e verdict]} \
            "[dict get $e gate] says [dict get $r verdict], expected [dict get $e verdict]"
        set what [dict get $e what]
        switch -- [dict get $e gate] {
            drc {
                set rules [dict get $r detail rules]
                if {$what ne ""} {
                    check "fault_rule:$v" {[dict keys $rules] eq [list $what]} "rules fired: $rules, expected $what alone"
                } else {
                    check "fault_clean:$v" {[dict get $r figures violations] == 0} "rules fired: $rules"
                }
                check "fault_tables_ran:$v" {[dict get $r figures tables_off] == 0} "tables_off [dict get $r figures tables_off]"
            }
            lvs - geom {
                if {$what ne ""} {
                    check "fault_kind:$v" $what "the [dict get $e gate] result does not show this fault: [string range [dict get $r detail] 0 300]"
                }
            }
        }
    }
}
# A planted copy is a test input, never a netlist of the cell: every one the tests write
# goes through here, so that each says so in its first lines (tests/test_planted_marks.tcl).
proc plant_netlist {path cell what text {users {}}} {
    set test [file tail $::argv0]
    if {![string match test_*.tcl $test]} { error "plant_netlist $path: not written by a tests/test_*.tcl script ($::argv0)" }
    if {[string trim $what] eq "" || [string first \n $what] >= 0} {
        error "plant_netlist $path: what was changed must be said on one line, got '$what'"
    }
    set lines [split [string trimright $text \n] \n]
    set i 0
    while {$i < [llength $lines] && [regexp {^\s*(\*|$)} [lindex $lines $i]]} { incr i }
    if {$i == [llength $lines]} { error "plant_netlist $path: the text has no statement" }
    set body {}
    foreach l [lrange $lines $i end] {
        if {[regexp {^\s*\*} $l] && [regexp -nocase {source netlist} $l]} continue
        lappend body $l
    }
    set used "tests/$test, which writes it"
    foreach u $users { append used ", and by tests/$u" }
    set head [list "* DELIBERATE TEST FAULT (planted): [string trim $what]" \
        "* used by $used; not the netlist of the cell $cell (that is cells/$cell/$cell.sp)"]
    return [hovrat::write_file $path "[join [concat $head $body] \n]\n"]
}
proc done {} { exit $::test_failed }
