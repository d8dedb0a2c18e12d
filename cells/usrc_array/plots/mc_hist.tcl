# Plot mc_hist: histograms of max |DNL| and max |INL| (over the codes, LSB) over the Monte
# Carlo samples, schematic and rc side by side in each bin, from the per-sample lines of
# build/<cell>/sim/<mode>/mc-<netlist>/dnl_inl.tcl. Solid lines: the bench's own figures
# dnl_m3s, inl_m3s (mean + 3 sigma, result.tcl beside; not computed here); dashed: the
# limits of rows arr_dnl, arr_inl (sizing `limits`). Bins: 20 equal bins from 0 to 1.05
# times the largest of the values, the figures and the limit. Skipped while no mc result
# exists.
source [file join [file dirname [info script]] common.tcl]

proc usrc_array::plot::mc_hist {ctx} {
    set sets [mc_sets $ctx]
    set mode [dict get $ctx mode]
    if {![llength $sets]} {
        return [dict create skip "no Monte Carlo result yet (sim/$mode/mc-<netlist>/dnl_inl.tcl)"]
    }
    set lim [dict get $ctx sizing limits]
    set nbin 20
    set nnl [llength $sets]
    set data {}; set S {}; set inputs {}
    foreach s $sets {
        lappend inputs [rel $ctx [dict get $s file]]
        if {[file exists [dict get $s result]]} { lappend inputs [rel $ctx [dict get $s result]] }
    }
    set ns [join [lmap s $sets { set x "[dict get $s netlist] [llength [dict get $s maxima]]" }] {, }]
    lappend S "set multiplot layout 1,2 title \"usrc_array: max |DNL| and max |INL| over the codes per Monte Carlo sample (samples: $ns), mode $mode\" font 'sans,11'"
    lappend S "set style fill solid 0.6 border -1" "set grid ytics lc rgb '#dddddd'" \
        "set key top left box opaque" "set ylabel 'samples'"
    foreach what {DNL INL} col {1 2} fig {dnl_m3s inl_m3s} lk {arr_dnl arr_inl} {
        set l [dict get $lim $lk]
        set top $l
        foreach s $sets {
            foreach m [dict get $s maxima] { set top [expr {max($top, [lindex $m $col])}] }
            if {[dict exists $s figures $fig]} { set top [expr {max($top, [dict get $s figures $fig])}] }
        }
        set bw [expr {1.05 * $top / $nbin}]
        set rows {}
        for {set b 0} {$b < $nbin} {incr b} { lappend rows [list [f [expr {($b + 0.5) * $bw}]]] }
        set cmax 1
        foreach s $sets {
            set cnt [lrepeat $nbin 0]
            foreach m [dict get $s maxima] {
                set b [expr {min($nbin - 1, int([lindex $m $col] / $bw))}]
                lset cnt $b [expr {[lindex $cnt $b] + 1}]
            }
            for {set b 0} {$b < $nbin} {incr b} {
                lset rows $b end+1 [lindex $cnt $b]
                set cmax [expr {max($cmax, [lindex $cnt $b])}]
            }
        }
        set dat [string tolower $what].dat
        lappend data $dat "# bin centre (LSB), samples per bin: [join [lmap s $sets {dict get $s netlist}]]\n[join [lmap r $rows {join $r { }}] \n]\n"
        lappend S "set title 'max |$what| per sample'" "set xlabel 'max |$what| over the codes (LSB)'" \
            "set xrange \[0:[f [expr {$nbin * $bw}]]\]" "set yrange \[0:[expr {int(ceil(1.5 * $cmax))}]\]" \
            "set boxwidth [f [expr {$bw / ($nnl + 0.5)}]] absolute"
        set P {}
        set i 0
        foreach s $sets {
            set nl [dict get $s netlist]
            set c [nlcolour $nl]
            set off [f [expr {($i - ($nnl - 1) / 2.0) * $bw / ($nnl + 0.5)}]]
            set t $nl
            if {[dict exists $s figures $fig]} {
                set v [dict get $s figures $fig]
                lappend S "set arrow from [f $v],graph 0 to [f $v],graph 1 nohead lw 2 lc rgb '$c'"
                append t " (line: $fig, mean + 3 sigma)"
            }
            lappend P "'$dat' using (\$1+$off):[expr {$i + 2}] with boxes lc rgb '$c' title '$t'"
            incr i
        }
        lappend S "set arrow from [f $l],graph 0 to [f $l],graph 1 nohead dt 2 lw 2 lc rgb '#333333'"
        lappend P "NaN with lines dt 2 lw 2 lc rgb '#333333' title 'limit $l LSB (row $lk)'"
        lappend S "plot [join $P ", \\\n     "]" "unset arrow"
    }
    lappend S "unset multiplot"
    set cap "Histograms of the per-sample max |DNL| and max |INL| over the Monte Carlo samples ($ns); solid lines: the mc bench's figures dnl_m3s, inl_m3s (mean + 3 sigma, gated by rows arr_dnl, arr_inl); dashed: those rows' limits"
    return [dict create data $data script [join $S \n] size {1120 520} caption $cap inputs $inputs]
}
