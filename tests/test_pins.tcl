# cells: each
# test_pins.tcl: the pins of every built cell that declares a pin grid (cell.tcl key
# pin_grid, um) sit on the cell's edge where a parent cell can route to them: for each
# declared pin, the drawn layout (build/<cell>/layout/ok/<cell>.gds, read with
# flow/gds.tcl) has a label of that name on a pin shape (layer/2, the kit's pin purpose)
# that touches the cell's bounding box, whose centre lies on the pin grid counted from the
# box's lower-left corner, and no pin is labelled twice. The cells: those of the run
# (hovrat::run_cells). A cell without pin_grid (the spine usrc_mini, pins inside the cell)
# is named, not checked.
# The checker is proven on shifted copies of the real pin shapes: half a grid step off
# along the edge the pin touches, one grid step inside it, a missing label.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [hovrat::root] flow gds.tcl]

# -> list of faults (empty: every pin on the edge, on the grid)
proc pin_faults {flat pins grid} {
    set dbu [dict get $flat dbu_uu]
    set all {}
    dict for {k rs} [dict get $flat rects] { lappend all {*}$rs }
    lassign [gds::bbox [concat {*}$all]] bx1 by1 bx2 by2
    set g [expr {round($grid / $dbu)}]
    set faults {}
    foreach p $pins {
        set hits [lsearch -all -inline -index 2 -exact [dict get $flat texts] $p]
        if {[llength $hits] != 1} { lappend faults "$p: [llength $hits] labels"; continue }
        lassign [lindex $hits 0] ly - - x y
        set shape {}
        if {[dict exists $flat rects $ly/2]} {
            foreach r [dict get $flat rects $ly/2] {
                lassign $r a b c d
                if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { set shape $r; break }
            }
        }
        if {$shape eq ""} { lappend faults "$p: no pin shape (layer $ly/2) under its label"; continue }
        lassign $shape a b c d
        if {!($a == $bx1 || $c == $bx2 || $b == $by1 || $d == $by2)} {
            lappend faults "$p: pin shape {$shape} does not touch the cell box {$bx1 $by1 $bx2 $by2}"
        }
        set cx [expr {($a + $c) / 2.0 - $bx1}]; set cy [expr {($b + $d) / 2.0 - $by1}]
        # the coordinate along the edge must be on the grid (the one across it is the edge)
        set along [expr {($a == $bx1 || $c == $bx2) ? $cy : $cx}]
        if {abs($along / $g - round($along / $g)) > 1e-6} {
            lappend faults "$p: centre [expr {$along * $dbu}] um along its edge is off the $grid um grid"
        }
    }
    return $faults
}

set checked 0
foreach cell [hovrat::run_cells] {
    set d [hovrat::cell $cell]
    if {![dict exists $d pin_grid]} {
        puts "info: $cell declares no pin_grid (its pins are not on the cell edge yet)"
        continue
    }
    incr checked
    set gdsf [file join [hovrat::build_dir] $cell layout ok $cell.gds]
    if {![check "pins_layout:$cell" {[file exists $gdsf]} "no $gdsf (make flow)"]} continue
    set lib [gds::read $gdsf]
    set flat [gds::flatten $lib [gds::topcell $lib $cell]]
    set grid [dict get $d pin_grid]
    set f [pin_faults $flat [dict get $d pins] $grid]
    check "pins_on_edge_grid:$cell" {![llength $f]} [join $f {; }]
    # proofs on shifted copies of one real pin shape
    set p [lindex [dict get $d pins] 0]
    set t [lsearch -inline -index 2 -exact [dict get $flat texts] $p]
    set ly [lindex $t 0]
    set rs [dict get $flat rects $ly/2]
    set i -1
    foreach r $rs {
        incr i
        lassign $r a b c e
        if {[lindex $t 3] >= $a && [lindex $t 3] <= $c && [lindex $t 4] >= $b && [lindex $t 4] <= $e} break
    }
    set g [expr {round($grid / [dict get $flat dbu_uu])}]
    lassign [lindex $rs $i] a b c e
    # the edge the pin touches: half a step along it, one step inward across it
    set all {}
    dict for {k rr} [dict get $flat rects] { lappend all {*}$rr }
    lassign [gds::bbox [concat {*}$all]] bx1 by1 bx2 by2
    if {$a == $bx1} { set along {0 1}; set in {1 0}
    } elseif {$c == $bx2} { set along {0 1}; set in {-1 0}
    } elseif {$b == $by1} { set along {1 0}; set in {0 1}
    } else { set along {1 0}; set in {0 -1} }
    set hx [expr {[lindex $along 0] * $g / 2}]; set hy [expr {[lindex $along 1] * $g / 2}]
    set ix [expr {[lindex $in 0] * $g}]; set iy [expr {[lindex $in 1] * $g}]
    foreach {name r2 tx} [list \
        half_step  [list [expr {$a + $hx}] [expr {$b + $hy}] [expr {$c + $hx}] [expr {$e + $hy}]] 0 \
        inside     [list [expr {$a + $ix}] [expr {$b + $iy}] [expr {$c + $ix}] [expr {$e + $iy}]] 0 \
        unlabelled [list $a $b $c $e] 1] {
        set f2 $flat
        dict set f2 rects $ly/2 [lreplace $rs $i $i $r2]
        if {$tx} { dict set f2 texts [lsearch -all -inline -not -index 2 -exact [dict get $flat texts] $p] }
        check "pins_check_catches_$name:$cell" {[llength [pin_faults $f2 [list $p] $grid]] == 1} \
            "pin $p moved ($name): [pin_faults $f2 [list $p] $grid]"
    }
}
# not vacuous: some cell declares a pin grid (a run without such a cell, make test
# CELL=usrc_mini, checks no layout here and says so)
set declared [lmap c [hovrat::built_cells] { if {![dict exists [hovrat::cell $c] pin_grid]} continue; set c }]
check pins_grid_declared {[llength $declared] >= 1} "no cell declares pin_grid"
if {!$checked} { puts "info: no cell of this run ([hovrat::run_cells]) declares pin_grid (cells that do: $declared)" }
done
