# agree_idiv.tcl: the idiv benches dc and mc against their independent checks dc_check and
# mc_check (cells/idiv/benches/).
#   agree::idiv_dc dc dc_check      -> list of {name ok why} (one per comparison)
#   agree::idiv_mc mc mc_check      -> list of {name ok why}
#   agree::idiv_flow mode           -> list of {name ok why}: the flow's own results
#                                      (build/idiv/sim/<mode>/<bench>-<netlist>/result.tcl,
#                                      every netlist the cell's benches declare) read and
#                                      compared; a missing or figureless result is a
#                                      failing comparison, never a skip
#   agree::idiv_spec_states         -> dict state -> {I(DP) I(DN)} (A): the inputs of the
#                                      benches' states as the spec table defines them
# Used by tests/test_mut_idiv.tcl (the flow's results, the mutation proofs) and
# tests/test_idiv_faults.tcl (the planted netlists).
#
# The ratio is the DAC's (spec rows div_ratio_*): the change of a divider's summing-node
# current per input current moved onto its input from the other one, I(DP) + I(DN) held
# at 15 units (never both inputs full at once: that would put the shared AGND wiring's
# drop into eps). The routes share nothing but the netlist, bias.sp and the spec table.
# dc: one operating point per state (alter), ammeter currents, the ratio of the changes
# between two states, the AGND sensitivity by one-sided differences at +-agnd_step added
# at the divider's own full code. dc_check: a transient through plateaus (I(DP) ramped up
# while I(DN) ramps down), the ratio of the changes between plateaus, R_tot from a DC sweep
# of V(AGND) with no input, the tolerance recomputed as (B -+ eps0) R_tot I_in/16 with the
# budget B = condition ratio_sys_max. mc: per draw two operating points (15 units on DP,
# then on DN) by current sources, r from the ammeters; mc_check: the same draws (by seed)
# with the input nodes forced by voltage sources at mc's recorded voltages of each state,
# r from the drive sources' currents, and mc's statistics recomputed from samples.tcl by
# code of its own.
#
# Tolerances (why; measured ci, every deck at reltol 1e-10, abstol 1e-15):
#   ratio errors (ratio_err_typ, ratio_err_max, pn_err_max, every eps of the tables, and
#     16 x ratio_p_typ, ratio_n_typ): 2e-10 absolute + 1e-6 relative + the current
#     resolution of the two analyses: 16 x 30 abstol / the swing's input change (abstol of
#     the decks that ran; 4e-9 for the 15-unit swing, 6e-8 for the 1-unit swing; twice the
#     larger for r_P / r_N). The transient's plateaus and the operating points resolve the
#     summing-node currents to about 10 abstol on the R+C netlist (3000 nodes): measured
#     route differences up to 1.8e-9 (full) and 1.9e-8 (one) there, 1.9e-12 and 2.8e-11 on
#     the schematic. A factor 2 on the schematic's own full-swing error (1.1e-8) is caught
#     (2.6 x the tolerance), on the R+C netlist's (6e-4) by far; min for max by value where
#     the conditions differ by more than the rows' res (the R+C netlist, a planted skew:
#     tests/test_mut_idiv.tcl), else by the where-dicts (equal ties keep the first in the
#     same loop order). Both-driven states in place of the complementary ones: on the R+C
#     netlist (its AGND wiring) eps moves by +7e-4, on the planted
#     tests/cases/idiv_agndwire.sim.spice (0.25 ohm) by +7.4e-4, while its DAC ratio stays
#     exact (tests/test_mut_idiv.tcl proves both).
#   vdp_min and every V(DP), V(DN) of states pmax, nmax: 10 nV absolute (measured 1e-10 V
#     on the R+C netlist); the spread over the conditions is 15 mV (min for max), the drop
#     80 mV (factor 2).
#   dv_agnd_tol, dv_agnd_high, dv_agnd_low, every tolerance, sensitivity and R_tot of the
#     tables, r_tot, r_tot_min: 3e-6 relative (measured 8e-9 on the schematic, 6e-7 on the
#     R+C netlist: one-sided differences at the 15-unit code against a sweep with no input,
#     the field dependence), plus for the tolerances the full swing's eps allowance over the
#     smallest |s| of dc's table (in V). The two signs differ by (B + |eps0|) / (B - |eps0|) - 1
#     (9e-6 on the schematic, 0.7 on the R+C netlist, 0.6 on the planted skew): a sign slip
#     in the sensitivity swaps them and is caught; eps0 left out moves them by |eps0| / B (4.5e-6
#     on the schematic, below the tolerance: proved on the skew and the R+C netlist, 0.26);
#     a factor 2 or sqrt 2 by far.
#   where-dicts: corner, temperature (within 0.05 C), and the state, side and agnd keys
#     must be the same (both routes break ties alike: hsim::worst's rule, the rows' res,
#     the same loop order). A P/N swap shows in the where side and in the ratios wherever
#     P and N differ (the planted skew, the R+C netlist).
#   conditions: what both ran (read back) the same; i_states, every state's {I(DP) I(DN)}
#     read back, equal in both (1e-9 of the full input) and the spec's definition of it
#     (agree::idiv_spec_states, 1e-6 of the full input): a state with both inputs driven,
#     a unit current off, a swing of the wrong size fails it on any netlist.
#   mc: sample_err_max 1e-7: the check forces the input nodes at mc's recorded V(DP), V(DN)
#     of each state (the same operating points), measured 3e-13 (schematic) and 7e-10 (R+C
#     netlist); an eps of the wrong sample or side is about 1e-3 off. drive_err_max and
#     state_err_max 1e-7 relative to the full input (measured 2e-13 / 2e-9): swapped V(DP),
#     V(DN) or another sample's move the drive currents by about 1e-3, a both-driven state
#     by 1. kcl_err_max 1e-6 (1.7e-7 on the R+C netlist: its rshunt 1e15 on 3000 nodes; a
#     current read at the wrong node is percent). recompute_err_max 1e-9 (the same digits:
#     measured 0). worst_mismatch 0. |mean_ratio_z| <= 4: (the mean of eps - the nominal
#     eps) over its standard error; the kit's mean-1 draws shift every unit alike and leave
#     eps centred on the nominal: measured -0.09 (schematic ci), 0.33 (R+C ci): 4 leaves room
#     for the chance of a fixed seed set (p = 6e-5); it resolves a shift of about 1e-3 in ci
#     (40 samples), 3e-4 in full (400). |hand_err| <= 0.05 + 3 / sqrt(2 (N - 1)), N = 2 n
#     pooled values: the hand formula's own 5 % (it sits 3 - 5 % above 400 samples) plus
#     three standard errors of a sample sigma (ci: 0.29, full: 0.125). The ci value does
#     scatter that far: 2 x 40 values gave -10 % (schematic) and +20 % (the R+C netlist,
#     whose device order hands the draws to other units). A factor 2 or 1/2 and a unit
#     sigma (x 3) reported as sigma_ratio fail it in either mode, a sqrt 2 (sigma_pn) in full
#     mode; in ci the exact recomputation (recompute_err_max) is what catches a sqrt 2
#     (tests/test_mut_idiv.tcl proves each). mc's own i_states against the spec's end codes
#     (1e-6 of the full input).
source [file join [file dirname [info script]] agree_lib.tcl]
namespace eval agree {
    variable div_tol_eps_abs 2e-10
    variable div_tol_eps_rel 1e-6
    variable div_n_abstol 30.0
    variable div_tol_v 1e-8
    variable div_tol_rel 3e-6
    variable div_tol_states 1e-9
    variable div_tol_spec 1e-6
    variable div_tol_sample 1e-7
    variable div_tol_drive 1e-7
    variable div_tol_kcl 1e-6
    variable div_tol_recompute 1e-9
    variable div_z_max 4.0
    variable div_hand_model 0.05
    variable div_hand_k 3.0
    # the table columns of both routes and how each is compared
    variable div_cols {
        eps_p_full eps eps_n_full eps eps_p_one eps eps_n_one eps vdp_max v vdn_max v
        r_tot_p rel r_tot_n rel sens_p_high rel sens_p_low rel sens_n_high rel sens_n_low rel
        dv_p_high dv dv_p_low dv dv_n_high dv dv_n_low dv
    }
}

