# Plot placement: the 2 x 33 places of the divider pair (31 active columns and an end
# dummy column at each end) at their pitches px, py (sizing), each drawn as its rppd box
# (w_r by l_r + 0.86 um: body and heads) labelled with its role and coloured by divider
# and branch: PO PA (divider P: R_o dark, R_a light blue), NO NA (divider N: R_o dark,
# R_a light red), D (grey); the mirror axis through the centre column dashed. Roles: those
# the geometry check found by connectivity in the drawn layout (build/<cell>/geom/ok/
# result.tcl, detail roles roles, top row first) when that result exists, else the
# sizing placement with its end dummies; the title says which. A place whose drawn role
# differs from the placement gets a thick red frame. The R_o chain of each divider is
# drawn as a line through its units in chain order (sizing chains).
source [file join [file dirname [info script]] common.tcl]

proc idiv::plot::placement {ctx} {
    set sz [dict get $ctx sizing]
    foreach k {px py w_r l_r rows cols ends placement chains} { set $k [dict get $sz $k] }
    set C [expr {$cols + 2 * $ends}]
    set want {}
    foreach prow $placement {
        lappend want [concat [lrepeat $ends D] $prow [lrepeat $ends D]]
    }
    lassign [plots::geom_roles $ctx roles $rows $C {sizing rows, cols, ends} $want] roles src inputs
    set col {D #d9d9d9 PO #2166ac PA #92c5de NO #b2182b NA #f4a582 ? #ff00ff}
    set w $w_r; set h [expr {$l_r + 0.86}]
    set boxes {}; set labels {}; set bad {}
    set nbad 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set g [lindex $roles $r $c]
            if {$g eq "-"} continue
            set x [f [expr {($c - ($C - 1) / 2.0) * $px}] 3]
            set y [f [expr {(($rows - 1) / 2.0 - $r) * $py}] 3]
            set rgb [expr {[dict exists $col $g] ? [dict get $col $g] : [dict get $col ?]}]
            lappend boxes "$x $y [f [expr {$w / 2}] 3] [f [expr {$h / 2}] 3] [scan [string range $rgb 1 end] %x]"
            lappend labels "$x $y \"$g\""
            if {$g ne [lindex $want $r $c]} {
                incr nbad
                lappend bad "$x $y [f [expr {$w / 2}] 3] [f [expr {$h / 2}] 3]"
            }
        }
    }
    # the R_o chains: places {row col} (row 1 top) in chain order
    set chainlines {}
    foreach div {PO NO} {
        set L {}
        foreach p [dict get $chains $div] {
            lassign $p row c
            set r [expr {$rows - 1 - $row}]
            lappend L "[f [expr {($c + $ends - ($C - 1) / 2.0) * $px}] 3] [f [expr {(($rows - 1) / 2.0 - $r) * $py}] 3]"
        }
        lappend chainlines "# chain $div (DP/DN first)\n[join $L \n]\n"
    }
    set xr [f [expr {$C / 2.0 * $px + 1.0}] 3]; set yr [f [expr {$rows / 2.0 * $py + 1.0}] 3]
    set S {}
    lappend S "set title \"idiv: unit rppd places at pitch [f $px 2] x [f $py 2] um, $src\\nPO PA: divider P (R_o, R_a); NO NA: divider N; lines: the R_o chains from the input node\""
    lappend S "set size ratio -1" "set xrange \[-$xr:$xr\]" "set yrange \[-$yr:$yr\]"
    lappend S "set xlabel 'x from the array centre (um)'" "set ylabel 'y (um)'"
    lappend S "set key off" "set tics out"
    lappend S "set arrow from 0,-$yr to 0,$yr nohead dt 2 lw 1.5 lc rgb '#333333' front"
    set P [list "'boxes.dat' using 1:2:3:4:5 with boxxyerror fs solid 1.0 border lc rgb '#555555' lc rgb variable"]
    lappend P "'labels.dat' using 1:2:3 with labels font 'sans,7' tc rgb '#000000'"
    lappend P "'chain_po.dat' using 1:2 with lines lw 1.5 lc rgb '#08306b'"
    lappend P "'chain_no.dat' using 1:2 with lines lw 1.5 lc rgb '#67000d'"
    if {$nbad} { lappend P "'differs.dat' using 1:2:3:4 with boxxyerror fs empty lw 3 lc rgb 'red'" }
    lappend S "plot [join $P ", \\\n     "]"
    set data [list boxes.dat "[join $boxes \n]\n" labels.dat "[join $labels \n]\n" \
        chain_po.dat [lindex $chainlines 0] chain_no.dat [lindex $chainlines 1]]
    if {$nbad} { lappend data differs.dat "[join $bad \n]\n" }
    set cap "Divider places at their pitches, $src: divider P blue (R_o dark, R_a light), divider N red, end dummies grey; dashed: the mirror axis; lines: the R_o chains in series order"
    if {$nbad} { append cap "; $nbad places differ from the sizing placement (red frames)" }
    return [dict create data $data script [join $S \n] size {1400 420} caption $cap inputs $inputs]
}
