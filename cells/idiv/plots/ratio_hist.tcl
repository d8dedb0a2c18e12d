# Plot ratio_hist: histograms of the ratio error eps = 16 r - 1 of divider P and of
# divider N over the Monte Carlo samples of the current path (bench ipath, the ratios
# r_P, r_N of samples.tcl: the same draws as its DNL and INL), one panel per netlist.
# Solid: the bench's sigma_eps (its result.tcl figure, not computed here) as +-3 sigma
# around zero; dashed: +-3 x the limit of row div_sigma (sizing `limits`). Bins: 24
# equal bins over +-1.05 x the largest of |eps|, 3 sigma and 3 x the limit. Skipped
# while no ipath result exists.
source [file join [file dirname [info script]] ipath_sets.tcl]

proc idiv::plot::ratio_hist {ctx} {
    set sets [ipath_sets $ctx]
    set mode [dict get $ctx mode]
    if {![llength $sets]} {
        return [dict create skip "no current-path Monte Carlo result yet (sim/$mode/ipath-<netlist>/samples.tcl)"]
    }
    set lim [dict get $ctx sizing limits div_sigma]
    set nbin 24
    set data {}; set S {}; set inputs {}
    set ns [join [lmap s $sets { set x "[dict get $s netlist] [llength [dict get $s eps]]" }] {, }]
    lappend S "set multiplot layout 1,[llength $sets] title \"idiv: divider ratio error eps = 16 r - 1 per Monte Carlo sample of the current path (samples: $ns), mode $mode\" font 'sans,11'"
    lappend S "set style fill solid 0.6 border -1" "set grid ytics lc rgb '#dddddd'" \
        "set key top left box opaque" "set ylabel 'samples'" "set xlabel 'eps (%)'"
    foreach s $sets {
        set nl [dict get $s netlist]
        lappend inputs [rel $ctx [dict get $s samples]]
        if {[file exists [dict get $s result]]} { lappend inputs [rel $ctx [dict get $s result]] }
        set top [expr {3.0 * $lim}]
        foreach e [dict get $s eps] { set top [expr {max($top, abs([lindex $e 0]), abs([lindex $e 1]))}] }
        set sig ""
        if {[dict exists $s figures sigma_eps]} { set sig [dict get $s figures sigma_eps]; set top [expr {max($top, 3.0 * $sig)}] }
        set half [expr {1.05 * $top}]
        set bw [expr {2.0 * $half / $nbin}]
        set cp [lrepeat $nbin 0]; set cn [lrepeat $nbin 0]
        foreach e [dict get $s eps] {
            foreach v $e which {cp cn} {
                set b [expr {min($nbin - 1, max(0, int(($v + $half) / $bw)))}]
                lset $which $b [expr {[lindex [set $which] $b] + 1}]
            }
        }
        set rows {}
        set cmax 1
        for {set b 0} {$b < $nbin} {incr b} {
            lappend rows "[f [expr {100.0 * (-$half + ($b + 0.5) * $bw)}]] [lindex $cp $b] [lindex $cn $b]"
            set cmax [expr {max($cmax, [lindex $cp $b], [lindex $cn $b])}]
        }
        lappend data $nl.dat "# bin centre (%), samples of eps_P, of eps_N\n[join $rows \n]\n"
        set xr [f [expr {100.0 * $half}]]
        lappend S "set title '$nl netlist'" "set xrange \[-$xr:$xr\]" \
            "set yrange \[0:[expr {int(ceil(1.5 * $cmax))}]\]" "set boxwidth [f [expr {100.0 * $bw / 2.5}]] absolute"
        set off [f [expr {100.0 * $bw / 5.0}]]
        set P [list "'$nl.dat' using (\$1-$off):2 with boxes lc rgb '#2166ac' title 'divider P'" \
                    "'$nl.dat' using (\$1+$off):3 with boxes lc rgb '#b2182b' title 'divider N'"]
        if {$sig ne ""} {
            set x3 [f [expr {300.0 * $sig}]]
            lappend S "set arrow from $x3,graph 0 to $x3,graph 1 nohead lw 2 lc rgb '#333333'" \
                "set arrow from -$x3,graph 0 to -$x3,graph 1 nohead lw 2 lc rgb '#333333'"
            lappend P "NaN with lines lw 2 lc rgb '#333333' title '+-3 sigma_eps (bench ipath)'"
        }
        set l3 [f [expr {300.0 * $lim}]]
        lappend S "set arrow from $l3,graph 0 to $l3,graph 1 nohead dt 2 lw 2 lc rgb '#777777'" \
            "set arrow from -$l3,graph 0 to -$l3,graph 1 nohead dt 2 lw 2 lc rgb '#777777'"
        lappend P "NaN with lines dt 2 lw 2 lc rgb '#777777' title '+-3 x row div_sigma limit'"
        lappend S "plot [join $P ", \\\n     "]" "unset arrow"
    }
    lappend S "unset multiplot"
    set cap "Histograms of the ratio error of divider P and N over the current path's Monte Carlo samples ($ns; the same draws as its DNL and INL); solid: +-3 x the bench's sigma_eps; dashed: +-3 x the limit of row div_sigma"
    return [dict create data $data script [join $S \n] size [list [expr {max(720, [llength $sets] * 600)}] 480] caption $cap inputs $inputs]
}