# Close within the tolerance of a kind: eps (absolute + relative, plus slack absolute),
# dv (relative, plus slack in V), v (absolute), rel (relative).
proc agree::div_close {kind a b {slack 0.0}} {
    variable div_tol_eps_abs; variable div_tol_eps_rel; variable div_tol_v; variable div_tol_rel
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    set m [expr {max(abs($a), abs($b))}]
    switch -- $kind {
        eps { return [expr {abs($a - $b) <= $div_tol_eps_abs + $div_tol_eps_rel * $m + $slack}] }
        v   { return [expr {abs($a - $b) <= $div_tol_v}] }
        rel { return [expr {$m == 0 || abs($a - $b) <= $div_tol_rel * $m}] }
        dv  { return [expr {abs($a - $b) <= $div_tol_rel * $m + $slack}] }
    }
    error "agree::div_close: kind $kind"
}

proc agree::div_limit_text {kind {slack 0.0}} {
    variable div_tol_eps_abs; variable div_tol_eps_rel; variable div_tol_v; variable div_tol_rel
    set s [expr {$slack > 0 ? " + current resolution [format %.3g $slack]" : ""}]
    switch -- $kind {
        eps { return "$div_tol_eps_abs + $div_tol_eps_rel relative$s" }
        v   { return "$div_tol_v V" }
        rel { return "$div_tol_rel relative" }
        dv  { return "$div_tol_rel relative$s V" }
    }
}

