# cells: usrc_mini
# test_geom_extract.tcl: the geometry check (flow/geomcheck.tcl, flow/gds.tcl) and the
# R+C extraction (flow/extract.tcl).
#
#   tclsh tests/test_geom_extract.tcl
#
# Everything is written below build/usrc_mini/test/geom_extract/ (never committed):
# The real cell's layouts (ok, and the planted no_dummy, missized, missized_1step,
# placement_swap, placement_mirror: patches on copies, tests/plant_layout.tcl) are the ones
# `make flow variants` built in build/usrc_mini/layout/<case>/, and the ok cell's extraction is the
# flow's own (build/usrc_mini/extract/): neither is run a second time here.
#   cases/<case>.gds synthetic layouts from the tests' small GDSII writer
#                    (tests/gdswrite.tcl): a 4 x 6 grid of unit devices (Activ 1/0,
#                    GatPoly 5/0, ThickGateOx 44/0) placed through AREF, SREF, 90-degree
#                    rotation and mirroring, with one fault each
#   geom/<case>/, extract/<case>/   the step outputs
# Each case prints `PASS name` or `FAIL name: why`; exit 1 if any failed.
#
# The real layouts (and a copy of ok with its DA pin label renamed) also run the
# common-centroid part (unit of each array device from Magic's connectivity); the synthetic
# ones skip it with -nocentroid, and are shown to fail without it.
# Gates and their boundary cases (inside passes, just past fails):
#   unit size     tolerance half the 5 nm grid: W +2 nm pass, W +5 nm / L -5 nm fail
#   lattice       position +2 nm pass, +5 nm fail
#   metal/channel Metal1 abutting the channel edge pass, 1 nm over fail; each metal level
#   metal2/activ  Metal2 abutting the Activ edge pass, 1 nm over fail
#   ring          complete grid pass; a corner, an edge, an inner device missing fail
#   centroid      A, B, R centroids on the array centre within 2.5 nm: one half moved 4 nm
#                 (centroid 2 nm) pass, 6 nm (3 nm) fail, along x and y (geom::centroid on a
#                 synthetic extraction); placement_swap (R A B R / R A B R) fails with A and B
#                 half a column pitch off, its mirror twin (R B A R / R A B R) passes; the
#                 role matrix against the sizing.s placement: swap and mirror checked as the
#                 cell fail on 2 and 4 slots; a missing pin leaves units unidentified (fail)
#   extraction    devices and W/L exact; DC within 0.5 %: a source resistor that moves I_A
#                 by about 0.6 % (170 Ohm) fails, one that moves it by 0.44 % (125 Ohm) passes

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]
source [file join $root tests testlib.tcl]
source [file join $root flow gds.tcl]
cd $root

set T [file join build usrc_mini test geom_extract]
file mkdir $T

# ================================================================ GDSII writer (tests/gdswrite.tcl)
source [file join $root tests gdswrite.tcl]

# ================================================================ synthetic array
source [file join $root cells usrc_mini sizing.tcl]
if {[catch {usrc_mini::sizing} SZ]} {
    puts "FAIL setup: $SZ"
    done
}
set W [expr {round([dict get $SZ w_s] * 1000)}]   ;# nm
set L [expr {round([dict get $SZ l_s] * 1000)}]
set PX 14000
set PY 14000

# A unit device with its channel at [0,l] x [0,w] (L along x). tgo 0 leaves out ThickGateOx.
proc unit_h {w l {tgo 1}} {
    set o [gw::box 1 0 -600 0 [expr {$l + 600}] $w]
    append o [gw::box 5 0 0 -400 $l [expr {$w + 400}]]
    if {$tgo} { append o [gw::box 44 0 -900 -700 [expr {$l + 900}] [expr {$w + 700}]] }
    return $o
}
# The same device drawn with L along y: channel [0,w] x [0,l].
proc unit_v {w l} {
    set o [gw::box 1 0 0 -600 $w [expr {$l + 600}]]
    append o [gw::box 5 0 -400 0 [expr {$w + 400}] $l]
    append o [gw::box 44 0 -700 -900 [expr {$w + 700}] [expr {$l + 900}]]
    return $o
}

