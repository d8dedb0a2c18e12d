# Plot ipath_dnl_inl: DNL and INL (end-point, LSB) of the DAC's differential output
# against the code, for the worst Monte Carlo sample of the current path (array and both
# dividers at transistor and resistor level, bench ipath: largest max |INL|, its `worst`
# line of build/<cell>/sim/<mode>/ipath-<netlist>/dnl_inl.tcl), one column per netlist.
# Dashed: the limits of rows ipath_dnl, ipath_inl (sizing `limits`; the rows gate mean +
# 3 sigma of the per-sample maximum). The plot itself: lib/plots.tcl plots::worst_dnl_inl
# (shared with usrc_array's dnl_inl). Skipped while no ipath result exists.
source [file join [file dirname [info script]] ipath_sets.tcl]

proc idiv::plot::ipath_dnl_inl {ctx} {
    set sets [ipath_sets $ctx]
    if {![llength $sets]} {
        return [dict create skip "no current-path Monte Carlo result yet (sim/[dict get $ctx mode]/ipath-<netlist>/dnl_inl.tcl)"]
    }
    return [plots::worst_dnl_inl $ctx $sets {ipath_dnl ipath_inl} \
        "idiv current path (array and both dividers): DNL and INL of the differential output,\\nworst Monte Carlo sample (largest max |INL|, as bench ipath names it)" \
        "DNL and INL of the differential output I(OUTP) - I(OUTN) against the code, the worst Monte Carlo sample of the current path (bench ipath: largest max |INL|)"]
}