# The inputs of the benches' states as the spec table defines them: a unit i_ref x I_UNIT
# / I_REF (the array's sizing), 15 units the binary half, M 15 x arr_i_max's limit; dc's
# and dc_check's states and mc's a, b. Dict state -> {I(DP) I(DN)} (A).
proc agree::idiv_spec_states {} {
    set sp [hovrat::spec_load]
    set row [dict get $sp rows arr_i_max]
    set m [expr {15.0 * [dict get $row limit] / double([dict get $hovrat::units [dict get $row unit]])}]
    set sz [hovrat::cell_sizing idiv]
    set u [expr {[dict get $sp conditions i_ref] * [dict get $sz I_UNIT] / double([dict get $sz I_REF])}]
    set f [expr {15.0 * $u}]
    return [dict create zero {0.0 0.0} p15 [list $f 0.0] n15 [list 0.0 $f] \
        p1 [list $u [expr {14.0 * $u}]] n1 [list [expr {14.0 * $u}] $u] \
        pmax [list $m 0.0] nmax [list 0.0 $m] \
        p15ah [list $f 0.0] p15al [list $f 0.0] n15ah [list 0.0 $f] n15al [list 0.0 $f] \
        a [list $f 0.0] b [list 0.0 $f]]
}

# The states of a result's i_states against the spec's: a list of the differences (empty:
# every state as the spec defines it; a state the spec does not know is one).
proc agree::div_states_bad {res} {
    variable div_tol_spec
    set spec [idiv_spec_states]
    set f [lindex [dict get $spec p15] 0]
    set bad {}
    if {![dict exists $res conditions i_states]} { return [list "[dict get $res step] records no i_states"] }
    dict for {s pr} [dict get $res conditions i_states] {
        if {![dict exists $spec $s]} { lappend bad "state $s unknown"; continue }
        foreach x $pr w [dict get $spec $s] what {I(DP) I(DN)} {
            if {![string is double -strict $x] || abs($x - $w) > $div_tol_spec * $f} { lappend bad "$s $what $x A, spec $w A" }
        }
    }
    return $bad
}

