# cells: usrc_array
# test_array_faults.tcl: the planted faults of usrc_array, each caught by the gate named
# for it, and each just-inside twin passing.
#
#   tclsh tests/test_array_faults.tcl ?-mode ci|full?
#
# Layout faults: `make variants` built every variant of cells/usrc_array/cell.tcl (variants) and
# ran the gate its declaration names (build/usrc_array/<gate>/<variant>/result.tcl); this
# test holds those results against its own copy of what must happen (below), and reads the
# detail that says why (the DRC rule, the LVS size or net, the geometry fault kind).
# Netlist fault (the specification's): one unary unit (both halves of U1) 10 % wider in the
# schematic netlist (tests/cases/usrc_array_wideU1.sim.spice, written here) must fail row
# arr_dnl on bench mc; its twin 0.5 % wider must pass. The same unit drawn 10 % wide fails
# the R+C extraction gate too (arr_ext: devices and U1's DC current). Each runs bench mc in the mode's
# short form into build/tests/array_faults/.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
set cell usrc_array
set mode ci
if {[lindex $argv 0] eq "-mode"} { set mode [lindex $argv 1] }
set B [file join [hovrat::build_dir] $cell]

# ---- layout faults: variant -> {gate verdict what}; what: for DRC the rule that alone must
# fire; for LVS and geometry an expression on the result r that says the gate saw this
# fault and not another (the LVS size status of the planted device, the merged net, the
# geometry figure of the missing place or of the moved centroids)
set expect {
    ok               {gate all  verdict pass what {}}
    unit_wide        {gate lvs  verdict fail what {[lvs_size $r MU1_1]}}
    unit_wide_1step  {gate lvs  verdict fail what {[lvs_size $r MU1_1]}}
    gate_short       {gate lvs  verdict fail what {[lvs_msg $r {Net T1,T2 *}]}}
    gate_gap         {gate lvs  verdict pass what {}}
    spacing_cut      {gate drc  verdict fail what M1.b}
    spacing_at_rule  {gate drc  verdict pass what {}}
    no_dummy         {gate geom verdict fail what {[dict get $r figures missing] == 1 && [dict get $r figures centroid_faults] == 0}}
    placement_swap   {gate geom verdict fail what {[dict get $r figures centroid_faults] == 2 && [dict get $r figures missing] == 0}}
    placement_mirror {gate geom verdict pass what {}}
}
# LVS saw a W mismatch on the schematic device name (KLayout merges the unit's parallel
# halves, so the name is the first half's)
proc lvs_size {r name} {
    foreach d [dict get $r detail devices] {
        if {[string toupper [dict get $d status]] eq "W" && [string toupper [dict get $d schematic name]] eq $name} { return 1 }
    }
    return 0
}
proc lvs_msg {r pat} {
    foreach m [dict get $r detail messages] { if {[string match $pat $m]} { return 1 } }
    return 0
}
variant_gates $cell $expect
# the LVS twin is DRC clean too (its strap's gap is exactly the M1.b rule): the flow's run
# when there, else one here (build/<cell>/test/drc/gate_gap)
set v gate_gap
set f [file join $B drc $v result.tcl]
if {![file exists $f]} {
    set d [file join $B test drc $v]
    catch {exec tclsh [file join $root flow drc.tcl] [file join $B layout $v $cell.gds] $cell $d < /dev/null 2>@1}
    set f [file join $d result.tcl]
}
if {[check "twin_drc_ran:$v" {[file exists $f]} "no $f"]} {
    set r [hovrat::read_result $f]
    check "twin_clean:$v:drc" {[dict get $r verdict] eq "pass" && [dict get $r figures violations] == 0} \
        "drc says [dict get $r verdict]: [dict get $r detail rules]"
}

# ---- the extraction gate (row arr_ext) on the unit drawn 10 % wide: the R+C netlist's
# devices differ from the schematic's and U1's DC current moves past the 0.5 % window,
# named; the ok cell's extraction (the flow's, gated by arr_ext) is the passing twin
set d [file join $B test extract unit_wide]
set rc [catch {exec tclsh [file join $root flow extract.tcl] [file join $B layout unit_wide $cell.gds] $d $cell < /dev/null 2>@1} msg opts]
set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
if {[check ext_unit_wide_fails {$code == 1 && [file exists [file join $d result.tcl]]} "exit $code: [string range $msg end-300 end]"]} {
    set r [hovrat::read_result [file join $d result.tcl]]
    check ext_unit_wide_verdict {[dict get $r verdict] eq "fail" && [dict get $r figures verified] == 0} \
        "verdict [dict get $r verdict], verified [dict get $r figures verified]"
    set dcm [expr {[dict exists $r detail dc_mismatch] ? [dict get $r detail dc_mismatch] : {}}]
    check ext_unit_wide_dc_names_U1 {[llength $dcm] == 1 && [lindex $dcm 0 0] eq "I_U1" && [lindex $dcm 0 2] > 0.005} \
        "dc_mismatch {$dcm}"
    set dd [expr {[dict exists $r detail devices_differ_rc] ? [dict get $r detail devices_differ_rc] : {}}]
    check ext_unit_wide_devices_differ {[string match "*w=10010n*" $dd]} "devices_differ_rc {$dd}"
}
set f [file join $B extract result.tcl]
if {[check ext_ok_ran {[file exists $f]} "no $f"]} {
    set r [hovrat::read_result $f]
    check ext_ok_verified {[dict get $r verdict] eq "pass" && [dict get $r figures verified] == 1} \
        "verdict [dict get $r verdict]"
}

# ---- the specification's netlist fault: U1 10 % wider fails arr_dnl; 0.5 % wider passes (bench
# mc at the typical Monte Carlo condition alone, flow/sim.tcl -mc typical: the bench's
# measurement of the fault; the gate's worst over the conditions is tests/test_mc_conditions.tcl's)
set sz [hovrat::cell_sizing $cell]
set src [file join $root cells $cell $cell.sp]
set rows [dict get [hovrat::spec_load] rows]
set out [file join [hovrat::build_dir] tests array_faults]
foreach {name f want} {wideU1 1.10 fail wideU1_in 1.005 pass} {
    set w [expr {$f * [dict get $sz w_s]}]
    set nl [file join $root tests cases ${cell}_$name.sim.spice]
    plant_netlist $nl $cell "XMU1_1 and XMU1_2 (both halves of unary unit U1) drawn w = [hovrat::um_text $w] ($f x w_s)" \
        [hovrat::netlist $src $sz sim [dict create XMU1_1 [dict create w $w] XMU1_2 [dict create w $w]]]
    set d [file join $out mc-$name]
    set rc [catch {exec tclsh [file join $root flow sim.tcl] $cell mc schematic $mode -netlist $nl -out $d -mc typical < /dev/null 2>@1} msg]
    if {![check "netfault_ran:$name" {$rc == 0} [string range $msg end-400 end]]} continue
    set r [hovrat::read_result [file join $d result.tcl]]
    set v [dict get $r figures dnl_m3s]
    set verdict [dict get [hovrat::verdict [dict get $rows arr_dnl] $v] verdict]
    check "netfault_arr_dnl:$name" {$verdict eq $want} \
        "U1 w x $f: dnl_m3s [format %.3f $v] LSB gives $verdict on arr_dnl (limit [dict get $rows arr_dnl limit]), expected $want"
    check "netfault_variant:$name" {[dict get $r variant] eq "${cell}_$name"} "variant [dict get $r variant]"
}
done