# Build one synthetic case. opts (dict):
#   rows cols px py     lattice (default 4 6 PX PY)
#   skip {{r c} ..}     empty slots
#   dw {{r c dw dl}}    slot drawn dw/dl nm off the unit size
#   shift {{r c dx dy}} slot moved
#   vert {{r c}}        slot drawn with the other orientation (L along y, not rotated)
#   notgo {{r c}}       slot without ThickGateOx
#   extra {body ...}    top-cell shapes (gw::box ... results)
#   extra_cells {name body ...}
# Rows: 0 AREF (when untouched), 1 SREF, 2 rotated 90 deg from a vertical cell, 3 mirrored.
proc make_case {name opts} {
    global W L PX PY T
    set rows [expr {[dict exists $opts rows] ? [dict get $opts rows] : 4}]
    set cols [expr {[dict exists $opts cols] ? [dict get $opts cols] : 6}]
    set px [expr {[dict exists $opts px] ? [dict get $opts px] : $PX}]
    set py [expr {[dict exists $opts py] ? [dict get $opts py] : $PY}]
    foreach k {skip dw shift vert notgo extra extra_cells} {
        set $k [expr {[dict exists $opts $k] ? [dict get $opts $k] : {}}]
    }
    set special {}
    foreach s $skip { dict set special "[lindex $s 0],[lindex $s 1]" skip }
    foreach s $dw { dict set special "[lindex $s 0],[lindex $s 1]" [list dw {*}[lrange $s 2 3]] }
    foreach s $shift { dict set special "[lindex $s 0],[lindex $s 1]" [list shift {*}[lrange $s 2 3]] }
    foreach s $vert { dict set special "[lindex $s 0],[lindex $s 1]" vert }
    foreach s $notgo { dict set special "[lindex $s 0],[lindex $s 1]" notgo }
    set cells [list UH [unit_h $W $L] UV [unit_v $W $L] UV_plain [unit_v $W $L] UH_notgo [unit_h $W $L 0]]
    set top ""
    set extra_defs {}
    for {set r 0} {$r < $rows} {incr r} {
        set touched 0
        for {set c 0} {$c < $cols} {incr c} { if {[dict exists $special "$r,$c"]} { set touched 1 } }
        if {$r == 0 && !$touched} {
            append top [gw::aref UH $cols 1 0 0 $px $py]
            continue
        }
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$c * $px}]; set y [expr {$r * $py}]
            set sp [expr {[dict exists $special "$r,$c"] ? [dict get $special "$r,$c"] : {}}]
            switch -- [lindex $sp 0] {
                skip { continue }
                dw {
                    set cn "UH_[lindex $sp 1]_[lindex $sp 2]"
                    dict set extra_defs $cn [unit_h [expr {$W + [lindex $sp 1]}] [expr {$L + [lindex $sp 2]}]]
                    append top [gw::sref $cn $x $y]
                    continue
                }
                shift {
                    append top [gw::sref UH [expr {$x + [lindex $sp 1]}] [expr {$y + [lindex $sp 2]}]]
                    continue
                }
                vert { append top [gw::sref UV_plain $x $y]; continue }
                notgo { append top [gw::sref UH_notgo $x $y]; continue }
            }
            switch -- [expr {$r % 4}] {
                0 - 1 { append top [gw::sref UH $x $y] }
                2 {
                    # UV rotated by 90: (x,y) -> (-y,x); channel [-l,0] x [0,w] -> shift by l
                    append top [gw::sref UV [expr {$x + $L}] $y 90]
                }
                3 {
                    # mirrored about x: channel [0,l] x [-w,0] -> shift by w
                    append top [gw::sref UH $x [expr {$y + $W}] 0 1]
                }
            }
        }
    }
    foreach e $extra { append top $e }
    append top [gw::text 8 25 -2000 -2000 VSS]
    set cells [concat $cells $extra_defs $extra_cells [list usrc_mini $top]]
    return [gw::write [file join $T cases $name.gds] [gw::lib $cells]]
}

# geom: the synthetic cases have no nets (no contacts, metal or pins), so they skip the
# common-centroid part explicitly (-nocentroid); geomv runs the full check, centroid part
# included, as the flow does: for ok the cell's own geomcheck, for a planted variant of
# cells/usrc_mini/cell.tcl that of a copy of the sources with its patch applied
# (planted_tree), which reads the copy's sizing.
proc geom {gds case} {
    global T
    set dir [file join $T geom $case]
    file delete -force $dir
    set r [run_tcl {} flow/geomcheck.tcl -nocentroid $gds $dir usrc_mini]
    set res {}
    catch {set res [hovrat::read_result [file join $dir result.tcl]]}
    return [list [dict get $r rc] $res [dict get $r out]]
}
proc geomv {gds case variant {prefix {}}} {
    global T
    set dir [file join $T geom $case]
    file delete -force $dir
    set script flow/geomcheck.tcl
    if {$variant ne "ok"} {
        set script [file join [planted_tree usrc_mini $variant [file join $T planted $variant]] flow geomcheck.tcl]
    }
    set r [run_tcl $prefix $script $gds $dir usrc_mini]
    set res {}
    catch {set res [hovrat::read_result [file join $dir result.tcl]]}
    return [list [dict get $r rc] $res [dict get $r out]]
}
proc fig {res k} {
    if {[dict exists $res figures $k]} { return [dict get $res figures $k] }
    return ""
}

