# geomcheck.tcl: the array geometry check that extraction and LVS cannot see.
#
#   tclsh flow/geomcheck.tcl <gds> <rundir> [topcell]
#
# Reads the GDS with flow/gds.tcl (independently of the layout script), flattens the top
# cell and checks the unit-source array against cells/usrc_mini/sizing.tcl
# (w_s, l_s, rows, cols, ring):
#
#  (a) grid    every channel (GatPoly 5/0 AND Activ 1/0) of the unit size w_s x l_s (within
#              half the 5 nm drawing grid) sits on one rectangular lattice of
#              (rows+2*ring) x (cols+2*ring) slots (rows along y, cols along x) at a uniform
#              pitch, every slot holds exactly one, all have the same orientation (gate
#              direction, from where the source/drain Activ lies), none is off the lattice,
#              and no channel of another size or shape lies inside the array area;
#              every unit channel is covered by ThickGateOx 44/0 (hv device).
#  (b) metal   no metal of any level (Metal1 8, Metal2 10, Metal3 30, Metal4 50, Metal5 67,
#              TopMetal1 126, TopMetal2 134; datatypes 0 drawing and 22 filler) overlaps any
#              unit channel (a shared edge is not an overlap).
#  (c) metal2  no Metal2 or higher overlaps the Activ region (the connected Activ shape:
#              channel plus source/drain) of any array device.
# Non-manhattan shapes on these layers are checked by their bounding box (conservative).
#
# Writes <rundir>/result.tcl (step geom; variant = the rundir's last folder name):
#   figures {faults N grid_rows R grid_cols C missing N metal_over_channel N metal2_over_active N
#            unit_devices N foreign_channels N offpitch N orientation_mixed N thickox_missing N}
#   detail  positions of every fault (um; slot row 0 = lowest y, col 0 = lowest x)
# Exit 0 pass, 1 fail, 2 error (missing/malformed file, no kit, bad arguments).

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib hovrat.tcl]
source [file join $here gds.tcl]

namespace eval geom {
    variable metal_layers {8 10 30 50 67 126 134}
    variable metal_dts {0 22}
    variable names {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1 134 TopMetal2}
}

proc geom::um {dbu v} { return [expr {round($v * $dbu * 1e4) / 1e4}] }

proc geom::umbox {dbu r} {
    set o {}
    foreach v $r { lappend o [um $dbu $v] }
    return $o
}

proc geom::inside {rects x y} {
    foreach r $rects {
        lassign $r a b c d
        if {$x > $a && $x < $c && $y > $b && $y < $d} { return 1 }
    }
    return 0
}

# Lattice fit along one axis. Values closer than mindist (half a device: two devices cannot
# be closer) form one column; its position is the lower median of its members, so one
# displaced device does not move the lattice. The pitch is the lower median of the
# steps between neighbouring columns. Returns {origin pitch} (pitch 0 with one column).
proc geom::lattice {vals mindist} {
    set groups {}
    foreach v [lsort -real $vals] {
        if {![llength $groups] || $v - [lindex $groups end end] > $mindist} {
            lappend groups [list $v]
        } else {
            lset groups end [concat [lindex $groups end] [list $v]]
        }
    }
    set reps {}
    foreach g $groups { lappend reps [lindex $g [expr {([llength $g] - 1) / 2}]] }
    set steps {}
    for {set i 1} {$i < [llength $reps]} {incr i} {
        lappend steps [expr {[lindex $reps $i] - [lindex $reps $i-1]}]
    }
    set p 0
    if {[llength $steps]} {
        set steps [lsort -real $steps]
        set p [lindex $steps [expr {([llength $steps] - 1) / 2}]]
    }
    return [list [lindex $reps 0] $p]
}