# The current-resolution allowances of a dc / dc_check pair: dict full one pn dv (the
# slack of each kind of comparison): 16 x div_n_abstol x abstol (the larger of the decks
# that ran) / the swing's input change (i_in full, one); twice the larger for r_P / r_N;
# the full one over the smallest sensitivity |s| of dc's table for the AGND tolerances (V).
proc agree::div_slack {dc chk} {
    variable div_n_abstol
    set at [expr {max([detail $dc abstol], [detail $chk abstol])}]
    set ca [dict get $dc conditions]
    set full [dict get $ca i_in full]; set one [dict get $ca i_in one]
    set sf [expr {16.0 * $div_n_abstol * $at / $full}]
    set so [expr {16.0 * $div_n_abstol * $at / $one}]
    set inv 0.0
    set cols [detail $dc columns]
    foreach row [detail $dc table] {
        foreach c $cols x $row {
            if {[string match sens_* $c] && $x != 0} { set inv [expr {max($inv, 1.0 / abs($x))}] }
        }
    }
    return [dict create abstol $at full $sf one $so pn [expr {2.0 * max($sf, $so)}] dv [expr {$sf * $inv}]]
}

# Same condition of two where-dicts: corner, temperature (0.05 C), supply text (none), and
# the keys state, side, agnd where either has them.
proc agree::div_samewhere {wa wb} {
    foreach k {corner temp vdd} { if {![dict exists $wa $k] || ![dict exists $wb $k]} { return 0 } }
    if {[dict get $wa corner] ne [dict get $wb corner] || [dict get $wa vdd] ne [dict get $wb vdd]} { return 0 }
    if {![string is double -strict [dict get $wa temp]] || ![string is double -strict [dict get $wb temp]]
            || abs([dict get $wa temp] - [dict get $wb temp]) >= 0.05} { return 0 }
    foreach k {state side agnd} {
        set a [expr {[dict exists $wa $k] ? [dict get $wa $k] : ""}]
        set b [expr {[dict exists $wb $k] ? [dict get $wb $k] : ""}]
        if {$a ne $b} { return 0 }
    }
    return 1
}

# The table of a result as a dict {corner temp} -> row dict.
proc agree::div_rows {res} {
    set cols [detail $res columns]
    set out {}
    foreach row [detail $res table] {
        set d {}
        foreach c $cols x $row { dict set d $c $x }
        set key [list [dict get $d corner] [expr {double([dict get $d temp])}]]
        if {[dict exists $out $key]} { error "[dict get $res step]: two rows for {$key}" }
        dict set out $key $d
    }
    return $out
}

