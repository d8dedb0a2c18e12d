# cells: idiv
# test_idiv_variants.tcl: the planted layout faults of idiv, each caught by the gate named
# for it and by nothing else it should not trip, and each just-inside twin passing.
#
#   tclsh tests/test_idiv_variants.tcl
#
# `make variants` built every variant of cells/idiv/cell.tcl (variants) and ran the gate
# its declaration names (build/idiv/<gate>/<variant>/result.tcl); this test holds those
# results against its own copy of what must happen (below) and reads the detail that says
# why: the DRC rule alone, the LVS size status of the planted resistor's chain, the
# geometry fault kind. The twins are run through the other sign-off gates too (a twin that
# passes its gate but breaks DRC or LVS is no twin): spacing_at_rule through LVS,
# placement_flip and placement_swap through DRC and LVS (their drawings re-route every
# chain). The unit drawn long also fails the R+C extraction gate (its devices differ from
# the schematic's: l 5.6 um), run here into build/idiv/test/extract/unit_long.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
set cell idiv
set B [file join [hovrat::build_dir] $cell]

# variant -> {gate verdict what}; what: for DRC the rule that alone must fire; for LVS and
# geometry an expression on the result r that names this fault and not another
set expect {
    ok              {gate all  verdict pass what {}}
    unit_long       {gate lvs  verdict fail what {[lvs_size $r RPO]}}
    unit_long_1step {gate lvs  verdict fail what {[lvs_size $r RPO]}}
    spacing_cut     {gate drc  verdict fail what M1.b}
    spacing_at_rule {gate drc  verdict pass what {}}
    no_dummy        {gate geom verdict fail what {[dict get $r figures missing] == 1 && [dict get $r figures dummies_missing] == 1 && [dict get $r figures asymmetric_pairs] == 0 && [dict get $r figures centroid_faults] == 0}}
    placement_swap  {gate geom verdict fail what {[dict get $r figures asymmetric_pairs] == 2 && [dict get $r figures centroid_faults] == 2 && [dict get $r figures missing] == 0}}
    placement_flip  {gate geom verdict pass what {}}
}
# LVS saw a size mismatch (status W) on divider P's R_o chain (KLayout merges the 15
# series units into one resistor named after one of them, RPO<k>)
proc lvs_size {r prefix} {
    foreach d [dict get $r detail devices] {
        if {[string toupper [dict get $d status]] eq "W" && [dict exists $d schematic name]
                && [string match "$prefix*" [string toupper [dict get $d schematic name]]]} { return 1 }
    }
    return 0
}
variant_gates $cell $expect

# the twins (and the re-routed placements) through the other sign-off gates: the flow's
# runs when there, else one here (build/idiv/test/<gate>/<variant>)
proc gate_run {gate v} {
    global B root cell
    set f [file join $B $gate $v result.tcl]
    if {[file exists $f]} { return $f }
    set d [file join $B test $gate $v]
    set gds [file join $B layout $v $cell.gds]
    switch -- $gate {
        drc { catch {exec tclsh [file join $root flow drc.tcl] $gds $cell $d < /dev/null 2>@1} }
        lvs { catch {exec tclsh [file join $root flow lvs.tcl] $gds [file join $B netlist $cell.cdl] $cell $d < /dev/null 2>@1} }
    }
    return [file join $d result.tcl]
}
foreach {v gate} {spacing_at_rule lvs placement_flip drc placement_flip lvs placement_swap drc placement_swap lvs} {
    set f [gate_run $gate $v]
    if {![check "twin_ran:$v:$gate" {[file exists $f]} "no $f"]} continue
    set r [hovrat::read_result $f]
    check "twin_clean:$v:$gate" {[dict get $r verdict] eq "pass"} "$gate says [dict get $r verdict]: [string range [dict get $r detail] 0 300]"
}

# the extraction gate (row div_ext) on the unit drawn long: the R+C devices differ from the
# schematic's (one rppd l 5.6 um); the ok cell's extraction (the flow's) is its passing twin
set d [file join $B test extract unit_long]
set rc [catch {exec tclsh [file join $root flow extract.tcl] [file join $B layout unit_long $cell.gds] $d $cell < /dev/null 2>@1} msg opts]
set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
if {[check ext_unit_long_fails {$code == 1 && [file exists [file join $d result.tcl]]} "exit $code: [string range $msg end-300 end]"]} {
    set r [hovrat::read_result [file join $d result.tcl]]
    check ext_unit_long_verdict {[dict get $r verdict] eq "fail" && [dict get $r figures verified] == 0} \
        "verdict [dict get $r verdict], verified [dict get $r figures verified]"
    set dd [expr {[dict exists $r detail devices_differ_rc] ? [dict get $r detail devices_differ_rc] : {}}]
    set sz [hovrat::cell_sizing $cell]
    set lnm [format %.0f [expr {([dict get $sz l_r] + 0.5) * 1e3}]]   ;# the unit_long patch: XRPO8 0.5 um longer
    check ext_unit_long_devices_differ {[string match "*l=${lnm}n*" $dd]} "devices_differ_rc {$dd} (want l=${lnm}n)"
}
set f [file join $B extract result.tcl]
if {[check ext_ok_ran {[file exists $f]} "no $f"]} {
    set r [hovrat::read_result $f]
    check ext_ok_verified {[dict get $r verdict] eq "pass" && [dict get $r figures verified] == 1} \
        "verdict [dict get $r verdict]: [string range [dict get $r detail] 0 300]"
}
done