# case name -> {opts expect_rc {figure value ...}}
set c1 [expr {2 * $PX}]; set r1 $PY          ;# slot (1,2) lower-left
set c3 [expr {3 * $PX}]; set r2 [expr {2 * $PY}]   ;# slot (2,3): rotated row
set cases [list \
    grid_complete        [list {} 0 {grid_rows 4 grid_cols 6 missing 0 unit_devices 24}] \
    grid_other_pitch     [list [list px 15000 py 16500] 0 {grid_rows 4 grid_cols 6 missing 0}] \
    dummy_missing_corner [list {skip {{0 0}}} 1 {missing 1 unit_devices 23}] \
    dummy_missing_edge   [list {skip {{3 2}}} 1 {missing 1}] \
    dummy_missing_side   [list {skip {{2 5}}} 1 {missing 1}] \
    active_missing       [list {skip {{1 2}}} 1 {missing 1}] \
    ring_column_missing  [list {skip {{0 5} {1 5} {2 5} {3 5}}} 1 {grid_cols 5}] \
    extra_column         [list {cols 7} 1 {grid_cols 7}] \
    transposed           [list {rows 6 cols 4} 1 {grid_rows 6 grid_cols 4}] \
    size_w_2nm           [list {dw {{2 1 2 0}}} 0 {missing 0}] \
    size_w_5nm           [list {dw {{2 1 5 0}}} 1 {missing 1 foreign_channels 1}] \
    size_l_minus_5nm     [list {dw {{1 4 0 -5}}} 1 {missing 1 foreign_channels 1}] \
    size_w_10pct         [list [list dw [list [list 1 2 [expr {round($W * 0.1)}] 0]]] 1 {missing 1 foreign_channels 1}] \
    pitch_2nm            [list {shift {{2 4 2 0}}} 0 {offpitch 0}] \
    pitch_5nm            [list {shift {{2 4 5 0}}} 1 {offpitch 1}] \
    pitch_5nm_y          [list {shift {{1 0 0 -5}}} 1 {offpitch 1}] \
    orientation_mixed    [list {vert {{1 1}}} 1 {orientation_mixed 1}] \
    thickox_missing      [list {notgo {{3 5}}} 1 {thickox_missing 1}] \
    foreign_small_device [list [list extra [list [gw::box 1 0 [expr {$c1 + $L + 1500}] [expr {$r1 + 2000}] [expr {$c1 + $L + 4000}] [expr {$r1 + 4000}]] [gw::box 5 0 [expr {$c1 + $L + 2500}] [expr {$r1 + 1500}] [expr {$c1 + $L + 3000}] [expr {$r1 + 4500}]]]] 1 {foreign_channels 1 missing 0}] \
    m1_over_channel      [list [list extra [list [gw::box 8 0 [expr {$c1 - 1000}] [expr {$r1 + 4000}] [expr {$c1 + $L + 1000}] [expr {$r1 + 4500}]]]] 1 {metal_over_channel 1 metal2_over_active 0}] \
    m1_beside_channel    [list [list extra [list [gw::box 8 0 [expr {$c1 + $L}] $r1 [expr {$c1 + $L + 500}] [expr {$r1 + $W}]]]] 0 {metal_over_channel 0}] \
    m1_over_channel_1nm  [list [list extra [list [gw::box 8 0 [expr {$c1 + $L - 1}] $r1 [expr {$c1 + $L + 500}] [expr {$r1 + $W}]]]] 1 {metal_over_channel 1}] \
    m1_below_channel     [list [list extra [list [gw::box 8 0 $c1 [expr {$r1 - 300}] [expr {$c1 + $L}] $r1]]] 0 {metal_over_channel 0}] \
    m1_filler_over_channel [list [list extra [list [gw::box 8 22 [expr {$c1 + 100}] [expr {$r1 + 100}] [expr {$c1 + 600}] [expr {$r1 + 600}]]]] 1 {metal_over_channel 1}] \
    m2_over_active       [list [list extra [list [gw::box 10 0 [expr {$c3 + $L + 100}] [expr {$r2 + 1000}] [expr {$c3 + $L + 500}] [expr {$r2 + 3000}]]]] 1 {metal2_over_active 1 metal_over_channel 0}] \
    m2_beside_active     [list [list extra [list [gw::box 10 0 [expr {$c3 + $L + 600}] $r2 [expr {$c3 + $L + 1000}] [expr {$r2 + $W}]]]] 0 {metal2_over_active 0}] \
    m2_over_active_1nm   [list [list extra [list [gw::box 10 0 [expr {$c3 + $L + 599}] $r2 [expr {$c3 + $L + 1000}] [expr {$r2 + $W}]]]] 1 {metal2_over_active 1}] \
    m1_over_active_ok    [list [list extra [list [gw::box 8 0 [expr {$c3 + $L + 100}] $r2 [expr {$c3 + $L + 500}] [expr {$r2 + $W}]]]] 0 {metal2_over_active 0 metal_over_channel 0}] \
    m3_path_over_channel [list [list extra [list [gw::path 30 0 400 0 [list [expr {$c1 - 3000}] [expr {$r1 - 2000}] [expr {$c1 + 4000}] [expr {$r1 - 2000}] [expr {$c1 + 4000}] [expr {$r1 + 3000}]]]]] 1 {metal_over_channel 1}] \
    m4_lshape_around     [list [list extra [list [gw::poly 50 0 [list [expr {$c1 - 2000}] [expr {$r1 - 2000}] [expr {$c1 + $L + 2000}] [expr {$r1 - 2000}] [expr {$c1 + $L + 2000}] [expr {$r1 - 1000}] [expr {$c1 - 1000}] [expr {$r1 - 1000}] [expr {$c1 - 1000}] [expr {$r1 + $W + 2000}] [expr {$c1 - 2000}] [expr {$r1 + $W + 2000}]]]]] 0 {metal_over_channel 0}] \
    m4_lshape_over       [list [list extra [list [gw::poly 50 0 [list [expr {$c1 - 2000}] [expr {$r1 - 2000}] [expr {$c1 + $L + 2000}] [expr {$r1 - 2000}] [expr {$c1 + $L + 2000}] [expr {$r1 + 1000}] [expr {$c1 + 2000}] [expr {$r1 + 1000}] [expr {$c1 + 2000}] [expr {$r1 + $W + 2000}] [expr {$c1 - 2000}] [expr {$r1 + $W + 2000}]]]]] 1 {metal_over_channel 1}] \
    offgrid_metal_bbox   [list [list extra [list [gw::poly 67 0 [list [expr {$c1 - 3000}] [expr {$r1 - 3000}] [expr {$c1 + 3000}] [expr {$r1 - 3000}] [expr {$c1 - 3000}] [expr {$r1 + 3000}]]]]] 1 {metal_over_channel 1}] \
]
# every metal level over one channel (slot (0,0), an AREF row) fails
foreach {ln nm} {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1 134 TopMetal2} {
    lappend cases ${nm}_over_channel [list [list extra [list [gw::box $ln 0 2000 2000 2500 2500]]] 1 {metal_over_channel 1}]
}
# a pin-only (datatype 2) or text (25) shape is not mask metal
lappend cases m1_pin_only [list [list extra [list [gw::box 8 2 2000 2000 2500 2500]]] 0 {metal_over_channel 0}]