proc agree::idiv_dc {dc chk} {
    variable div_cols; variable div_tol_states
    set out {}
    # conditions both ran (read back)
    set ca [dict get $dc conditions]; set cb [dict get $chk conditions]
    set bad {}
    foreach k {corners sections temps supplies} {
        if {![dict exists $ca $k] || ![dict exists $cb $k] || [lsort [dict get $ca $k]] ne [lsort [dict get $cb $k]]} { lappend bad $k }
    }
    foreach k {v_sum i_ref ratio_sys_max} {
        if {![dict exists $ca $k] || ![dict exists $cb $k] || abs([dict get $ca $k] - [dict get $cb $k]) > 1e-9 * abs([dict get $ca $k])} { lappend bad $k }
    }
    foreach s {one full max} {
        if {![dict exists $ca i_in $s] || ![dict exists $cb i_in $s]
                || abs([dict get $ca i_in $s] - [dict get $cb i_in $s]) > 1e-9 * abs([dict get $ca i_in $s])} { lappend bad i_in.$s }
    }
    # the states both ran: the same inputs
    if {[catch {
        set f [dict get $ca i_in full]
        set n 0
        dict for {s pr} [dict get $cb i_states] {
            if {![dict exists $ca i_states $s]} { lappend bad "i_states.$s (dc has none)"; continue }
            incr n
            foreach x $pr y [dict get $ca i_states $s] {
                if {abs($x - $y) > $div_tol_states * $f} { lappend bad "i_states.$s" }
            }
        }
        if {$n < 7} { lappend bad "i_states: $n states in common" }
    } msg]} { lappend bad "i_states: $msg" }
    lappend out [list agree_idiv_conditions [expr {![llength $bad]}] \
        "dc and dc_check ran different {$bad}: dc {$ca}, dc_check {$cb}"]
    # each route's states against the spec table's definition of them
    foreach r [list $dc $chk] {
        set s [dict get $r step]
        if {[catch {div_states_bad $r} sb]} { set sb [list $sb] }
        lappend out [list agree_idiv_inputs_spec_$s [expr {![llength $sb]}] \
            "$s's states {I(DP) I(DN)} against the spec table (the end codes {15 0} {0 15}, one unit moved {1 14} {14 1}, 15 x arr_i_max on one input): [join $sb {; }]"]
    }
    # the current-resolution allowances (abstol of the decks that ran)
    if {[catch {div_slack $dc $chk} sl]} {
        lappend out [list agree_idiv_abstol_recorded 0 $sl]
        set sl [dict create abstol 0 full 0 one 0 pn 0 dv 0]
    }
    # the no-input current at the summing nodes (the R+C netlist's rshunt; it cancels in
    # both routes' ratios): both measured it alike
    if {[catch {list [detail $dc leak_max] [detail $chk leak_max] [detail $dc abstol]} lk]} {
        lappend out [list agree_idiv_leak 0 $lk]
    } else {
        lassign $lk a b at
        lappend out [list agree_idiv_leak [expr {abs($a - $b) <= 10.0 * $at + 0.5 * max(abs($a), abs($b))}] \
            "no-input current at OUTP/OUTN: dc $a A, dc_check $b A (limit 10 x abstol $at A + half the larger)"]
    }
    # figures (the allowance of the swing the where names: both routes' wheres must match)
    set st [expr {[dict exists $dc where ratio_err_max state] ? [dict get $dc where ratio_err_max state] : "full"}]
    foreach {k kind slack} [list ratio_err_typ eps [dict get $sl full] \
            ratio_err_max eps [dict get $sl [expr {$st in {full one} ? $st : "full"}]] \
            pn_err_max eps [dict get $sl pn] vdp_min v 0.0 \
            dv_agnd_tol dv [dict get $sl dv] dv_agnd_high dv [dict get $sl dv] dv_agnd_low dv [dict get $sl dv] \
            r_tot rel 0.0 r_tot_min rel 0.0] {
        if {[catch {list [fig $dc $k] [fig $chk $k]} ab]} { lappend out [list agree_idiv_$k 0 $ab]; continue }
        lassign $ab a b
        lappend out [list agree_idiv_$k [div_close $kind $a $b $slack] "dc $a, dc_check $b (limit [div_limit_text $kind $slack])"]
    }
    foreach k {ratio_p_typ ratio_n_typ} {
        if {[catch {list [fig $dc $k] [fig $chk $k]} ab]} { lappend out [list agree_idiv_$k 0 $ab]; continue }
        lassign $ab a b
        lappend out [list agree_idiv_$k [div_close eps [expr {16.0 * $a}] [expr {16.0 * $b}] [dict get $sl full]] \
            "dc $a, dc_check $b (16 x: limit [div_limit_text eps [dict get $sl full]])"]
    }
    # where-dicts
    foreach k [dict keys [dict get $dc figures]] {
        if {![dict exists $dc where $k] || ![dict exists $chk where $k]} {
            lappend out [list agree_idiv_where_$k 0 "a where-dict of $k is missing"]; continue
        }
        set wa [dict get $dc where $k]; set wb [dict get $chk where $k]
        lappend out [list agree_idiv_where_$k [div_samewhere $wa $wb] "worst case: dc at {$wa}, dc_check at {$wb}"]
    }
    # every condition's values
    if {[catch {list [div_rows $dc] [div_rows $chk]} rr]} {
        lappend out [list agree_idiv_each 0 $rr]
    } else {
        lassign $rr ra rb
        set nbad 0; set worst ""; set missing {}
        dict for {key db} $rb {
            if {![dict exists $ra $key]} { lappend missing $key; continue }
            set da [dict get $ra $key]
            foreach {c kind} $div_cols {
                if {![dict exists $da $c] || ![dict exists $db $c]} { incr nbad; set worst "$key: no column $c"; continue }
                set x [dict get $da $c]; set y [dict get $db $c]
                set slack 0.0
                if {[regexp {^eps_._(full|one)$} $c -> s]} { set slack [dict get $sl $s] }
                if {[string match dv_* $c]} { set slack [dict get $sl dv] }
                if {![div_close $kind $x $y $slack]} {
                    incr nbad
                    if {$worst eq ""} { set worst "$key $c: dc $x, dc_check $y (limit [div_limit_text $kind $slack])" }
                }
            }
        }
        set n [dict size $rb]
        lappend out [list agree_idiv_each [expr {$nbad == 0 && ![llength $missing] && $n > 0 && [dict size $ra] == $n}] \
            "$nbad values differ; first: $worst; conditions dc did not run: {$missing}; dc ran [dict size $ra], dc_check $n"]
    }
    # each route's own figures hang together: the tolerance is the smaller sign's (within the
    # tie resolution: equal values keep the first, sign high)
    foreach r [list $dc $chk] {
        set s [dict get $r step]
        set ok [expr {![catch {
            set m [expr {min([fig $r dv_agnd_high], [fig $r dv_agnd_low])}]
            expr {[fig $r dv_agnd_tol] >= $m && [fig $r dv_agnd_tol] <= $m + [dict get [detail $r res] dv] + 1e-9 * abs($m)}
        } v] && $v}]
        lappend out [list agree_idiv_dv_sides_$s $ok "$s: dv_agnd_tol is not the smaller of dv_agnd_high and dv_agnd_low (within the tie resolution)"]
    }
    return $out
}

