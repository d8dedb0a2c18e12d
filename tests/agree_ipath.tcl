# agree_ipath.tcl: bench ipath of idiv (the current path: array and divider pair) against
# its check ipath_check, against the array's own mc, and against the divider's own mc.
#   agree::ipath ipath ipath_check     -> list of {name ok why}
#   agree::ipath_array ipath arr_mc    -> list of {name ok why}
#   agree::ipath_div ipath div_mc      -> list of {name ok why}
# ipath_check (cells/idiv/benches/ipath_check.tcl) re-runs some of ipath's samples at
# transistor and resistor level at real codes and recomputes ipath's statistics from
# ipath's files with code of its own; it compares against the ipath result in the sibling
# folder of its own output (ipath-<netlist>) and reports the differences as figures. This
# file holds the limits, each with the measurement behind it, and checks that the check
# judged this very ipath result. The two cross-bench comparisons read other simulations
# of the same devices: the array's mc (cells/usrc_array/benches/mc.tcl: the array alone,
# DP and DN held at v_sum, the same seeds; ipath's deck parses the array first, so sample
# k draws the array's transistors exactly as mc's sample k does: measured, schematic, the
# 15 unary currents agree to 1.3e-10) and the divider's mc (cells/idiv/benches/mc.tcl:
# the divider alone, its own draws: statistics only).
# Used by the mutation proofs (tests/test_mut_ipath.tcl).
source [file join [file dirname [info script]] agree_lib.tcl]
namespace eval agree {
    # transistor level against ipath's assembly (LSB): the specification's 0.02 LSB. Measured (ci):
    # schematic steps 3.9e-6, full scale 1.9e-6, each side 3.9e-6 LSB (the ratio moves by
    # 1e-8 between 7 and 15 bits on: the rppd's voltage dependence); rc 4.2e-6, 1.0e-5,
    # 4.8e-5 with the cross terms x_PN, x_NP in the assembly (without them 0.015 LSB: the
    # shared AGND wiring, see ipath.tcl). The limit is far above the route difference and
    # far below a unary unit on the wrong code (16 sigma_U ~ 0.06 LSB rms per step) or a
    # swapped output side (steps ~ -1 LSB)
    variable ip_lsb_tol 0.02
    # the ratios of the check's own ops at codes 255 (P) and 0 (N) against samples.tcl's,
    # and the cross terms relative to the ratio (the same operating points, %.10e printed):
    # measured 8e-12 schematic, 8e-11 rc. Catches the P ratio written for N (|r_P / r_N -
    # 1| ~ sqrt 2 sigma_eps = 0.23 %), an ideal 1/16 (|eps| ~ 0.16 %) and, on rc, cross
    # terms left out (16 x = 0.1 %) with a margin of 1000
    variable ip_ratio_tol 1e-6
    # per-sample max |DNL|, max |INL| recomputed from samples.tcl (dnl_inl.tcl carries 7
    # digits: measured 5e-8 LSB)
    variable ip_recompute_tol 1e-5
    # statistics recomputed from the same digits (measured 0, relative); catches any
    # factor (2, sqrt 2) on dnl_m3s, inl_m3s, the eps statistics, sigma_pair
    variable ip_stat_tol 1e-6
    # against the array's mc, sample by sample (relative): the 15 unary currents (measured
    # 1.3e-10 schematic, 2.8e-7 rc (KLU, reltol 1e-6 of two different circuits): one draw,
    # the same operating point at OUTP; a unit swapped with another differs by sigma_pair
    # ~ 0.5 %) and the 4 bits (measured -5.8e-5 schematic, -6.4e-5 rc: DP sits 71 mV
    # lower behind the divider, the unit's output resistance about 150 MOhm; the limit
    # holds down to 20 MOhm and catches a bit read for another, a factor 2)
    variable ip_unary_tol 1e-5
    variable ip_bit_tol 5e-4
    # sigma_pair from the same unary currents (measured 5e-10 schematic, 2.5e-7 rc)
    variable ip_pair_tol 1e-5
    # sigma of eps against the divider's own mc: independent draws, so statistics only.
    # Both pool P and N (2 n values each); the log of the ratio of two sample standard
    # deviations has the standard error sqrt(1 / (2 (N1 - 1)) + 1 / (2 (N2 - 1))) (N1, N2
    # the pooled counts; 0.11 at 40 + 40 samples): limit 4 of it (0.45 at ci: a factor 2,
    # 0.69, fails; a false alarm once in 16000 runs). Measured ci schematic: ipath 0.161 %,
    # the divider's mc 0.147 %: ln ratio 0.09
    variable ip_sigma_k 4.0
}

