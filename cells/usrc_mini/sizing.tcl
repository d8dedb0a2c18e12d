# usrc_mini sizing: the short hand analysis behind the spine cell.
#
# Sourced by tclsh (netlist generation, benches) and by Magic (layout): pure Tcl, no
# tcllib. `usrc_mini::sizing` returns one dict; every W and L used by the netlist and the
# layout comes from it, so the two cannot drift. The limits this analysis derives are
# computed here (dict key `limits`: row id -> SI value) and written in spec/spec.tcl (rows
# usrc_*); tests/test_spec.tcl ties each row's limit to its value here, so a limit
# loosened in the table alone fails.
#
# Hand analysis (the numbers are recomputed below, from the kit's own coefficients):
#
# 1. Unit current. The unary MSB unit is I_REF/2 = 8 uA = 16 LSB (LSB 0.5 uA). Each unit
#    source is split into two halves of 4 uA on a 2x2 common centroid (A B / B A). The
#    diode-connected reference carries I_REF = 16 uA in four halves, two at each end of the
#    active rows (R A B R / R B A R), so its centroid coincides with A's and B's.
#
# 2. Mismatch budget (Pelgrom). For the 15 unary units of 16 LSB each, the INL at code k of
#    15 against the end-point line has variance k(15-k)/15 (16 sigma_U)^2 (LSB^2), largest at
#    k = 7..8: sigma_INL = 16 sqrt(56/15) sigma_U = 30.9 sigma_U. Giving the MSB units 80 %
#    of the INL variance (the binary half, seen through the 15:1 divider, and the divider
#    ratio share the rest) and asking 3 sigma_INL <= 0.5 LSB:
#        sigma_U,max = 0.5 sqrt(0.8) / (3 * 30.9)   (relative, single unit)
#    A single device's drain current mismatch is
#        sigma(I)/I = sqrt( (gm/I * A_VT)^2 + A_beta^2 ) / sqrt(W L)
#    with A_VT and A_beta read from the kit's mismatch file (delvto_mm, factuo_mm). In the
#    model both are per instance and scale with 1/sqrt(m W L), so two halves in parallel
#    behave as one device of twice the area.
#
# 3. Overdrive. gm/I = 2/Vov in strong inversion. Vov is set by the compliance budget
#    below; W/L follows from the square law I_half = k'/2 (W/L) Vov^2 with k' measured at
#    tt, 27 C on an L = 9 um hv nmos near 4 uA (local fit of sqrt(I) vs VGS: 81 uA/V^2,
#    Vov 0.31 V at W/L = 1). The benches measure the real current; the mirror ratio, not
#    W/L, sets it.
#
# 4. Compliance. NMOS sinks feed the TIA's summing nodes. With R_F carrying the full scale
#    split between the two sides, the outputs sit (I_FS R_F)/2 = 1 V above the summing nodes
#    on average and swing 2 V: at VDD = 3.0 V and 0.3 V output headroom the summing nodes
#    must sit at or below 0.7 V. The unit must stay within 0.1 % of its current down to
#    0.6 V (0.1 V for TIA input offset and common-mode error). The stack is
#        V_comp = V_DS,src(set by UCAS) + Vov_cas + I R_on,sw ~ 0.35 + 0.15 + 0.02 V
#    so the source may take Vov ~ 0.3 V: the hand budget chooses Vov_design = 0.30 V.
#    PMOS sources would match better per area at the same current, but their higher
#    overdrive does not fit the same headroom from VDD: NMOS stays.
#
# 5. Output resistance. Across codes the summing nodes may move by 0.1 V (twice the 50 mV
#    output common-mode window); the 15 units together may then shift by at most 0.1 LSB:
#        15 * (0.1 V / R_out) <= 0.1 * 0.5 uA  ->  R_out >= 30 MOhm per unit.
#    A cascode gives R_out ~ gm_c r_o,c r_o,s (a few hundred MOhm): the row is a floor.
#
# 6. Switch leakage. An off switch must leak less than 1 % of an LSB (5 nA) at 125 C.
#
# 7. Unit current window. The mirror's systematic error (VDS matched by the cascoded
#    reference) must stay within 1 % of I_UNIT: 7.92..8.08 uA. The window catches a wrong
#    mirror ratio or bias; the matching between units is rows 2 and the A-B error below.
#    The layout's systematic A-B error (common centroid) must stay 5 x below the random
#    single-unit budget sigma_U,max: 0.48 % / 5 = 0.096 %, taken as 0.1 % (one
#    significant digit).