proc agree::idiv_mc {mc chk} {
    variable div_tol_sample; variable div_tol_drive; variable div_tol_kcl; variable div_tol_recompute
    variable div_z_max; variable div_hand_model; variable div_hand_k
    set out {}
    # the check judged this mc result: its mc folder holds this result's samples file
    set why ""; set ok 0
    if {[catch {
        set md [file normalize [detail $chk mc_dir]]
        set sf [file normalize [file dirname [detail $mc samples_file]]]
        set cm [dict get $mc conditions]; set cc [dict get $chk conditions]
        set ok [expr {$md eq $sf && [dict get $cm seed_base] == [dict get $cc seed_base] \
            && [dict get $cm samples] == [dict get $cc samples] \
            && [llength [dict get $cm sections]] == 1 && [lindex [dict get $cm sections] 0] in [dict get $cc sections] \
            && [dict get $mc detail worst_sample] in [dict get $cc checked]}]
        set why "mc_check compared against $md, this mc wrote $sf; seeds mc [dict get $cm seed_base]+0..[expr {[dict get $cm samples] - 1}], mc_check [dict get $cc seed_base] over [dict get $cc samples] samples; sections [dict get $cm sections] / [dict get $cc sections]; mc's worst [dict get $mc detail worst_sample], checked [dict get $cc checked]"
    } msg]} { set why $msg }
    lappend out [list agree_idiv_mc_source $ok $why]
    # mc's two states against the spec's end codes
    if {[catch {div_states_bad $mc} sb]} { set sb [list $sb] }
    lappend out [list agree_idiv_inputs_spec_mc [expr {![llength $sb]}] \
        "mc's states {I(DP) I(DN)} against the spec table's end codes (a {15 0}, b {0 15} units): [join $sb {; }]"]
    foreach {f lim what} [list \
            sample_err_max $div_tol_sample "per-sample eps, forced input nodes against mc's samples.tcl" \
            drive_err_max $div_tol_drive "drive source currents at mc's V(DP), V(DN) against mc's input currents, relative to the full input" \
            state_err_max $div_tol_drive "drive source currents against the spec's end codes {15 units, 0} and {0, 15 units}, relative to the full input" \
            kcl_err_max $div_tol_kcl "KCL of the pin currents in the check's runs, relative" \
            recompute_err_max $div_tol_recompute "sigma_ratio, mean_ratio, sigma_pn, sigma_ratio_p/n recomputed against mc's figures (relative)" \
            worst_mismatch 0 "mc's worst sample against the recomputed one (1: differs)"] {
        if {[catch {fig $chk $f} v]} { lappend out [list agree_idiv_$f 0 $v]; continue }
        lappend out [list agree_idiv_$f [expr {[string is double -strict $v] && $v <= $lim}] "$what: $v (limit $lim)"]
    }
    foreach {f lim what} [list \
            mean_ratio_z $div_z_max "(mean of eps - the nominal eps) over its standard error (the kit's mean-1 draws must not move it)" \
            hand_err [expr {$div_hand_model + $div_hand_k / sqrt(2.0 * (2 * [dict get $mc conditions samples] - 1))}] "sigma_ratio against the hand prediction sigma_hand, relative (5 % + 3 standard errors of the sample sigma)"] {
        if {[catch {fig $chk $f} v]} { lappend out [list agree_idiv_$f 0 $v]; continue }
        lappend out [list agree_idiv_$f [expr {[string is double -strict $v] && abs($v) <= $lim}] "$what: $v (limit +-$lim)"]
    }
    return $out
}