# The check proper on a flattened layout. Returns {verdict figures detail}.
proc geom::check {flat sz} {
    variable metal_layers
    variable metal_dts
    variable names
    set dbu [dict get $flat dbu_uu]            ;# um per dbu
    set grid_dbu [expr {0.005 / $dbu}]         ;# the 5 nm drawing grid in dbu
    set tol [expr {$grid_dbu / 2.0}]
    set ws [expr {[dict get $sz w_s] / $dbu}]
    set ls [expr {[dict get $sz l_s] / $dbu}]
    set R [expr {[dict get $sz rows] + 2 * [dict get $sz ring]}]
    set C [expr {[dict get $sz cols] + 2 * [dict get $sz ring]}]

    set activ [gds::union [gds::layer $flat 1/0]]
    set poly  [gds::layer $flat 5/0]
    set tgo   [gds::union [gds::layer $flat 44/0]]
    set chan  [gds::components [gds::and $activ $poly]]
    set activ_comps [gds::components $activ]

    # classify channels
    set units {}      ;# {bbox rects orient}
    set foreign {}    ;# {bbox w h why}
    foreach c $chan {
        lassign $c bb area rects
        lassign $bb x1 y1 x2 y2
        set dx [expr {$x2 - $x1}]; set dy [expr {$y2 - $y1}]
        set xm [expr {($x1 + $x2) / 2.0}]; set ym [expr {($y1 + $y2) / 2.0}]
        # source/drain Activ on the left and right -> current flows along x (L along x)
        set lr [expr {[inside $activ [expr {$x1 - 0.5}] $ym] && [inside $activ [expr {$x2 + 0.5}] $ym]}]
        set tb [expr {[inside $activ $xm [expr {$y1 - 0.5}]] && [inside $activ $xm [expr {$y2 + 0.5}]]}]
        if {$lr && !$tb} {
            set orient h; set L $dx; set W $dy
        } elseif {$tb && !$lr} {
            set orient v; set L $dy; set W $dx
        } else {
            # no clear source/drain: take the orientation the sizes suggest
            if {abs($dx - $ls) <= $tol && abs($dy - $ws) <= $tol} {
                set orient h?; set L $dx; set W $dy
            } else {
                set orient v?; set L $dy; set W $dx
            }
        }
        set isrect [expr {$area == $dx * $dy}]
        if {$isrect && abs($W - $ws) <= $tol && abs($L - $ls) <= $tol} {
            lappend units [list $bb $rects $orient]
        } else {
            set why [expr {$isrect ? "size" : "not a rectangle"}]
            lappend foreign [list $bb [um $dbu $W] [um $dbu $L] $why]
        }
    }

    set faults 0
    set detail {}
    set nunits [llength $units]
    set grid_rows 0; set grid_cols 0
    set missing_list {}; set extra_list {}; set offpitch_list {}; set foreign_in {}
    set orient_list {}
    set slot_of {}
    if {$nunits == 0} {
        set missing [expr {$R * $C}]
        lappend detail grid [list error "no channel of the unit size [dict get $sz w_s] x [dict get $sz l_s] um found"]
    } else {
        set xs {}; set ys {}
        foreach u $units { lappend xs [lindex $u 0 0]; lappend ys [lindex $u 0 1] }
        set mind [expr {min($ws, $ls) / 2.0}]
        lassign [lattice $xs $mind] x0 px
        lassign [lattice $ys $mind] y0 py
        set filled {}
        foreach u $units {
            lassign [lindex $u 0] ux uy
            set kx [expr {$px > 0 ? round(($ux - $x0) / double($px)) : 0}]
            set ky [expr {$py > 0 ? round(($uy - $y0) / double($py)) : 0}]
            set ox [expr {$ux - ($x0 + $kx * $px)}]
            set oy [expr {$uy - ($y0 + $ky * $py)}]
            set pos [list x [um $dbu $ux] y [um $dbu $uy]]
            if {abs($ox) > $tol || abs($oy) > $tol} {
                lappend offpitch_list [concat $pos [list off_x [um $dbu $ox] off_y [um $dbu $oy]]]
                continue
            }
            if {[dict exists $filled "$ky,$kx"]} {
                lappend extra_list [concat [list row $ky col $kx] $pos why duplicate]
                continue
            }
            dict set filled "$ky,$kx" [lindex $u 2]
            dict lappend slot_of [lindex $u 0] $ky $kx
            if {$kx + 1 > $grid_cols} { set grid_cols [expr {$kx + 1}] }
            if {$ky + 1 > $grid_rows} { set grid_rows [expr {$ky + 1}] }
        }
        # empty slots of the expected lattice (anchored at the lowest, leftmost device)
        for {set r 0} {$r < $R} {incr r} {
            for {set c 0} {$c < $C} {incr c} {
                if {![dict exists $filled "$r,$c"]} {
                    lappend missing_list [list row $r col $c \
                        x [um $dbu [expr {$x0 + $c * $px}]] y [um $dbu [expr {$y0 + $r * $py}]]]
                }
            }
        }
        # devices beyond the expected lattice
        dict for {k o} $filled {
            lassign [split $k ,] r c
            if {$r >= $R || $c >= $C} {
                lappend extra_list [list row $r col $c x [um $dbu [expr {$x0 + $c * $px}]] \
                    y [um $dbu [expr {$y0 + $r * $py}]] why "outside the ${R}x${C} lattice"]
            }
        }
        # orientation: the majority one is the array's
        set cnt {}
        dict for {k o} $filled { dict incr cnt $o }
        set maj [lindex [lsort -stride 2 -index 1 -integer -decreasing $cnt] 0]
        dict for {k o} $filled {
            if {$o ne $maj} {
                lassign [split $k ,] r c
                lappend orient_list [list row $r col $c orientation $o array $maj]
            }
        }
        # the array area: the lattice of R x C unit footprints
        set area [list $x0 $y0 [expr {$x0 + ($C - 1) * $px + ($maj in {h h?} ? $ls : $ws)}] \
                             [expr {$y0 + ($R - 1) * $py + ($maj in {h h?} ? $ws : $ls)}]]
        foreach f $foreign {
            lassign $f bb w l why
            if {[llength [gds::isect $bb $area]]} {
                lappend foreign_in [list bbox [umbox $dbu $bb] w $w l $l why $why]
            }
        }
        lappend detail grid [list rows $grid_rows cols $grid_cols expected [list $R $C] \
            origin [list [um $dbu $x0] [um $dbu $y0]] pitch [list [um $dbu $px] [um $dbu $py]] \
            orientation $maj unit_devices $nunits]
        if {[string index $maj end] eq "?"} {
            lappend detail orientation_note "unit channels have no clear source/drain Activ on either side"
        }
    }
    set missing [llength $missing_list]
    if {$nunits == 0} { set missing [expr {$R * $C}] }

    # (b) metal over unit channels, (c) Metal2+ over array Activ
    set moc {}
    set m2a {}
    set tgo_missing {}
    set array_activ {}
    foreach u $units {
        lassign $u bb rects
        set sl [expr {[dict exists $slot_of $bb] ? [dict get $slot_of $bb] : {- -}}]
        # ThickGateOx coverage
        set cov 0; set need 0
        foreach r $rects {
            lassign $r a b c d
            set need [expr {$need + ($c - $a) * ($d - $b)}]
            foreach t $tgo {
                set i [gds::isect $r $t]
                if {[llength $i]} {
                    lassign $i a b c d
                    set cov [expr {$cov + ($c - $a) * ($d - $b)}]
                }
            }
        }
        if {$cov < $need} {
            lappend tgo_missing [list row [lindex $sl 0] col [lindex $sl 1] bbox [umbox $dbu $bb]]
        }
        foreach ln $metal_layers {
            set keys {}
            foreach dt $metal_dts { lappend keys $ln/$dt }
            set mr [gds::layer $flat $keys]
            set mo [gds::layer_offgrid $flat $keys]
            set hit {}
            foreach r $rects {
                foreach m [concat $mr $mo] {
                    set i [gds::isect $r $m]
                    if {[llength $i]} { lappend hit $i }
                }
            }
            if {[llength $hit]} {
                lappend moc [list row [lindex $sl 0] col [lindex $sl 1] layer [dict get $names $ln] \
                    channel [umbox $dbu $bb] overlap [umbox $dbu [gds::bbox [concat {*}$hit]]]]
            }
        }
        # the Activ component holding this channel
        foreach ac $activ_comps {
            if {[llength [gds::isect [lindex $ac 0] $bb]]} {
                set ok 0
                foreach r [lindex $ac 2] { if {[llength [gds::isect $r $bb]]} { set ok 1; break } }
                if {$ok} {
                    foreach ln [lrange $metal_layers 1 end] {
                        set keys {}
                        foreach dt $metal_dts { lappend keys $ln/$dt }
                        set hit {}
                        foreach m [concat [gds::layer $flat $keys] [gds::layer_offgrid $flat $keys]] {
                            foreach r [lindex $ac 2] {
                                set i [gds::isect $r $m]
                                if {[llength $i]} { lappend hit $i }
                            }
                        }
                        if {[llength $hit]} {
                            lappend m2a [list row [lindex $sl 0] col [lindex $sl 1] \
                                layer [dict get $names $ln] activ [umbox $dbu [lindex $ac 0]] \
                                overlap [umbox $dbu [gds::bbox [concat {*}$hit]]]]
                        }
                    }
                }
            }
        }
    }
    # a count per device (not per layer) for the figures
    set n_moc [llength [lsort -unique [lmap f $moc {dict get $f channel}]]]
    set n_m2a [llength [lsort -unique [lmap f $m2a {list [dict get $f row] [dict get $f col] [dict get $f activ]}]]]

    foreach {k v} [list missing $missing_list extra $extra_list offpitch $offpitch_list \
                       foreign_channels $foreign_in orientation_mixed $orient_list \
                       metal_over_channel $moc metal2_over_active $m2a thickox_missing $tgo_missing] {
        if {[llength $v]} { lappend detail $k $v }
    }
    # faults: every fault counted once (a wrong lattice size counts one more); the
    # spec row usrc_geom reads this figure
    set dims_bad [expr {($grid_rows != $R || $grid_cols != $C) ? 1 : 0}]
    set faults [expr {$missing + [llength $extra_list] + [llength $offpitch_list] \
        + [llength $foreign_in] + [llength $orient_list] + $n_moc + $n_m2a \
        + [llength $tgo_missing] + $dims_bad}]
    set figures [list faults $faults grid_rows $grid_rows grid_cols $grid_cols missing $missing \
        metal_over_channel $n_moc metal2_over_active $n_m2a \
        unit_devices $nunits extra [llength $extra_list] offpitch [llength $offpitch_list] \
        foreign_channels [llength $foreign_in] orientation_mixed [llength $orient_list] \
        thickox_missing [llength $tgo_missing]]
    set pass [expr {$faults == 0}]
    return [list [expr {$pass ? "pass" : "fail"}] $figures $detail]
}