namespace eval usrc_mini {}

# Kit mismatch coefficients: hv nmos delvto_mm (V um) and factuo_mm (relative um).
proc usrc_mini::kit_mismatch {kitdir} {
    return [hovrat::kit_mismatch $kitdir hv_nmos]
}

# Returns the sizing dict. kitdir defaults to $PDK_ROOT/ihp-sg13g2.
proc usrc_mini::sizing {{kitdir ""}} {
    if {$kitdir eq ""} {
        if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set" }
        set kitdir [file join $::env(PDK_ROOT) ihp-sg13g2]
    }
    set mm [kit_mismatch $kitdir]
    set A_VT   [dict get $mm A_VT]      ;# V um
    set A_beta [dict get $mm A_beta]    ;# 1 um

    # chain
    set I_REF   16e-6
    set I_UNIT  [expr {$I_REF / 2.0}]   ;# 8 uA = 16 LSB
    set I_LSB   [expr {$I_UNIT / 16.0}]
    set I_HALF  [expr {$I_UNIT / 2.0}]

    # mismatch budget (section 2)
    set sig_inl_per_sigU [expr {16.0 * sqrt(7.0 * 8.0 / 15.0)}]
    set sigU_max  [expr {0.5 * sqrt(0.8) / (3.0 * $sig_inl_per_sigU)}]
    set margin    1.25
    set sigU_des  [expr {$sigU_max / $margin}]

    # overdrive, square law and Pelgrom W, L (sections 3, 4): Vov 0.30 V, kp 81e-6 A/V^2
    # (tt 27 C, L 9 um, near 4 uA), the hv nmos model range per finger checked
    set pw [hovrat::pelgrom_wl "usrc_mini sizing" $sigU_des $I_HALF $A_VT $A_beta]
    dict with pw {}

    # limits derived by this analysis (sections 4-7), SI units, keyed by spec row
    set tol_unit 0.01                                   ;# section 7
    set vdd_min 3.0; set headroom 0.3; set swing 2.0    ;# section 4
    set v_sum_max [expr {$vdd_min - $headroom - $swing}]
    set v_tia_err 0.1
    set n_unary 15; set dv_sum 0.1; set inl_share 0.1   ;# section 5
    set ab_raw [expr {$sigU_max / 5.0}]
    set ab_lim [expr {double([format %.1g $ab_raw])}]
    set limits [dict create \
        usrc_i_min  [expr {$I_UNIT * (1.0 - $tol_unit)}] \
        usrc_i_max  [expr {$I_UNIT * (1.0 + $tol_unit)}] \
        usrc_leak   [expr {0.01 * $I_LSB}] \
        usrc_ab_sys $ab_lim \
        usrc_sigma  [expr {sqrt(2.0) * $sigU_max}] \
        usrc_rout   [expr {$n_unary * $dv_sum / ($inl_share * $I_LSB)}] \
        usrc_comp   [expr {$v_sum_max - $v_tia_err}] \
    ]

    return [dict create \
        I_REF $I_REF I_UNIT $I_UNIT I_LSB $I_LSB I_HALF $I_HALF \
        A_VT $A_VT A_beta $A_beta gm_I $gm_I Vov $Vov kp $kp \
        sigU_max $sigU_max sigU_design $sigU_des sigU_pred $sigU_pred \
        sigpair_max [expr {sqrt(2.0) * $sigU_max}] \
        sigpair_pred [expr {sqrt(2.0) * $sigU_pred}] \
        WL_unit_min $WL_unit \
        w_s $W_half l_s $L_half \
        w_c 10.0 l_c 0.5 \
        w_sw 4.0 l_sw 0.45 \
        rows 2 cols 4 \
        placement {{R A B R} {R B A R}} \
        ring 1 \
        v_sum_max $v_sum_max ab_sys_raw $ab_raw \
        limits $limits \
    ]
}