set t0 [clock milliseconds]
foreach {case spec} $cases {
    lassign $spec opts want figs
    if {[catch {make_case $case $opts} gds]} {
        check geom_$case 0 "writing the case GDS: $gds"
        continue
    }
    lassign [geom $gds $case] rc res out
    set bad {}
    if {$rc != $want} { lappend bad "exit $rc, want $want" }
    foreach {k v} $figs {
        if {[fig $res $k] ne $v} { lappend bad "$k=[fig $res $k], want $v" }
    }
    if {$want == 0 && [dict exists $res verdict] && [dict get $res verdict] ne "pass"} { lappend bad "verdict [dict get $res verdict]" }
    if {[fig $res faults] eq "" || ($want == 0) != ([fig $res faults] == 0)} { lappend bad "faults=[fig $res faults]" }
    if {$want == 1 && (![dict exists $res verdict] || [dict get $res verdict] ne "fail")} { lappend bad "verdict not fail" }
    # the skipped centroid part is recorded as skipped, not as passed
    if {[fig $res centroid_checked] ne "0" || ![dict exists $res detail centroid skipped]} { lappend bad "centroid part not recorded as skipped" }
    check geom_$case {![llength $bad]} "[join $bad {; }] :: [string range $out 0 300]"
}
puts "synthetic cases: [hovrat::since $t0] s"

# without -nocentroid the synthetic grid (devices, but no nets and no pins) cannot pass: every
# slot's unit is unidentified, named, and fails the gate
lassign [geomv [file join $T cases grid_complete.gds] centroid_no_nets ok] rc res out
set why [expr {[dict exists $res detail centroid units_unidentified] ? [lindex [dict get $res detail centroid units_unidentified] 0] : {}}]
check geom_centroid_no_nets {$rc == 1 && [fig $res centroid_checked] == 1 && [fig $res units_unidentified] == 24
    && [fig $res placement_mismatch] == 24 && [fig $res faults] >= 24 && [dict exists $why why]} "exit $rc: [string range $out 0 300]"
# -nocentroid is refused in a run folder the flow writes (named after a layout variant of
# the cell, build/<cell>/geom/<variant>): the flow can never skip it
foreach v {ok placement_swap} {
    set r [run_tcl {} flow/geomcheck.tcl -nocentroid [file join $T cases grid_complete.gds] [file join $T geom nocentroid $v] usrc_mini]
    check geom_nocentroid_refused_$v {[dict get $r rc] == 2 && [string match "*-nocentroid given for the layout variant $v*" [dict get $r out]]} \
        "exit [dict get $r rc]: [dict get $r out]"
}

# fault positions are named: the missing corner dummy is slot row 0 col 0 at (0,0)
set r [hovrat::read_result [file join $T geom dummy_missing_corner result.tcl]]
set m [lindex [dict get $r detail missing] 0]
check geom_fault_position {[dict get $m row] == 0 && [dict get $m col] == 0 && [dict get $m x] == 0.0 && [dict get $m y] == 0.0} "missing entry $m"
set r [hovrat::read_result [file join $T geom m1_over_channel result.tcl]]
set m [lindex [dict get $r detail metal_over_channel] 0]
check geom_metal_position {[dict get $m row] == 1 && [dict get $m col] == 2 && [dict get $m layer] eq "Metal1"} "metal entry $m"

# ---------------------------------------------------------------- reader errors
set good [file join $T cases grid_complete.gds]
set fh [open $good rb]; set data [read $fh]; close $fh
set trunc [gw::write [file join $T cases truncated.gds] [string range $data 0 [expr {[string length $data] / 2 + 1}]]]
lassign [geom $trunc truncated] rc res out
check gds_truncated {$rc == 2 && [string match "*truncated.gds*byte offset*" $out]} "exit $rc: $out"
set badlen [gw::write [file join $T cases badlen.gds] "[string range $data 0 5][binary format Su 3][string range $data 8 end]"]
lassign [geom $badlen badlen] rc res out
check gds_bad_record {$rc == 2 && [string match "*badlen.gds: byte offset 6: bad record length 3*" $out]} "exit $rc: $out"
lassign [geom [file join $T cases no_such.gds] nofile] rc res out
check geom_missing_file {$rc == 2 && [string match "*missing file*no_such.gds*" $out]} "exit $rc: $out"
set r [run_tcl {} flow/geomcheck.tcl -nocentroid $good [file join $T geom wrongtop] no_such_cell]
check geom_unknown_cell {[dict get $r rc] == 2 && [string match "*cells/no_such_cell/cell.tcl*" [dict get $r out]]} "[dict get $r rc]: [dict get $r out]"
# a GDS without the cell's top cell: the synthetic case under another top name
set othertop [gw::write [file join $T cases other_top.gds] [gw::lib [list not_the_cell [gw::box 1 0 0 0 1000 1000]]]]
set r [run_tcl {} flow/geomcheck.tcl -nocentroid $othertop [file join $T geom wrongtop] usrc_mini]
check geom_missing_topcell {[dict get $r rc] == 2 && [string match "*usrc_mini*" [dict get $r out]]} "[dict get $r rc]: [dict get $r out]"

