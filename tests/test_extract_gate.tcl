# cells: usrc_mini
# test_extract_gate.tcl: a failing R+C extraction is a recorded gate result (row usrc_ext),
# like DRC, LVS and geometry: flow/extract.tcl writes verdict fail and exits 1, make goes on
# (the rc benches record that they could not run when no netlist was written), and the
# gates name the failure; only a missing tool, kit or input stops the build (exit 2).
#   tclsh tests/test_extract_gate.tcl
# Runs make in its own build trees build/tests/extgate/<case>/ (BUILD=...), with a copy of a
# planted layout put where make finds the cell's (layout/ok/usrc_mini.gds, newer than its
# sources: make takes it as built):
#   missized   the planted fault XMA1 10 % wide (make variants' layout, a patch on a copy:
#              tests/plant_layout.tcl): devices differ from the schematic -> verdict fail,
#              the R+C netlist is written, bench dc runs on it
#   unreadable a layout Magic cannot read (no cell usrc_mini) -> verdict fail, no netlist:
#              bench dc (rc) records the upstream failure without figures, exit 1
# The just-inside twin of the extraction's DC gate is in tests/test_geom_extract.tcl.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
cd $root
set T [file join [hovrat::build_dir] tests extgate]

proc make_in {build args} {
    set rc [catch {exec make -s -C [hovrat::root] BUILD=$build MODE=ci {*}$args < /dev/null 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $rc $out]
}
proc res {f} { if {[catch {hovrat::read_result $f} r]} { return {} }; return $r }

# ---- missized: a failing verification, netlist written
set b [file join $T missized]
file delete -force $b
set B [file join $b usrc_mini]
set src [file join [hovrat::build_dir] usrc_mini layout missized usrc_mini.gds]
if {![check extract_planted_layout:missized {[file exists $src]} "no $src (make variants)"]} { done }
file mkdir $B/layout/ok
file copy $src $B/layout/ok/usrc_mini.gds
file mtime $B/layout/ok/usrc_mini.gds [clock seconds]
lassign [make_in $b $B/extract/result.tcl $B/sim/ci/dc-rc/result.tcl] rc out
check extract_fail_make_goes_on:missized {$rc == 0} "make exit $rc: [string range $out end-600 end]"
set r [res $B/extract/result.tcl]
check extract_fail_recorded:missized {$r ne "" && [dict get $r verdict] eq "fail" \
    && [dict get $r figures verified] == 0 && [dict exists $r detail devices_differ_rc]} "result: $r"
set d [res $B/sim/ci/dc-rc/result.tcl]
check extract_fail_rc_bench_ran:missized {$d ne "" && [dict exists $d figures i_unit_max]} "dc rc result: $d"
set g [run_tcl [list env HOVRAT_BUILD=$b] flow/report.tcl gates ci usrc_mini]
check extract_fail_gate_named:missized {[dict get $g rc] == 1 \
    && [regexp {usrc_ext \(layout\): 0 count misses min 1} [dict get $g out]]} [dict get $g out]

# ---- unreadable layout: a failing extraction without a netlist
set b [file join $T unreadable]
file delete -force $b
set B [file join $b usrc_mini]
file mkdir $B/layout/ok
hovrat::write_file $B/layout/ok/usrc_mini.gds "not a GDS file\n"
lassign [make_in $b $B/extract/result.tcl $B/sim/ci/dc-rc/result.tcl] rc out
check extract_fail_make_goes_on:unreadable {$rc == 0} "make exit $rc: [string range $out end-600 end]"
set r [res $B/extract/result.tcl]
check extract_fail_recorded:unreadable {$r ne "" && [dict get $r verdict] eq "fail" \
    && [dict get $r figures verified] == 0 && [string match "*no cell usrc_mini*" [dict get $r detail error]]} \
    "result: $r"
check extract_fail_no_netlist:unreadable {![file exists $B/extract/usrc_mini.rc.spice]} "a netlist was written"
set d [res $B/sim/ci/dc-rc/result.tcl]
check extract_fail_rc_bench_records:unreadable {$d ne "" && [dict get $d figures] eq {} \
    && [string match "upstream:*" [dict get $d upstream_failed]]} "dc rc result: $d"
set g [run_tcl [list env HOVRAT_BUILD=$b] flow/report.tcl gates ci usrc_mini]
check extract_fail_gates_named:unreadable {[dict get $g rc] == 1 \
    && [regexp {usrc_ext \(layout\): 0 count misses min 1} [dict get $g out]] \
    && [regexp {usrc_i_max \(rc\): error: [^\n]*no figure 'i_unit_max'} [dict get $g out]]} [dict get $g out]

# (a missing input or kit stops with exit 2: extract_missing_file and extract_nokit in
# tests/test_geom_extract.tcl)
done
