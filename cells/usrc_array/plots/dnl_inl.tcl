# Plot dnl_inl: DNL and INL (end-point, LSB) against the code of the worst Monte Carlo
# sample of each netlist (schematic, rc: one column each) as the mc bench names it
# (largest max |INL|; the `worst` line of build/<cell>/sim/<mode>/mc-<netlist>/
# dnl_inl.tcl, which holds its 255 DNL and 256 INL values). The limits of rows arr_dnl and
# arr_inl (sizing `limits`; the rows gate mean + 3 sigma of the per-sample maximum) are
# drawn dashed (the plot itself: lib/plots.tcl plots::worst_dnl_inl, shared with idiv's
# ipath_dnl_inl). Skipped while no mc result exists.
source [file join [file dirname [info script]] common.tcl]

proc usrc_array::plot::dnl_inl {ctx} {
    set sets [mc_sets $ctx]
    if {![llength $sets]} {
        return [dict create skip "no Monte Carlo result yet (sim/[dict get $ctx mode]/mc-<netlist>/dnl_inl.tcl)"]
    }
    return [plots::worst_dnl_inl $ctx $sets {arr_dnl arr_inl} \
        "usrc_array: DNL and INL of the worst Monte Carlo sample\\n(largest max |INL|, as the mc bench names it)" \
        "DNL and INL against the code of the worst Monte Carlo sample (largest max |INL|, as the mc bench names it)"]
}