# reader details: AREF expansion, rotation and mirroring land on the drawn coordinates
set lib [gds::read $good]
set flat [gds::flatten $lib usrc_mini]
set ch [gds::components [gds::and [gds::layer $flat 1/0] [gds::layer $flat 5/0]]]
set bbs [lsort [lmap c $ch {lindex $c 0}]]
set want {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        lappend want [list [expr {$c * $PX}] [expr {$r * $PY}] [expr {$c * $PX + $L}] [expr {$r * $PY + $W}]]
    }
}
check gds_transforms {$bbs eq [lsort $want]} "channels [lrange $bbs 0 3] ..."
check gds_texts {[lsearch -index 2 [dict get $flat texts] VSS] >= 0} "texts [dict get $flat texts]"
set rects [gds::poly_rects {0 0 10 0 10 3 3 3 3 10 0 10}]
set area 0
foreach q $rects { lassign $q a b c d; incr area [expr {($c - $a) * ($d - $b)}] }
check gds_polygon_split {$area == 51 && [llength [gds::union $rects]] == [llength $rects]} "rects $rects area $area"
check gds_real8 {abs([gds::real8 [gw::real8 1e-9]] - 1e-9) < 1e-22 && [gds::real8 [gw::real8 90.0]] == 90.0} "real8 round trip"

# ================================================================ the real cell
if {[catch {hovrat::kitdir; hovrat::need_tool magic; hovrat::need_tool ngspice} msg]} {
    check setup_tools 0 $msg
    done
}
set L [file join build usrc_mini layout]
foreach c {ok no_dummy missized missized_1step placement_swap placement_mirror} {
    check layout_$c {[file exists [file join $L $c usrc_mini.gds]]} "no $L/$c/usrc_mini.gds (run make flow variants first)"
}

# The common centroid, expected independently of geomcheck's lattice fit: layout.tcl puts
# the centre of device row 0 / column 0 at the origin, column pitch l_s + 0.68 + 2.6 um and
# row pitch w_s + 2.6 um (lay::array_geometry), 4 x 6 slots: the array centre is at
# (2.5 px, 1.5 py); a unit whose two halves sit in one column is half a pitch off it.
set PXU [expr {[dict get $SZ l_s] + 0.68 + 2.6}]
set PYU [expr {[dict get $SZ w_s] + 2.6}]
proc cen {res u k} {
    if {[dict exists $res detail centroid centroids $u $k]} { return [dict get $res detail centroid centroids $u $k] }
    return ""
}
proc near {a b {tol 0.001}} { expr {$a ne "" && $b ne "" && abs($a - $b) <= $tol} }

set t0 [clock milliseconds]
lassign [geomv [file join $L ok usrc_mini.gds] cell_ok ok] rc res out
check geom_cell_ok {$rc == 0 && [fig $res grid_rows] == 4 && [fig $res grid_cols] == 6 && [fig $res unit_devices] == 24 \
    && [fig $res metal_over_channel] == 0 && [fig $res metal2_over_active] == 0} "exit $rc: $out"
set ce [expr {[dict exists $res detail centroid centre] ? [dict get $res detail centroid centre] : {x {} y {}}}]
check geom_cell_ok_centroid {[fig $res centroid_checked] == 1 && [fig $res centroid_faults] == 0 && [fig $res placement_mismatch] == 0
    && [fig $res units_unidentified] == 0 && [fig $res centroid_offset_max] == 0 && [fig $res centroid_spread] == 0
    && [near [dict get $ce x] [expr {2.5 * $PXU}]] && [near [dict get $ce y] [expr {1.5 * $PYU}]]
    && [cen $res A devices] == 2 && [cen $res B devices] == 2 && [cen $res R devices] == 4
    && [near [cen $res A x] [expr {2.5 * $PXU}]] && [near [cen $res B y] [expr {1.5 * $PYU}]]
    && [dict get $res detail centroid roles] eq {{D D D D D D} {D R A B R D} {D R B A R D} {D D D D D D}}} \
    "figures [dict get $res figures] centroid [expr {[dict exists $res detail centroid] ? [dict get $res detail centroid] : {}}]"

# planted fault: A and B halves in one column each (R A B R / R A B R), wiring by role, LVS
# and DRC clean (tests/test_drc_lvs.tcl): only the centroid check can see it. A sits half a
# column pitch left of the centre, B half a pitch right, R on it.
lassign [geomv [file join $L placement_swap usrc_mini.gds] cell_placement_swap placement_swap] rc res out
check geom_cell_placement_swap {$rc == 1 && [fig $res centroid_faults] == 2 && [fig $res placement_mismatch] == 0
    && [fig $res missing] == 0 && [fig $res faults] == 2
    && [near [expr {[fig $res centroid_offset_max] * 1e6}] [expr {$PXU / 2}]] && [near [expr {[fig $res centroid_spread] * 1e6}] $PXU]
    && [near [cen $res A dx] [expr {-$PXU / 2}]] && [near [cen $res B dx] [expr {$PXU / 2}]]
    && [cen $res A ok] == 0 && [cen $res B ok] == 0 && [cen $res R ok] == 1 && [near [cen $res R dx] 0]
    && [near [cen $res A dy] 0] && [string match "*centroid*" $out]} "exit $rc: $out"
# its just-inside twin: the mirror image R B A R / R A B R is common centroid and passes
lassign [geomv [file join $L placement_mirror usrc_mini.gds] cell_placement_mirror placement_mirror] rc res out
check geom_cell_placement_mirror {$rc == 0 && [fig $res faults] == 0 && [fig $res centroid_faults] == 0
    && [fig $res placement_mismatch] == 0 && [fig $res centroid_offset_max] == 0
    && [dict get $res detail centroid roles] eq {{D D D D D D} {D R B A R D} {D R A B R D} {D D D D D D}}} "exit $rc: $out"
