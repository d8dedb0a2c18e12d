# Plot array: the 10 x 10 places of the unit-source array (8 x 8 active and the dummy
# ring) at their pitches px, py (sizing), each drawn as its device box (px - gx by
# py - gy) labelled with its group and coloured by kind: unary U1..U15 with their
# switching index (position in the sizing's `order`), binary B0..B3, reference R, dummy D.
# Roles: those the geometry check found in the drawn layout (build/<cell>/geom/ok/
# result.tcl, detail centroid roles, top row first) when that result exists, else the
# sizing placement with its dummy ring; the title says which. A place whose drawn role
# differs from the placement gets a thick red frame; `?` (unidentified) is magenta.
source [file join [file dirname [info script]] common.tcl]

proc usrc_array::plot::array {ctx} {
    set sz [dict get $ctx sizing]
    foreach k {px py gx gy rows cols ring placement order} { set $k [dict get $sz $k] }
    set R [expr {$rows + 2 * $ring}]; set C [expr {$cols + 2 * $ring}]
    # the placement with its ring, top row first
    set want {}
    for {set r 0} {$r < $R} {incr r} {
        set row {}
        for {set c 0} {$c < $C} {incr c} {
            set ar [expr {$r - $ring}]; set ac [expr {$c - $ring}]
            lappend row [expr {$ar < 0 || $ar >= $rows || $ac < 0 || $ac >= $cols ? "D" : [lindex $placement $ar $ac]}]
        }
        lappend want $row
    }
    lassign [plots::geom_roles $ctx centroid $R $C {sizing rows, cols, ring} $want] roles src inputs
    # kinds and colours
    set col {D #d9d9d9 R #f4a582 U #92c5de B0 #e5f5e0 B1 #c7e9c0 B2 #a1d99b B3 #74c476 ? #ff00ff}
    set w [expr {$px - $gx}]; set h [expr {$py - $gy}]
    set boxes {}; set labels {}; set idx {}; set bad {}
    set nbad 0
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set g [lindex $roles $r $c]
            if {$g eq "-"} continue
            set x [f [expr {($c - ($C - 1) / 2.0) * $px}] 3]
            set y [f [expr {(($R - 1) / 2.0 - $r) * $py}] 3]
            set kind [expr {[string match U* $g] ? "U" : $g}]
            set rgb [expr {[dict exists $col $kind] ? [dict get $col $kind] : [dict get $col ?]}]
            lappend boxes "$x $y [f [expr {$w / 2}] 3] [f [expr {$h / 2}] 3] [scan [string range $rgb 1 end] %x]"
            set k [lsearch -exact $order $g]
            if {$k >= 0} {
                lappend labels "$x [f [expr {$y + 0.17 * $h}] 3] \"$g\""
                lappend idx "$x [f [expr {$y - 0.22 * $h}] 3] \"#[expr {$k + 1}]\""
            } else {
                lappend labels "$x $y \"$g\""
            }
            if {$g ne [lindex $want $r $c]} {
                incr nbad
                lappend bad "$x $y [f [expr {$w / 2}] 3] [f [expr {$h / 2}] 3]"
            }
        }
    }
    set xr [f [expr {$C / 2.0 * $px}] 3]; set yr [f [expr {$R / 2.0 * $py}] 3]
    set S {}
    lappend S "set title \"usrc_array: unit places at pitch [f $px 2] x [f $py 2] um, $src\\nlabel: group; #k: switching index of a unary unit (turns on at code 16k)\""
    lappend S "set size ratio -1" "set xrange \[-$xr:$xr\]" "set yrange \[-$yr:$yr\]"
    lappend S "set xlabel 'x from the array centre (um)'" "set ylabel 'y from the array centre (um)'"
    lappend S "set key off" "set tics out" "set grid front lc rgb '#bbbbbb' lw 0.5 dt 3"
    set P [list "'boxes.dat' using 1:2:3:4:5 with boxxyerror fs solid 1.0 border lc rgb '#555555' lc rgb variable"]
    lappend P "'labels.dat' using 1:2:3 with labels font 'sans,9'"
    if {[llength $idx]} { lappend P "'index.dat' using 1:2:3 with labels font 'sans,8' tc rgb '#08306b'" }
    if {$nbad} { lappend P "'differs.dat' using 1:2:3:4 with boxxyerror fs empty lw 3 lc rgb 'red'" }
    lappend S "plot [join $P ", \\\n     "]"
    set data [list boxes.dat "[join $boxes \n]\n" labels.dat "[join $labels \n]\n"]
    if {[llength $idx]} { lappend data index.dat "[join $idx \n]\n" }
    if {$nbad} { lappend data differs.dat "[join $bad \n]\n" }
    set cap "Array places at their pitches, $src: unary units blue with their switching index, binary bits green (B0 light .. B3 dark), reference R red, dummies grey"
    if {$nbad} { append cap "; $nbad places differ from the sizing placement (red frames)" }
    return [dict create data $data script [join $S \n] size {1000 760} caption $cap inputs $inputs]
}