proc geom::main {argv} {
    set t0 [clock milliseconds]
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh flow/geomcheck.tcl <gds> <rundir> \[topcell\]"
        return 2
    }
    lassign $argv gdsf rundir topname
    set variant [file tail [file normalize $rundir]]
    set res [dict create step geom variant $variant]
    if {[catch {
        if {![file exists $gdsf]} { error "missing file: $gdsf (has the layout step run?)" }
        source [file join [hovrat::root] cells usrc_mini sizing.tcl]
        set sz [usrc_mini::sizing [hovrat::kitdir]]
        set lib [gds::read $gdsf]
        set top [gds::topcell $lib $topname]
        set flat [gds::flatten $lib $top]
        lassign [check $flat $sz] verdict figures detail
    } msg]} {
        dict set res verdict fail
        dict set res seconds [hovrat::since $t0]
        dict set res detail [list error $msg gds $gdsf]
        catch {hovrat::write_result [file join $rundir result.tcl] $res}
        puts stderr "geomcheck: error: $msg"
        return 2
    }
    dict set res verdict $verdict
    dict set res seconds [hovrat::since $t0]
    dict set res figures $figures
    dict set res detail [concat [list gds $gdsf top $top] $detail]
    hovrat::write_result [file join $rundir result.tcl] $res
    puts "geomcheck $variant: $verdict ($figures) [dict get $res seconds] s"
    if {$verdict ne "pass"} {
        foreach {k v} $detail {
            if {$k eq "grid"} continue
            foreach f [lrange $v 0 5] { puts "  $k: $f" }
            if {[llength $v] > 6} { puts "  $k: ... [expr {[llength $v] - 6}] more" }
        }
    }
    return [expr {$verdict eq "pass" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [geom::main $argv]
}