# the role matrix must follow the sizing's placement: the same two layouts checked by the
# cell's own geomcheck (sizing placement R A B R / R B A R) fail on it, naming the slots;
# no environment makes the cell's check take another placement (the variable that once
# chose one is set here to the swap's name)
lassign [geomv [file join $L placement_swap usrc_mini.gds] swap_as_ok ok {env HOVRAT_VARIANT=placement_swap}] rc res out
set mm [expr {[dict exists $res detail centroid placement_mismatch] ? [dict get $res detail centroid placement_mismatch] : {}}]
check geom_placement_vs_sizing_swap {$rc == 1 && [fig $res placement_mismatch] == 2 && [fig $res centroid_faults] == 2
    && [lsort [lmap e $mm {list [dict get $e row] [dict get $e col] [dict get $e want] [dict get $e got]}]] eq {{1 2 B A} {1 3 A B}}} \
    "exit $rc: figures [fig $res placement_mismatch] mismatch $mm"
lassign [geomv [file join $L placement_mirror usrc_mini.gds] mirror_as_ok ok] rc res out
check geom_placement_vs_sizing_mirror {$rc == 1 && [fig $res placement_mismatch] == 4 && [fig $res centroid_faults] == 0} "exit $rc: $out"

# a pin the unit identification needs is missing: the ok layout with its DA label renamed
# DQ (GDS STRING record "DA" -> "DQ"); the two A halves are unidentified, named, and fail
set fh [open [file join $L ok usrc_mini.gds] rb]; set data [read $fh]; close $fh
set rec [binary format Sucu2 6 {25 6}]
set nda [llength [regexp -all -inline [string map {\\ \\\\} $rec]DA $data]]
set nopin [gw::write [file join $T cases ok_no_DA_pin.gds] [string map [list ${rec}DA ${rec}DQ] $data]]
lassign [geomv $nopin cell_no_DA_pin ok] rc res out
set un [expr {[dict exists $res detail centroid units_unidentified] ? [dict get $res detail centroid units_unidentified] : {}}]
check geom_cell_no_DA_pin {$nda >= 1 && $rc == 1 && [fig $res units_unidentified] == 2 && [fig $res placement_mismatch] == 2
    && [cen $res A devices] == 0 && [cen $res A ok] == 0 && [cen $res B ok] == 1
    && [lsort -unique [lmap e $un {dict get $e want}]] eq "A" && [string match "*DA*" [dict get [lindex $un 0] why]]} \
    "$nda DA records; exit $rc: $un"

# no_dummy: the missing dummy is the fault; the R half below it loses its source strap
# (the Metal1 path to VSS ran through the dummy's frame): the connectivity sees that too
lassign [geomv [file join $L no_dummy usrc_mini.gds] cell_no_dummy no_dummy] rc res out
set un [expr {[dict exists $res detail centroid units_unidentified] ? [dict get $res detail centroid units_unidentified] : {}}]
check geom_cell_no_dummy {$rc == 1 && [fig $res missing] == 1 && [fig $res unit_devices] == 23
    && [fig $res units_unidentified] == 1 && [dict get [lindex $un 0] row] == 2 && [dict get [lindex $un 0] col] == 1
    && [dict get [lindex $un 0] want] eq "R" && [string match "*want one on VSS*" [dict get [lindex $un 0] why]]
    && [fig $res faults] == [fig $res missing] + [fig $res centroid_faults] + [fig $res placement_mismatch]} "exit $rc: $out"
lassign [geomv [file join $L missized usrc_mini.gds] cell_missized missized] rc res out
check geom_cell_missized {$rc == 1 && [fig $res missing] == 1 && [fig $res foreign_channels] == 1} "exit $rc: $out"
lassign [geomv [file join $L missized_1step usrc_mini.gds] cell_missized_1step missized_1step] rc res out
check geom_cell_missized_1step {$rc == 1 && [fig $res missing] == 1} "exit $rc: $out"
puts "geometry of the cell: [hovrat::since $t0] s"

