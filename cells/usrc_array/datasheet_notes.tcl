# datasheet_notes.tcl: the usrc_array datasheet's own sections (flow/report.tcl,
# proc cell_notes): the mismatch budget, the placement and switching order and the
# gradient INL comparison of the hand analysis (cells/usrc_array/sizing.tcl sections 2, 4,
# 5), all read from the sizing dict (ctx sizing) and its placement; nothing simulated.
namespace eval usrc_array {}

proc usrc_array::datasheet_notes {ctx} {
    set sz [dict get $ctx sizing]
    set L {}
    lappend L "## Mismatch budget of the whole DAC (sizing section 2)" ""
    lappend L "| quantity | value |" "|---|---|"
    lappend L "| k_inl: sigma of INL per sigma_U, worst code [dict get $sz code_inl] (LSB) | [format %.4g [dict get $sz k_inl]] |"
    lappend L "| k_dnl: sigma of DNL per sigma_U, worst step [dict get $sz code_dnl] (LSB) | [format %.4g [dict get $sz k_dnl]] |"
    lappend L "| shares of the 0.5 LSB (variance): array / divider / op-amp | [dict get $sz share_array] / [dict get $sz share_div] / [dict get $sz share_amp] |"
    lappend L "| array share of INL and DNL, mean + 3 sigma (LSB) | [format %.4g [dict get $sz lim_array]] |"
    lappend L "| sigma_U max (unit, relative) | [format %.4g [dict get $sz sigU_max]] |"
    lappend L "| sigma_U design (max / 1.25) and predicted (Pelgrom) | [format %.4g [dict get $sz sigU_design]] / [format %.4g [dict get $sz sigU_pred]] |"
    lappend L "| divider ratio sigma max (relative) | [format %.4g [dict get $sz sig_div_max]] |"

    # placement: centroid residual and the neighbour rule of the switching order, checked
    # here on the placement rows (places of consecutive unary units)
    set rows [dict get $sz placement]
    set order [dict get $sz order]
    set pl {}
    set r 0
    foreach row $rows {
        set c 0
        foreach g $row { dict lappend pl $g [list $r $c]; incr c }
        incr r
    }
    set nnb 0; set dmin ""
    for {set k 0} {$k < [llength $order] - 1} {incr k} {
        set d ""
        foreach a [dict get $pl [lindex $order $k]] {
            foreach b [dict get $pl [lindex $order [expr {$k + 1}]]] {
                set e [expr {max(abs([lindex $a 0] - [lindex $b 0]), abs([lindex $a 1] - [lindex $b 1]))}]
                if {$d eq "" || $e < $d} { set d $e }
            }
        }
        if {$d <= 1} { incr nnb }
        if {$dmin eq "" || $d < $dmin} { set dmin $d }
    }
    set n1 [expr {[llength $order] - 1}]
    lappend L "" "## Placement and switching order (sizing sections 4, 5)" ""
    lappend L "| quantity | value |" "|---|---|"
    lappend L "| active places, pitch px x py (um) | [dict get $sz rows] x [dict get $sz cols], [format %.4g [dict get $sz px]] x [format %.4g [dict get $sz py]], one dummy ring |"
    lappend L "| largest centroid residual of a unit or bit (um) | [format %.4f [dict get $sz centroid_resid]] |"
    lappend L "| switching order | [join $order { }] |"
    lappend L "| neighbour rule: consecutive unary units with halves in each other's 8-neighbourhood | $nnb of $n1 (closest approach [expr {$dmin eq {} ? {-} : $dmin}] places) |"

    lappend L "" "## Gradient INL (LSB, max over codes; sizing section 5)" ""
    lappend L "Linear: 1 %/mm in the worst direction; quadratic: centre-symmetric, 1 % at the corner" \
        "of the active array." ""
    lappend L "| placement and unary order | linear | quadratic |" "|---|---|---|"
    foreach {k what} {grad_order "common centroid, switching order (this design)"
                      grad_rowwise "common centroid, row-by-row order"
                      grad_plain "plain row-by-row placement, no common centroid"} {
        set g [dict get $sz $k]
        lappend L "| $what | [format %.3f [dict get $g linear]] | [format %.3f [dict get $g quadratic]] |"
    }
    return $L
}