# The flow's own results of the cell, every bench pair on every netlist the benches declare.
proc agree::idiv_flow {mode} {
    set decl [hovrat::cell idiv]
    set out {}
    foreach nl {schematic rc} {
        set res {}
        foreach b {dc dc_check mc mc_check} {
            if {$nl ni [dict get $decl bench_netlists $b]} continue
            set p [hovrat::result_path idiv $b $nl $mode]
            if {![file exists $p]} {
                set why "no $p (tclsh flow/sim.tcl idiv $b $nl $mode, or make MODE=$mode CELL=idiv)"
                if {$nl eq "rc" && ![file exists [file join [hovrat::build_dir] idiv extract idiv.rc.spice]]} {
                    append why "; there is no R+C netlist build/idiv/extract/idiv.rc.spice yet (make CELL=idiv build/idiv/extract/result.tcl)"
                }
                lappend out [list agree_idiv_flow_ran_$b-$nl 0 $why]
                continue
            }
            if {[catch {hovrat::read_result $p} r]} { lappend out [list agree_idiv_flow_ran_$b-$nl 0 $r]; continue }
            if {![dict exists $r figures] || ![dict size [dict get $r figures]]} {
                set why [expr {[dict exists $r upstream_failed] ? [dict get $r upstream_failed] : "no figures"}]
                lappend out [list agree_idiv_flow_ran_$b-$nl 0 "$p: $why"]
                continue
            }
            lappend out [list agree_idiv_flow_ran_$b-$nl 1 ""]
            dict set res $b $r
        }
        if {[dict exists $res dc] && [dict exists $res dc_check]} {
            foreach c [idiv_dc [dict get $res dc] [dict get $res dc_check]] {
                lset c 0 "[lindex $c 0]:$nl"; lappend out $c
            }
        }
        if {[dict exists $res mc] && [dict exists $res mc_check]} {
            foreach c [each agree::idiv_mc [dict get $res mc] [dict get $res mc_check]] {
                lset c 0 "[lindex $c 0]:$nl"; lappend out $c
            }
        }
    }
    return $out
}