# ---------------------------------------------------------------- centroid tolerance
# geom::centroid on a synthetic lattice and extraction (1 nm dbu, the test's own devices and
# nets): the tolerance is half the 5 nm grid. One of the two A halves moved by 4 nm moves
# A's centroid 2 nm (pass), by 6 nm 3 nm (fail), along x and along y; centroid_offset_max
# (metres) is compared in um.
source [file join $root flow geomcheck.tcl]
proc cen_synth {placement drawn {shift {}} {ports {VSS UMIRR UCAS DA DAB DB DBB OUTP OUTN}}} {
    global SZ PX PY
    set W [expr {round([dict get $SZ w_s] * 1000)}]
    set L [expr {round([dict get $SZ l_s] * 1000)}]
    set slots {}; set devs {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            lassign [expr {[dict exists $shift $r,$c] ? [dict get $shift $r,$c] : {0 0}}] dx dy
            set x [expr {$c * $PX + $dx}]; set y [expr {$r * $PY + $dy}]
            dict set slots $r,$c [list $x $y [expr {$x + $L}] [expr {$y + $W}]]
            set role [expr {$r >= 1 && $r <= 2 && $c >= 1 && $c <= 4 ? [lindex $drawn [expr {2 - $r}] [expr {$c - 1}]] : "D"}]
            if {$role eq "D"} {
                lappend devs [dict create model sg13_hv_nmos x $x y $y gate VSS terms {VSS VSS}]
            } else {
                lappend devs [dict create model sg13_hv_nmos x $x y $y gate UMIRR terms [list N$role VSS]]
            }
        }
    }
    set x 200000
    foreach {g t} {UCAS {CA NA} UCAS {CB NB} UCAS {UMIRR NR} UCAS {UMIRR NR}
                   DA {OUTP CA} DAB {OUTN CA} DB {OUTP CB} DBB {OUTN CB}} {
        lappend devs [dict create model sg13_hv_nmos x [incr x 5000] y 0 gate $g terms $t]
    }
    set lat [dict create x0 0 y0 0 px $PX py $PY R 4 C 6 slots $slots]
    lassign [geom::centroid $lat {ring 1 rows 2 cols 4} $placement \
        [dict create unit_um 0.001 ports $ports devices $devs] 0.001 \
        [dict get [hovrat::cell usrc_mini] geom nets]] figs det
    return [list $figs $det]
}
set P {{R A B R} {R B A R}}
foreach {name drawn shift ports want_cf want_mm want_off} [list \
    ok          $P {}              {} 0 0 0 \
    a_x_4nm     $P {2,2 {4 0}}     {} 0 0 0.002 \
    a_x_6nm     $P {2,2 {6 0}}     {} 1 0 0.003 \
    a_y_4nm     $P {1,3 {0 4}}     {} 0 0 0.002 \
    a_y_6nm     $P {1,3 {0 6}}     {} 1 0 0.003 \
    r_x_neg_6nm $P {2,1 {-6 0}}    {} 0 0 0.0015 \
    r_2x_6nm    $P {2,1 {-6 0} 1,1 {-6 0}} {} 1 0 0.003 \
    drawn_swap  {{R A B R} {R A B R}} {} {} 2 2 [expr {$PX / 2000.0}] \
    no_pin_DB   $P {}              {VSS UMIRR UCAS DA DAB DBB OUTP OUTN} 1 2 0 \
    no_pin_UCAS $P {}              {VSS UMIRR DA DAB DB DBB OUTP OUTN} 3 24 {} \
] {
    if {[llength $ports] == 0} { set ports {VSS UMIRR UCAS DA DAB DB DBB OUTP OUTN} }
    if {[catch {cen_synth $P $drawn $shift $ports} got]} {
        check geom_centroid_tol_$name 0 "error: $got"
        continue
    }
    lassign $got figs det
    set off [dict get $figs centroid_offset_max]
    check geom_centroid_tol_$name {[dict get $figs centroid_faults] == $want_cf && [dict get $figs placement_mismatch] == $want_mm
        && ($want_off eq "" ? $off == 0 : abs($off * 1e6 - $want_off) < 1e-9)} "figures $figs"
}
# ---------------------------------------------------------------- extraction
# the flow's extraction of the ok cell (make flow)
set xd [file join build usrc_mini extract]
set res {}
catch {set res [hovrat::read_result [file join $xd result.tcl]]}
check extract_ok {[dict exists $res verdict] && [dict get $res verdict] eq "pass"} \
    "no passing result in $xd (run make flow first): $res"