proc agree::ipath {ip chk} {
    variable ip_lsb_tol; variable ip_ratio_tol; variable ip_recompute_tol; variable ip_stat_tol
    set out {}
    # the check judged this ipath result: its ipath folder holds this result's samples file
    set why ""
    set ok 0
    if {[catch {
        set md [file normalize [detail $chk ipath_dir]]
        set sf [file normalize [file dirname [detail $ip samples_file]]]
        set cm [dict get $ip conditions]; set cc [dict get $chk conditions]
        set ok [expr {$md eq $sf && [dict get $cm seed_base] == [dict get $cc seed_base] \
            && [dict get $cm samples] == [dict get $cc samples]}]
        set why "ipath_check compared against $md, this ipath wrote $sf; seeds ipath [dict get $cm seed_base]+0..[expr {[dict get $cm samples] - 1}], ipath_check [dict get $cc seed_base] over [dict get $cc samples] samples"
    } msg]} { set why $msg }
    lappend out [list agree_ipath_source $ok $why]
    foreach {f lim what} [list \
            step_err_max $ip_lsb_tol "steps 7->8, 15->16, 127->128, 239->240 of I_OUTP - I_OUTN, transistor against ipath's assembly (LSB)" \
            fs_err_max $ip_lsb_tol "full scale of I_OUTP - I_OUTN, transistor against ipath's assembly (LSB)" \
            side_err_max $ip_lsb_tol "each side alone, steps and full scale, transistor against ipath's assembly (LSB)" \
            ratio_err_max $ip_ratio_tol "r_P at code 255, r_N at code 0 and the cross terms of the check's ops against samples.tcl (relative)" \
            bound_excess_max $ip_lsb_tol "transistor |DNL|, |INL| above ipath's per-sample maximum (LSB)" \
            recompute_err_max $ip_recompute_tol "per-sample max |DNL|, max |INL| (and the worst's vectors) recomputed against ipath's dnl_inl.tcl (LSB)" \
            stat_err_max $ip_stat_tol "dnl_m3s, inl_m3s, eps statistics, sigma_pair, P side recomputed against ipath's (relative)" \
            worst_mismatch 0 "ipath's worst sample against the recomputed one (1: differs)"] {
        if {[catch {fig $chk $f} v]} { lappend out [list agree_ipath_$f 0 $v]; continue }
        lappend out [list agree_ipath_$f [expr {[string is double -strict $v] && $v <= $lim}] \
            "$what: $v (limit $lim)"]
    }
    return $out
}

# samples.tcl of a result as dict k -> line (words), or an error naming the file.
proc agree::samples_of {res} {
    set f [detail $res samples_file]
    if {![file readable $f]} { error "$f: missing" }
    set fh [open $f]; set t [read $fh]; close $fh
    set out {}
    foreach line [split [string trim $t] \n] { dict set out [lindex $line 0] $line }
    return $out
}

proc agree::ipath_array {ip arr} {
    variable ip_unary_tol; variable ip_bit_tol; variable ip_pair_tol
    set out {}
    if {[catch {
        set a [samples_of $arr]; set b [samples_of $ip]
        set ca [dict get $arr conditions]; set cb [dict get $ip conditions]
        set same [expr {[dict get $ca seed_base] == [dict get $cb seed_base] && [dict size $a] == [dict size $b]
            && [dict get $arr netlist] eq [dict get $ip netlist]}]
        lappend out [list agree_ipath_array_samples $same \
            "the array's mc ran [dict size $a] samples from seed [dict get $ca seed_base] on [dict get $arr netlist], ipath [dict size $b] from [dict get $cb seed_base] on [dict get $ip netlist]"]
        set mu 0.0; set mb 0.0; set wu ""; set wb ""
        dict for {k lb} $b {
            if {![dict exists $a $k]} { set mu 1e9; set wu "sample $k not in the array's mc"; continue }
            set la [dict get $a $k]
            if {[lindex $la 1] != [lindex $lb 1]} { set mu 1e9; set wu "sample $k: seeds [lindex $la 1], [lindex $lb 1]"; continue }
            for {set i 2} {$i < 21} {incr i} {
                set e [expr {abs([lindex $lb $i] / [lindex $la $i] - 1.0)}]
                if {$i < 17} {
                    if {$e > $mu} { set mu $e; set wu "sample $k U[expr {$i - 1}]" }
                } elseif {$e > $mb} { set mb $e; set wb "sample $k B[expr {$i - 17}]" }
            }
        }
        lappend out [list agree_ipath_array_unary [expr {$mu <= $ip_unary_tol}] \
            "the 15 unary currents against the array's mc, same seed: largest relative difference $mu ($wu; limit $ip_unary_tol)"]
        lappend out [list agree_ipath_array_bits [expr {$mb <= $ip_bit_tol}] \
            "the 4 bit currents against the array's mc (DP behind the divider): largest relative difference $mb ($wb; limit $ip_bit_tol)"]
        set sa [fig $arr sigma_pair]; set sb [fig $ip sigma_pair]
        set e [expr {abs($sb / $sa - 1.0)}]
        lappend out [list agree_ipath_array_sigma_pair [expr {$e <= $ip_pair_tol}] \
            "sigma_pair ipath $sb, the array's mc $sa: relative $e (limit $ip_pair_tol)"]
    } msg]} { lappend out [list agree_ipath_array 0 $msg] }
    return $out
}

proc agree::ipath_div {ip div} {
    variable ip_sigma_k
    set out {}
    if {[catch {
        set s1 [fig $ip sigma_eps]; set s2 [fig $div sigma_ratio]
        set n1 [expr {2 * [dict get $ip conditions samples]}]
        set n2 [expr {2 * [dict get $div conditions samples]}]
        set se [expr {sqrt(1.0 / (2.0 * ($n1 - 1)) + 1.0 / (2.0 * ($n2 - 1)))}]
        set d [expr {log($s1 / $s2)}]
        lappend out [list agree_ipath_div_sigma [expr {abs($d) <= $ip_sigma_k * $se}] \
            "sigma_eps ipath $s1 ($n1 values), sigma_ratio of the divider's mc $s2 ($n2 values): ln ratio [format %.3f $d], limit [format %.3f [expr {$ip_sigma_k * $se}]] ($ip_sigma_k standard errors)"]
    } msg]} { lappend out [list agree_ipath_div 0 $msg] }
    return $out
}
