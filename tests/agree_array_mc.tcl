# agree_array_mc.tcl: bench mc of usrc_array against its check mc_check.
#   agree::array_mc mc mc_check   -> list of {name ok why}
# mc_check (cells/usrc_array/benches/mc_check.tcl) re-runs some of mc's samples at
# transistor level at real codes and recomputes mc's statistics from mc's files with code
# of its own; it compares against the mc result in the sibling folder of its own output
# (mc-<netlist>) and reports the differences as figures. This file holds the limits, each
# with the measurement behind it, and checks that the check judged this very mc result.
# Used by the mutation proofs (tests/test_mut_array_mc.tcl).
source [file join [file dirname [info script]] agree_lib.tcl]
namespace eval agree {
    # transistor level against mc's assembly (LSB): the specification's 0.02 LSB. Measured (ci,
    # schematic): steps 6e-10, full scale 3e-9, the swept sample's DNL/INL 5e-8 LSB: the
    # limit is far above the route difference and far below a unit wired to the wrong
    # code (16 sigma_U ~ 0.06 LSB rms per step) or a swapped output side (steps ~ -1 LSB)
    variable lsb_tol 0.02
    # per-sample max |DNL|, max |INL| recomputed from samples.tcl (dnl_inl.tcl carries 7
    # digits: measured 5e-8 LSB)
    variable recompute_tol 1e-5
    # statistics recomputed from the same digits (measured 3e-14 relative); catches any
    # factor (2, sqrt 2, a 17 % error) on dnl_m3s, inl_m3s, sigma_pair, sigma_unit
    variable stat_tol 1e-6
}

proc agree::array_mc {mc chk} {
    variable lsb_tol; variable recompute_tol; variable stat_tol
    set out {}
    # the check judged this mc result: its mc folder holds this result's samples file
    set why ""
    set ok 0
    if {[catch {
        set md [file normalize [detail $chk mc_dir]]
        set sf [file normalize [file dirname [detail $mc samples_file]]]
        set cm [dict get $mc conditions]; set cc [dict get $chk conditions]
        set ok [expr {$md eq $sf && [dict get $cm seed_base] == [dict get $cc seed_base] \
            && [dict get $cm samples] == [dict get $cc samples]}]
        set why "mc_check compared against $md, this mc wrote $sf; seeds mc [dict get $cm seed_base]+0..[expr {[dict get $cm samples] - 1}], mc_check [dict get $cc seed_base] over [dict get $cc samples] samples"
    } msg]} { set why $msg }
    lappend out [list agree_array_mc_source $ok $why]
    foreach {f lim what} [list \
            step_err_max $lsb_tol "steps 15->16, 127->128, 239->240, transistor against mc's currents (LSB)" \
            fs_err_max $lsb_tol "full scale, transistor against mc's currents (LSB)" \
            sweep_err_max $lsb_tol "256-code transistor sweep against mc's DNL/INL of that sample (LSB)" \
            bound_excess_max $lsb_tol "transistor |DNL|, |INL| above mc's per-sample maximum (LSB)" \
            recompute_err_max $recompute_tol "per-sample max |DNL|, max |INL| recomputed against mc's dnl_inl.tcl (LSB)" \
            stat_err_max $stat_tol "dnl_m3s, inl_m3s, sigma_pair, sigma_unit recomputed against mc's figures (relative)" \
            worst_mismatch 0 "mc's worst sample against the recomputed and the swept one (1: differs)"] {
        if {[catch {fig $chk $f} v]} { lappend out [list agree_array_$f 0 $v]; continue }
        lappend out [list agree_array_$f [expr {[string is double -strict $v] && $v <= $lim}] \
            "$what: $v (limit $lim)"]
    }
    return $out
}
