# datasheet_notes.tcl: the idiv datasheet's own sections (flow/report.tcl, proc
# cell_notes): the divider's budget, its unit resistor, drop and AGND tolerance, the
# placement and its gradient errors, all from the hand analysis (cells/idiv/sizing.tcl
# sections 1-7, the sizing dict in ctx); nothing simulated.
namespace eval idiv {}

proc idiv::datasheet_notes {ctx} {
    set sz [dict get $ctx sizing]
    set L {}
    set f4 {{x} {format %.4g $x}}
    lappend L "## Topology and budget (sizing sections 1, 2)" ""
    lappend L "Per divider: R_o = 15 units in series from the input node (DP, DN) to the summing node" \
        "(OUTP, OUTN), R_a = 4 parallel strings of 4 units to AGND; every branch of the one unit" \
        "resistor, so I(OUTP) / I(DP) = 1/16 whatever the corner or temperature." ""
    lappend L "| quantity | value |" "|---|---|"
    lappend L "| divider share of the DAC's 0.5 LSB (variance) | [dict get $sz share_div] |"
    lappend L "| its part of DNL and INL at mean + 3 sigma, D (LSB) | [apply $f4 [dict get $sz D_div]] |"
    lappend L "| DNL at the major carry per ratio error (LSB per unit eps) | [apply $f4 [dict get $sz k_dnl_carry]] |"
    lappend L "| INL per ratio error, largest (LSB per unit eps) | [apply $f4 [dict get $sz k_inl_carry]] |"
    lappend L "| sigma of eps, max (80 % of D / carry / 3) | [apply $f4 [expr {100 * [dict get $sz sig_eps_max]}]] % |"
    lappend L "| sigma of eps, design (max / 2) and predicted | [apply $f4 [expr {100 * [dict get $sz sig_eps_design]}]] % / [apply $f4 [expr {100 * [dict get $sz sig_eps_pred]}]] % |"
    lappend L "| systematic eps, max (20 % of D / carry) | [apply $f4 [expr {100 * [dict get $sz eps_sys_max]}]] % |"
    lappend L "| of which the divider's own (rows div_ratio_*, div_pn) | [apply $f4 [expr {100 * [dict get $sz eps_div_max]}]] % |"
    lappend L "| of which the AGND change over the codes (row amp_agnd) | [apply $f4 [expr {100 * [dict get $sz eps_agnd_max]}]] % |"
    lappend L "| network factor k_net = sigma_eps / sigma_unit | [apply $f4 [dict get $sz k_net]] |"
    lappend L "" "## Unit resistor, drop and AGND tolerance (sizing sections 3-5)" ""
    lappend L "| quantity | value |" "|---|---|"
    lappend L "| unit rppd W x L (um) | [dict get $sz w_r] x [dict get $sz l_r] |"
    lappend L "| R_u typ 27 C / wcs 125 C / bcs -40 C (ohm, hand) | [format %.1f [dict get $sz R_u]] / [format %.1f [dict get $sz R_u_wc]] / [format %.1f [dict get $sz R_u_bc]] |"
    lappend L "| sigma of a unit, design / predicted (kit mismatch model) | [apply $f4 [expr {100 * [dict get $sz sigma_u_design]}]] % / [apply $f4 [expr {100 * [dict get $sz sigma_u_pred]}]] % |"
    lappend L "| drop V(OUTP) - V(DP) at 15 units, typ (mV) | [format %.2f [expr {1e3 * [dict get $sz drop_typ]}]] |"
    lappend L "| drop at 15 x arr_i_max, wcs 125 C (mV), and V(DP) there (V) | [format %.2f [expr {1e3 * [dict get $sz drop_wc]}]] / [format %.4f [dict get $sz vdp_min_hand]] |"
    lappend L "| compliance limit (row arr_comp) + guard (V) | [dict get $sz comp_limit] + [dict get $sz comp_guard] |"
    lappend L "| R_tot = R_o + R_a, typ (ohm) | [format %.0f [dict get $sz R_tot]] |"
    lappend L "| AGND change tolerated: eps_agnd x I_out,fs x 16 R_u,bcs -40 C (mV) | [apply $f4 [expr {1e3 * [dict get $sz dv_agnd_raw]}]], rounded down [format %g [expr {1e3 * [dict get $sz dv_agnd_max]}]] (rows div_agnd, amp_agnd) |"

    lappend L "" "## Placement (sizing section 6)" ""
    lappend L "2 rows x 31 units between one dummy column at each end (D), mirror-symmetric about the" \
        "centre column (15): every role's x centroid on the axis. PO PA: divider P's R_o and R_a;" \
        "NO NA: divider N's. Top row first:" ""
    lappend L "```"
    foreach row [dict get $sz placement] { lappend L "D [join [lmap r $row {format %-2s $r}] { }] D" }
    lappend L "```" ""
    lappend L "Chains (the order the layout wires each role's units, input first): R_o from its leftmost" \
        "unit with the fewest row crossings its places allow; R_a two strings of four on each side" \
        "of the axis, none crossing a row (sizing section 6)." ""
    lappend L "| gradient | ratio error P | ratio error N |" "|---|---|---|"
    foreach {k what} {lin_x "linear x, 1 %/mm" lin_y "linear y, 1 %/mm" quad "quadratic, 1 % at the outer corner"} {
        set p [dict get $sz gradient P $k]; set n [dict get $sz gradient N $k]
        lappend L "| $what | [format %.2e [expr {abs($p) < 1e-15 ? 0.0 : $p}]] | [format %.2e [expr {abs($n) < 1e-15 ? 0.0 : $n}]] |"
    }
    lappend L "" "Pitch (um): column [format %.2f [dict get $sz px]], row [format %.2f [dict get $sz py]] (sizing section 7)."
    return $L
}
