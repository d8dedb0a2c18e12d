# Plot dnl_inl: DNL and INL (end-point, LSB) against the code of the worst Monte Carlo
# sample of each netlist (schematic, rc: one column each) as the mc bench names it
# (largest max |INL|; the `worst` line of build/<cell>/sim/<mode>/mc-<netlist>/
# dnl_inl.tcl, which holds its 255 DNL and 256 INL values). The limits of rows arr_dnl and
# arr_inl (sizing `limits`; the rows gate mean + 3 sigma of the per-sample maximum) are
# drawn dashed. Skipped while no mc result exists.
source [file join [file dirname [info script]] common.tcl]

proc usrc_array::plot::dnl_inl {ctx} {
    set sets [mc_sets $ctx]
    set mode [dict get $ctx mode]
    if {![llength $sets]} {
        return [dict create skip "no Monte Carlo result yet (sim/$mode/mc-<netlist>/dnl_inl.tcl)"]
    }
    set lim [dict get $ctx sizing limits]
    set ldnl [dict get $lim arr_dnl]; set linl [dict get $lim arr_inl]
    set data {}; set S {}; set inputs {}; set capparts {}
    set ymax [expr {1.2 * max($ldnl, $linl)}]
    foreach s $sets {
        set nl [dict get $s netlist]
        lappend inputs [rel $ctx [dict get $s file]]
        set w [dict get $s worst]
        foreach v [list [maxabs [dict get $w dnl]] [maxabs [dict get $w inl]]] {
            if {1.1 * $v > $ymax} { set ymax [expr {1.1 * $v}] }
        }
        set L {}
        for {set n 0} {$n < 256} {incr n} {
            set d [if {$n < 255} { lindex [dict get $w dnl] $n } else { list NaN }]
            lappend L "$n $d [lindex [dict get $w inl] $n]"
        }
        lappend data $nl.dat "# code, DNL (step code -> code+1), INL (LSB); sample [dict get $w k], seed [dict get $w seed]\n[join $L \n]\n"
        lappend capparts "$nl sample [dict get $w k] (seed [dict get $w seed]) of [llength [dict get $s maxima]]"
    }
    set ncol [llength $sets]
    set yr [format %.2f [expr {ceil($ymax * 20.0) / 20.0}]]
    lappend S "set multiplot layout 2,$ncol title \"usrc_array: DNL and INL of the worst Monte Carlo sample\\n(largest max |INL|, as the mc bench names it), mode $mode\" font 'sans,11'"
    lappend S "set xrange \[0:255\]" "set xtics 32" "set mxtics 2" "set grid xtics ytics lc rgb '#dddddd'" \
        "set key top left box opaque" "set yrange \[-$yr:$yr\]" "set xlabel 'code'"
    foreach what {DNL INL} col {2 3} l [list $ldnl $linl] {
        foreach s $sets {
            set nl [dict get $s netlist]
            set w [dict get $s worst]
            set c [nlcolour $nl]
            lappend S "set title '$what, $nl netlist, sample [dict get $w k] of [llength [dict get $s maxima]]'" \
                "set ylabel '$what (LSB)'"
            set style [expr {$what eq "DNL" ? "with impulses lw 1.5" : "with steps lw 1.5"}]
            lappend S "plot '$nl.dat' using 1:$col $style lc rgb '$c' title '$what, sample [dict get $w k]', \\\n     $l with lines dt 2 lc rgb '#333333' title 'row limit +-$l LSB', -$l with lines dt 2 lc rgb '#333333' notitle"
        }
    }
    lappend S "unset multiplot"
    set cap "DNL and INL against the code of the worst Monte Carlo sample (largest max |INL|, as the mc bench names it): [join $capparts {; }]; dashed: the limits of rows arr_dnl, arr_inl (which gate mean + 3 sigma of the per-sample maximum)"
    return [dict create data $data script [join $S \n] size [list [expr {max(720, $ncol * 560)}] 720] caption $cap inputs $inputs]
}