set rcnet [file join $xd usrc_mini.rc.spice]
if {[file exists $rcnet]} {
    set fh [open $rcnet]; set text [read $fh]; close $fh
    set sub [lsearch -inline -regexp [split $text \n] {^\.subckt }]
    check extract_pins {$sub eq ".subckt usrc_mini UMIRR UCAS DA DAB DB DBB OUTP OUTN VSS"} "subckt line: $sub"
    set xl [lsearch -all -inline -regexp [split $text \n] {^X}]
    set nmos [lsearch -all -inline $xl *sg13_hv_nmos*]
    set nopre [lsearch -all -inline -not $nmos *pre_layout=0*]
    # expectations from the schematic (source netlist + sizing, the writer's own W/L text:
    # hovrat::um_text), never written here: a legitimate resize moves both sides
    set schem [hovrat::netlist [file join $root cells usrc_mini usrc_mini.sp] $SZ sim]
    proc wl_classes {lines} {
        set cls {}
        foreach l $lines {
            if {![regexp {\mw=([0-9.eE+-]+)u\M.*\ml=([0-9.eE+-]+)u\M} $l -> w l]} { dict incr cls "unparsed"; continue }
            dict incr cls "w=[hovrat::um_text $w] l=[hovrat::um_text $l]"
        }
        return $cls
    }
    set want [wl_classes [lsearch -all -inline -regexp [split $schem \n] {^X.* sg13_hv_nmos }]]
    set nwant 0
    dict for {k n} $want { incr nwant $n }
    check extract_devices {[llength $xl] == $nwant && [llength $nmos] == $nwant && ![llength $nopre]} \
        "[llength $xl] X lines, [llength $nmos] hv nmos (schematic $nwant), [llength $nopre] without pre_layout=0"
    set got [wl_classes $nmos]
    check extract_sizes {[lsort -stride 2 $got] eq [lsort -stride 2 $want]} "extracted {$got}, schematic {$want}"
    check extract_no_models {![regexp -nocase -line {^\s*\.(lib|include|inc)\s} $text]} "model library included"
    set node0 {}
    foreach l [split $text \n] {
        set tk [regexp -all -inline {\S+} $l]
        switch -- [string index $l 0] {
            R - C { set nodes [lrange $tk 1 2] }
            X { set nodes [lrange $tk 1 4] }
            default { set nodes {} }
        }
        if {"0" in $nodes} { lappend node0 $l }
    }
    check extract_no_node0 {![llength $node0]} "node 0 inside the subckt: [lrange $node0 0 2]"
    set nr [llength [lsearch -all -regexp [split $text \n] {^R}]]
    set nc [llength [lsearch -all -regexp [split $text \n] {^C}]]
    check extract_figures {[fig $res devices] == $nwant && [fig $res rc_elements] == $nr + $nc && $nr > 0 && $nc > 0 \
        && [fig $res ccap_total] > 1e-15 && [fig $res ccap_total] < 1e-11 \
        && abs([fig $res ccap_total] / [fig $res c_only_ccap_total] - 1) < 1e-3} \
        "figures [dict get $res figures] (R $nr C $nc)"
    # independent sum of the netlist's capacitors
    set csum 0.0
    foreach l [lsearch -all -inline -regexp [split $text \n] {^C}] {
        if {![regexp {^\S+ \S+ \S+ ([0-9.eE+-]+)([afpn]?)} $l -> v u]} { set csum -1; break }
        set csum [expr {$csum + $v * [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 "" 1} $u]}]
    }
    check extract_ccap_sum {abs($csum / [fig $res ccap_total] - 1) < 1e-3} "sum $csum vs [fig $res ccap_total]"
    check extract_dc_figures {abs([fig $res I_A_rc] - 8e-6) < 0.4e-6 && abs([fig $res I_B_rc] - 8e-6) < 0.4e-6 \
        && abs([fig $res I_AB_rc] - 16e-6) < 0.8e-6 && abs([fig $res I_OUTN_case1_rc]) < 1e-9} "figures [dict get $res figures]"
    check extract_c_only {[file exists [file join $xd usrc_mini.c.spice]]} "no C-only netlist"

    # DC gate: a resistor in series with the sources of the two A halves, found from the
    # netlist's own connectivity (DA switch -> its source net -> cascode -> A drain net)
    proc node_base {n} { regsub {\.[tn]\d+$} $n {} n; return $n }
    set lines [split $text \n]
    set xs {}
    foreach l $lines {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_hv_nmos .*w=([0-9.]+)u l=([0-9.]+)u} $l -> n d g s b w ll]} {
            lappend xs [list $n [node_base $d] [node_base $g] [node_base $s] $w $ll $l]
        }
    }
    # drain and source may come out in either order: take "the other terminal"
    proc other {x n} {
        if {[lindex $x 1] eq $n} { return [lindex $x 3] }
        if {[lindex $x 3] eq $n} { return [lindex $x 1] }
        return ""
    }
    set ca [other [lsearch -inline -index 2 $xs DA] OUTP]
    set na ""
    foreach x $xs { if {[lindex $x 2] eq "UCAS" && [other $x $ca] ne ""} { set na [other $x $ca] } }
    set halves {}
    foreach x $xs {
        if {[lindex $x 2] eq "UMIRR" && [other $x $na] eq "VSS"} { dict set halves [lindex $x 0] [expr {[lindex $x 1] eq $na ? "s" : "d"}] }
    }
    check extract_find_A {[dict size $halves] == 2} "A halves found: $halves (CA $ca NA $na)"
    foreach {tag rser want} {src_r_170 170 1 src_r_125 125 0} {
        set out {}
        set k 0
        foreach l $lines {
            if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (.*)$} $l -> n d g s rest] && [dict exists $halves $n]} {
                incr k
                if {[dict get $halves $n] eq "s"} {
                    lappend out "$n $d $g pert$k $rest" "Rpert$k pert$k $s $rser"
                } else {
                    lappend out "$n pert$k $g $s $rest" "Rpert$k pert$k $d $rser"
                }
            } else {
                lappend out $l
            }
        }
        set pf [hovrat::write_file [file join $T extract $tag usrc_mini.rc.spice] [join $out \n]]
        set vd [file join $T extract $tag verify_run]
        set r [run_tcl {} flow/extract.tcl -verify $pf $vd usrc_mini]
        set vr {}
        catch {set vr [hovrat::read_result [file join $vd result.tcl]]}
        check extract_dc_gate_$tag {[dict get $r rc] == $want && [fig $vr I_B_rel] ne "" && abs([fig $vr I_B_rel]) < 0.005} \
            "exit [dict get $r rc] (want $want), I_A_rel [fig $vr I_A_rel] I_B_rel [fig $vr I_B_rel]"
    }
}

# (the extraction of the missized layout failing on the W/L compare, through make:
# tests/test_extract_gate.tcl; a missing input below)
set r [run_tcl {} flow/extract.tcl [file join $T cases no_such.gds] [file join $T extract nofile] usrc_mini]
check extract_missing_file {[dict get $r rc] == 2 && [string match "*missing file*no_such.gds*" [dict get $r out]]} "exit [dict get $r rc]: [dict get $r out]"
# Magic's infinite coupling cap (two Metal3 shapes 40 nm apart, below the cap rule's
# offset) stops the extraction with a failed gate (exit 1, the reason recorded) instead of
# hanging ext2spice; at 100 nm the run completes (and fails its own gate: the test layout
# is not the cell)
foreach {name gap want} {close_m3_40nm 40 1 close_m3_100nm 100 1} {
    set top [gw::box 30 0 0 0 1000 10000][gw::box 30 0 [expr {1000 + $gap}] 0 [expr {2000 + $gap}] 10000]
    append top [gw::text 30 25 500 5000 A][gw::text 30 25 [expr {1500 + $gap}] 5000 B]
    set g [gw::write [file join $T cases $name.gds] [gw::lib [list usrc_mini $top]]]
    set r [run_tcl {} flow/extract.tcl $g [file join $T extract $name] usrc_mini]
    set okmsg [expr {$gap == 40 ? [string match "*infinite, NaN or negative capacitances*" [dict get $r out]] : ![string match "*infinite*" [dict get $r out]]}]
    check extract_cap_guard_$name {[dict get $r rc] == $want && $okmsg} "exit [dict get $r rc] (want $want): [string range [dict get $r out] 0 300]"
}
set r [run_tcl {env PDK_ROOT=/nonexistent} flow/extract.tcl [file join $L ok usrc_mini.gds] [file join $T extract nokit] usrc_mini]
check extract_nokit {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} "exit [dict get $r rc]: [dict get $r out]"
set r [run_tcl {env PDK_ROOT=/nonexistent} flow/geomcheck.tcl [file join $L ok usrc_mini.gds] [file join $T geom nokit] usrc_mini]
check geom_nokit {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} "exit [dict get $r rc]: [dict get $r out]"

done
