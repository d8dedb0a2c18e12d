# geomcheck.tcl: the array geometry check that extraction and LVS cannot see.
#
#   tclsh flow/geomcheck.tcl ?-nocentroid? <gds> <rundir> <cell>
#
# Two kinds, chosen by the cell's declaration (cells/<cell>/cell.tcl, geom kind): mos (the
# default; this header) and resistor (an array of rppd unit bodies: the section "resistor
# arrays" below, geom::res_run; its figures and detail are listed there).
#
# Reads the GDS with flow/gds.tcl (independently of the layout script), flattens the top
# cell <cell> and checks its unit-source array against the cell's sizing: the unit W and
# L, active rows and cols, dummy ring depth and placement, under the sizing keys the cell
# declares (cells/<cell>/cell.tcl, geom sizing; hovrat::cell):
#
#  (a) grid    every channel (GatPoly 5/0 AND Activ 1/0) of the unit size W x L (within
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
#  (d) centroid  which unit (each unit of the placement, or a ring dummy D) each lattice
#              device belongs to, from connectivity: Magic extracts the flattened GDS (no
#              parasitics, run folder <rundir>/magic) and each unit device is followed from
#              its drain through its cascode to the mirror pin (the reference) or to the
#              switch pair gated by a unit's pins (geom::unit_of; the pins are the cell's
#              declaration, geom nets). The role matrix must equal the placement (D in the
#              ring) and the unit centroids (means of their channel centres) must lie on
#              the array centre within half the 5 nm grid (2.5 nm), which also puts them
#              within 5 nm of each other. The placement is the sizing's (a planted
#              placement variant is a patch on a copy of the sizing, checked by that
#              copy's geomcheck: tests/plant_layout.tcl); the variant recorded is the
#              rundir's last folder name. Only -nocentroid (the synthetic test layouts,
#              which have no nets) skips this part, refused in a run folder named after a
#              declared variant, and the result records it as skipped (centroid_checked 0).
# Non-manhattan shapes on these layers are checked by their bounding box (conservative).
#
# Writes <rundir>/result.tcl (step geom, variant):
#   figures {faults N grid_rows R grid_cols C missing N metal_over_channel N metal2_over_active N
#            unit_devices N foreign_channels N offpitch N orientation_mixed N thickox_missing N
#            centroid_checked 0|1 centroid_offset_max m centroid_spread m centroid_faults N
#            placement_mismatch N units_unidentified N}
#     faults counts every fault once: (a)-(c) as before, plus centroid_faults and
#     placement_mismatch (units_unidentified are part of placement_mismatch); the cell's
#     geometry row reads it
#     (lengths in metres, as every figure)
#   detail  positions of every fault (um; slot row 0 = lowest y, col 0 = lowest x);
#           centroid {placement tol_um centre {x y} centroids {A {devices expected x y dx dy
#           ok} ..} roles {top row first ..} placement_mismatch {..} units_unidentified {..}}
# Exit 0 pass, 1 fail, 2 error (missing/malformed file, no kit, no magic, bad arguments).

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib hovrat.tcl]
source [file join $here gds.tcl]

namespace eval geom {
    variable metal_layers {8 10 30 50 67 126 134}
    variable metal_dts {0 22}
    variable names {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1 134 TopMetal2}
}

proc geom::um {dbu v} { return [expr {round($v * $dbu * 1e4) / 1e4}] }

# A length in dbu as a figure: metres (SI, as every result figure), to 0.1 nm.
proc geom::si {dbu v} { return [expr {round($v * $dbu * 1e4) / 1e10}] }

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

# A shape of the unit layer (a MOS channel, a resistor body: bbox bb, area and rects in
# dbu), for both kinds. Its orientation from where its terminals lie: lr 1 when they lie
# left and right (current along x: h, L = dx), tb 1 when below and above (along y: v);
# neither or both: the orientation its size suggests, marked `?`. A rectangle of the unit
# W x L (ws, ls within tol) is a unit unless notwhy (the kind's own reason, "" for none)
# rules it out. Returns {unit {bb rects orient}} or {foreign {bb w l why}} (w, l in um; why
# not a rectangle, notwhy or size).
proc geom::classify {bb area rects lr tb ls ws tol dbu notwhy} {
    lassign $bb x1 y1 x2 y2
    set dx [expr {$x2 - $x1}]; set dy [expr {$y2 - $y1}]
    if {$lr && !$tb} {
        set o h; set L $dx; set W $dy
    } elseif {$tb && !$lr} {
        set o v; set L $dy; set W $dx
    } elseif {abs($dx - $ls) <= $tol && abs($dy - $ws) <= $tol} {
        set o h?; set L $dx; set W $dy
    } else {
        set o v?; set L $dy; set W $dx
    }
    set isrect [expr {$area == $dx * $dy}]
    if {$isrect && $notwhy eq "" && abs($W - $ws) <= $tol && abs($L - $ls) <= $tol} {
        return [list unit [list $bb $rects $o]]
    }
    set why [expr {!$isrect ? "not a rectangle" : ($notwhy ne "" ? $notwhy : "size")}]
    return [list foreign [list $bb [um $dbu $W] [um $dbu $L] $why]]
}

# (a) the lattice, shared by both kinds. units: {bbox rects orient} of every unit-size
# shape; foreign: {bbox w l why} of every other shape of the layer; R x C the slots the
# array must have; ws, ls the unit W and L, tol half the grid, dbu um per dbu (all dbu but
# dbu). The lattice is fitted to the lower-left corners (geom::lattice, anchored at the
# lowest, leftmost shape); each unit on it within tol takes the slot it sits on (row 0
# lowest y, col 0 lowest x). trimq 1: `h?` and `h` (`v?` and `v`) count as one orientation
# (the resistor check), 0: each is its own (the MOS check). Returns a dict:
#   grid_rows grid_cols  the extent of the filled slots; missing extra offpitch orient
#   foreign_in           the fault lists (detail entries, um); filled {r,c -> orient};
#   slot_of {bbox -> {r c}}; maj the majority orientation; lat {x0 y0 px py R C bw bh
#   slots {r,c -> bbox}}; grid {rows cols expected origin pitch} (um: the detail's grid
#   entry, the kind adds the orientation and the unit count) ({} for lat and grid, "" for
#   maj when no unit was found).
proc geom::fit {units foreign R C ws ls tol dbu trimq} {
    set grid_rows 0; set grid_cols 0
    set missing_list {}; set extra_list {}; set offpitch_list {}; set foreign_in {}; set orient_list {}
    set filled {}; set slot_of {}; set slotbb {}; set lat {}; set maj ""; set grid {}
    if {[llength $units]} {
        set xs {}; set ys {}
        foreach u $units { lappend xs [lindex $u 0 0]; lappend ys [lindex $u 0 1] }
        set mind [expr {min($ws, $ls) / 2.0}]
        lassign [lattice $xs $mind] x0 px
        lassign [lattice $ys $mind] y0 py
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
            dict set slotbb "$ky,$kx" [lindex $u 0]
            dict set slot_of [lindex $u 0] [list $ky $kx]
            if {$kx + 1 > $grid_cols} { set grid_cols [expr {$kx + 1}] }
            if {$ky + 1 > $grid_rows} { set grid_rows [expr {$ky + 1}] }
        }
        # empty slots of the expected lattice (anchored at the lowest, leftmost unit)
        for {set r 0} {$r < $R} {incr r} {
            for {set c 0} {$c < $C} {incr c} {
                if {![dict exists $filled "$r,$c"]} {
                    lappend missing_list [list row $r col $c \
                        x [um $dbu [expr {$x0 + $c * $px}]] y [um $dbu [expr {$y0 + $r * $py}]]]
                }
            }
        }
        # units beyond the expected lattice
        dict for {k o} $filled {
            lassign [split $k ,] r c
            if {$r >= $R || $c >= $C} {
                lappend extra_list [list row $r col $c x [um $dbu [expr {$x0 + $c * $px}]] \
                    y [um $dbu [expr {$y0 + $r * $py}]] why "outside the ${R}x${C} lattice"]
            }
        }
        # orientation: the majority one is the array's
        set cnt {}
        dict for {k o} $filled { dict incr cnt [expr {$trimq ? [string trimright $o ?] : $o}] }
        set maj [lindex [lsort -stride 2 -index 1 -integer -decreasing $cnt] 0]
        dict for {k o} $filled {
            if {($trimq ? [string trimright $o ?] : $o) ne $maj} {
                lassign [split $k ,] r c
                lappend orient_list [list row $r col $c orientation $o array $maj]
            }
        }
        # the array area: the lattice of R x C unit footprints; foreign shapes in it
        set bw [expr {[string trimright $maj ?] eq "h" ? $ls : $ws}]
        set bh [expr {[string trimright $maj ?] eq "h" ? $ws : $ls}]
        set area [list $x0 $y0 [expr {$x0 + ($C - 1) * $px + $bw}] [expr {$y0 + ($R - 1) * $py + $bh}]]
        foreach f $foreign {
            lassign $f bb w l why
            if {[llength [gds::isect $bb $area]]} {
                lappend foreign_in [list bbox [umbox $dbu $bb] w $w l $l why $why]
            }
        }
        set lat [dict create x0 $x0 y0 $y0 px $px py $py R $R C $C bw $bw bh $bh slots $slotbb]
        set grid [list rows $grid_rows cols $grid_cols expected [list $R $C] \
            origin [list [um $dbu $x0] [um $dbu $y0]] pitch [list [um $dbu $px] [um $dbu $py]]]
    }
    set missing [expr {[llength $units] ? [llength $missing_list] : $R * $C}]
    return [dict create grid_rows $grid_rows grid_cols $grid_cols missing $missing \
        missing_list $missing_list extra $extra_list offpitch $offpitch_list orient $orient_list \
        foreign_in $foreign_in filled $filled slot_of $slot_of maj $maj lat $lat grid $grid]
}

# (b) each metal level (Metal1 .. TopMetal2, datatypes 0 and 22, off-grid shapes by their
# bounding box) of a flattened layout in a spatial index of bin dbu: dict layer -> index.
proc geom::metal_index {flat bin} {
    variable metal_layers
    variable metal_dts
    set midx {}
    foreach ln $metal_layers {
        set keys {}
        foreach dt $metal_dts { lappend keys $ln/$dt }
        dict set midx $ln [gds::index [concat [gds::layer $flat $keys] [gds::layer_offgrid $flat $keys]] $bin]
    }
    return $midx
}

# (b) metal of any level over the units (only the index bins a unit touches are
# searched; a shared edge is not an overlap): one entry per unit and level, {row col
# layer <what> bbox overlap bbox} (um), what naming the unit's kind (channel, body).
proc geom::metal_over {units slot_of midx dbu what} {
    variable metal_layers
    variable names
    set out {}
    foreach u $units {
        lassign $u bb rects
        set sl [expr {[dict exists $slot_of $bb] ? [dict get $slot_of $bb] : {- -}}]
        foreach ln $metal_layers {
            set hit {}
            foreach m [gds::near [dict get $midx $ln] $bb] {
                foreach r $rects {
                    set i [gds::isect $r $m]
                    if {[llength $i]} { lappend hit $i }
                }
            }
            if {[llength $hit]} {
                lappend out [list row [lindex $sl 0] col [lindex $sl 1] layer [dict get $names $ln] \
                    $what [umbox $dbu $bb] overlap [umbox $dbu [gds::bbox [concat {*}$hit]]]]
            }
        }
    }
    return $out
}

# The extracted devices at each lattice slot (their lower-left corner, .ext units times f
# dbu, on the slot's bbox): dict r,c -> device indices.
proc geom::slot_devices {devs f slots} {
    set inslot {}
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set x [expr {round([dict get [lindex $devs $i] x] * $f)}]
        set y [expr {round([dict get [lindex $devs $i] y] * $f)}]
        dict for {rc bb} $slots {
            lassign $bb a b c d
            if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { dict lappend inslot $rc $i }
        }
    }
    return $inslot
}

# The check proper on a flattened layout. Returns {verdict figures detail}.
proc geom::check {flat sz} {
    variable metal_layers
    variable names
    set dbu [dict get $flat dbu_uu]            ;# um per dbu
    set grid_dbu [expr {0.005 / $dbu}]         ;# the 5 nm drawing grid in dbu
    set tol [expr {$grid_dbu / 2.0}]
    set ws [expr {[dict get $sz w] / $dbu}]
    set ls [expr {[dict get $sz l] / $dbu}]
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
        set xm [expr {($x1 + $x2) / 2.0}]; set ym [expr {($y1 + $y2) / 2.0}]
        # source/drain Activ on the left and right -> current flows along x (L along x)
        set lr [expr {[inside $activ [expr {$x1 - 0.5}] $ym] && [inside $activ [expr {$x2 + 0.5}] $ym]}]
        set tb [expr {[inside $activ $xm [expr {$y1 - 0.5}]] && [inside $activ $xm [expr {$y2 + 0.5}]]}]
        lassign [classify $bb $area $rects $lr $tb $ls $ws $tol $dbu ""] kind e
        if {$kind eq "unit"} { lappend units $e } else { lappend foreign $e }
    }

    # (a) the lattice
    set nunits [llength $units]
    set fit [fit $units $foreign $R $C $ws $ls $tol $dbu 0]
    dict with fit {}
    set detail {}
    if {$nunits == 0} {
        lappend detail grid [list error "no channel of the unit size [dict get $sz w] x [dict get $sz l] um found"]
    } else {
        lappend detail grid [concat $grid [list orientation $maj unit_devices $nunits]]
        if {[string index $maj end] eq "?"} {
            lappend detail orientation_note "unit channels have no clear source/drain Activ on either side"
        }
    }

    # (b) metal over unit channels, (c) Metal2+ over array Activ; each metal level's
    # rectangles in a spatial index of 20 um bins (only the bins a device touches are
    # searched)
    set bin [expr {int(20.0 / $dbu)}]
    set midx [metal_index $flat $bin]
    set moc [metal_over $units $slot_of $midx $dbu channel]
    set tidx [gds::index $tgo $bin]
    set m2a {}
    set tgo_missing {}
    foreach u $units {
        lassign $u bb rects
        set sl [expr {[dict exists $slot_of $bb] ? [dict get $slot_of $bb] : {- -}}]
        # ThickGateOx coverage
        set cov 0; set need 0
        foreach r $rects {
            lassign $r a b c d
            set need [expr {$need + ($c - $a) * ($d - $b)}]
            foreach t [gds::near $tidx $r] {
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
        # the Activ component holding this channel
        foreach ac $activ_comps {
            if {[llength [gds::isect [lindex $ac 0] $bb]]} {
                set ok 0
                foreach r [lindex $ac 2] { if {[llength [gds::isect $r $bb]]} { set ok 1; break } }
                if {$ok} {
                    foreach ln [lrange $metal_layers 1 end] {
                        set hit {}
                        foreach m [gds::near [dict get $midx $ln] [lindex $ac 0]] {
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

    foreach {k v} [list missing $missing_list extra $extra offpitch $offpitch \
                       foreign_channels $foreign_in orientation_mixed $orient \
                       metal_over_channel $moc metal2_over_active $m2a thickox_missing $tgo_missing] {
        if {[llength $v]} { lappend detail $k $v }
    }
    # faults: every fault counted once (a wrong lattice size counts one more); the
    # the cell's geometry row reads this figure
    set dims_bad [expr {($grid_rows != $R || $grid_cols != $C) ? 1 : 0}]
    set faults [expr {$missing + [llength $extra] + [llength $offpitch] \
        + [llength $foreign_in] + [llength $orient] + $n_moc + $n_m2a \
        + [llength $tgo_missing] + $dims_bad}]
    set figures [list faults $faults grid_rows $grid_rows grid_cols $grid_cols missing $missing \
        metal_over_channel $n_moc metal2_over_active $n_m2a \
        unit_devices $nunits extra [llength $extra] offpitch [llength $offpitch] \
        foreign_channels [llength $foreign_in] orientation_mixed [llength $orient] \
        thickox_missing [llength $tgo_missing]]
    set pass [expr {$faults == 0}]
    return [list [expr {$pass ? "pass" : "fail"}] $figures $detail $lat]
}

# ---------------------------------------------------------------- (d) common centroid
#
# Which unit each array device belongs to is read from the silicon's connectivity: Magic
# extracts the flattened GDS (own run folder <rundir>/magic, no parasitics) and the .ext
# device lines give each device's position and terminal nets. The pins come from the
# cell's declaration (geom nets: ground, mirror, cascode, reference, pairs). A unit device
# (gate on the mirror pin, one terminal on ground) is followed through its drain net to the
# cascode(s) whose source it is (gate on the cascode pin), and on from the cascode's drain:
#   to the mirror pin                                 -> the reference (diode-connected)
#   to a switch pair whose gates are a unit's pins    -> that unit
# A ring dummy has gate, source and drain on ground (D). Anything else is unidentified (?),
# with the reason: a missing pin or a broken path is a fault, never skipped.

# Magic batch script: read the GDS, flatten the top cell (top-level labels and ports kept,
# subcell labels dropped), extract connectivity only into dir.
proc geom::magic_script {gds top flat dir {flatcells {}}} {
    return [string map [list @GDS@ $gds @TOP@ $top @FLAT@ $flat @DIR@ $dir @FLATGLOB@ [hovrat::magic_flatglob $flatcells]] {
crashbackups stop
@FLATGLOB@gds read {@GDS@}
if {[lsearch [cellname list allcells] {@TOP@}] < 0} {
    puts "GEOM-ERROR: no cell @TOP@ in @GDS@"
    quit -noprompt
}
load {@TOP@}
select top cell
flatten -nolabels -dotoplabels {@FLAT@}
load {@FLAT@}
cellname delete {@TOP@}
select top cell
cd {@DIR@}
extract style ngspice()
extract no capacitance
extract no coupling
extract no resistance
extract no length
extract all
puts "GEOM-EXTRACT-DONE"
quit -noprompt
}]
}

# Read a Magic .ext file: dict
#   unit_um  um per .ext coordinate unit (from the `scale` line: lscale in centimicrons)
#   ports    port (pin) names
#   devices  list of dicts {model x y gate terms line}: (x, y) the lower-left corner of the
#            gate area in .ext units, gate and terms (source/drain, Magic's order) net names
proc geom::read_ext {path} {
    if {![file readable $path]} { error "missing file: $path (Magic wrote no extraction)" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set n 0
    set unit {}
    set ports {}
    set devs {}
    foreach line $lines {
        incr n
        set tok [regexp -all -inline {"[^"]*"|\S+} $line]
        switch -- [lindex $tok 0] {
            scale {
                set ls [lindex $tok 3]
                if {![string is double -strict $ls] || $ls <= 0} { error "$path:$n: bad scale line: $line" }
                set unit [expr {$ls * 0.01}]
            }
            port { lappend ports [string trim [lindex $tok 1] \"] }
            device {
                # device <class> <model> llx lly urx ury <params> "sub" "gate" p a "t1" p a ...
                lassign [lrange $tok 2 4] model x y
                if {![string is integer -strict $x] || ![string is integer -strict $y]} {
                    error "$path:$n: device line without a position: $line"
                }
                set j 7
                while {$j < [llength $tok] && [string index [lindex $tok $j] 0] ne "\""} { incr j }
                set nets {}
                for {incr j} {$j < [llength $tok]} {incr j 3} {
                    set nm [lindex $tok $j]
                    if {[string index $nm 0] ne "\""} { error "$path:$n: cannot read the terminals of: $line" }
                    lappend nets [string trim $nm \"]
                }
                if {[llength $nets] < 3} { error "$path:$n: device with [llength $nets] terminals: $line" }
                lappend devs [dict create model $model x $x y $y gate [lindex $nets 0] \
                    terms [lrange $nets 1 end] line $n]
            }
        }
    }
    if {$unit eq ""} { error "$path: no scale line (not a Magic .ext file?)" }
    return [dict create unit_um $unit ports $ports devices $devs]
}

# The unit of device i: {role why} with role D, a unit name or ? (why says what broke).
# nets: the cell's geom nets {ground G mirror M cascode C reference R pairs {U {p q} ..}}.
proc geom::unit_of {devs i ports nets} {
    set gnd [dict get $nets ground]; set mir [dict get $nets mirror]; set cas [dict get $nets cascode]
    foreach p [list $gnd $mir $cas] {
        if {$p ni $ports} { return [list ? "no pin $p in the extraction"] }
    }
    set d [lindex $devs $i]
    set g [dict get $d gate]
    set terms [dict get $d terms]
    if {$g eq $gnd && [lsort -unique $terms] eq $gnd} { return {D {}} }
    if {$g ne $mir} { return [list ? "gate on $g, not on the pin $mir"] }
    set drain [lsearch -all -inline -not -exact $terms $gnd]
    if {[llength $terms] != 2 || [llength $drain] != 1} {
        return [list ? "terminals {$terms}: want one on $gnd and one drain"]
    }
    set n [lindex $drain 0]
    # cascodes: the other devices on the drain net (the unit's other halves share it)
    set cs {}
    set ncas 0
    for {set k 0} {$k < [llength $devs]} {incr k} {
        if {$k == $i} continue
        set e [lindex $devs $k]
        if {[dict get $e gate] eq $mir || $n ni [dict get $e terms]} continue
        if {[dict get $e gate] ne $cas} {
            return [list ? "device at [dict get $e x],[dict get $e y] on drain net $n has its gate on [dict get $e gate], not on the pin $cas"]
        }
        set other [lsearch -all -inline -not -exact [dict get $e terms] $n]
        if {[llength $other] != 1} { return [list ? "cascode on $n has terminals {[dict get $e terms]}"] }
        lappend cs [lindex $other 0]
        incr ncas
    }
    if {!$ncas} { return [list ? "drain net $n reaches no cascode"] }
    set cs [lsort -unique $cs]
    if {$cs eq $mir} { return [list [dict get $nets reference] {}] }
    if {$mir in $cs} { return [list ? "the cascodes of $n end on $mir and on {$cs}"] }
    # switches: devices on a cascode drain, other than cascodes and unit devices
    set gates {}
    foreach e $devs {
        if {[dict get $e gate] in [list $cas $mir]} continue
        foreach t [dict get $e terms] { if {$t in $cs} { lappend gates [dict get $e gate]; break } }
    }
    set gates [lsort -unique $gates]
    dict for {u pair} [dict get $nets pairs] {
        if {$gates eq [lsort $pair]} {
            foreach p $pair {
                if {$p ni $ports} { return [list ? "switch gate $p is not a pin"] }
            }
            return [list $u {}]
        }
    }
    return [list ? "the switches on {$cs} have gates {$gates}, want the pins of a unit: [dict get $nets pairs]"]
}

# The common-centroid check. lat: the lattice from geom::check (dbu); sz: the array
# {ring rows cols ..}; ext: geom::read_ext; placement: rows of unit names, top active row
# first; nets: the cell's geom nets (geom::unit_of). Unit centroids are the means of
# the channel centres (from the GDS) of the slot devices the extraction assigns to the
# unit; the array centre is the centre of the (rows+2 ring) x (cols+2 ring) lattice.
# Returns {figures detail}; figures:
#   centroid_checked    1
#   centroid_offset_max largest |dx| or |dy| of a unit centroid from the array centre (m)
#   centroid_spread     largest |dx| or |dy| between two unit centroids (m)
#                       (both -1 when no device lattice was found: no centroid to give)
#   centroid_faults     units whose centroid is off the centre by more than tol (half the
#                       5 nm grid) or that have no or not all of their devices; when none
#                       is, 1 if the spread exceeds tol
#   placement_mismatch  lattice slots whose extracted role differs from the placement
#                       (D in the ring; unidentified devices included)
#   units_unidentified  slot devices whose unit could not be traced (also in the above)
proc geom::centroid {lat sz placement ext dbu nets} {
    set tol [expr {0.0025 / $dbu}]
    set ring [dict get $sz ring]
    set rows [dict get $sz rows]; set cols [dict get $sz cols]
    set units {}
    set want_n {}
    foreach prow $placement { foreach k $prow { dict incr want_n $k } }
    set units [lsort [dict keys $want_n]]
    set detail [list placement $placement tol_um 0.0025]
    if {![dict size $lat]} {
        return [list [list centroid_checked 1 centroid_offset_max -1 centroid_spread -1 \
            centroid_faults [llength $units] placement_mismatch 0 units_unidentified 0] \
            [concat $detail [list centroid_error "no device lattice found"]]]
    }
    set R [dict get $lat R]; set C [dict get $lat C]
    set slots [dict get $lat slots]
    set f [expr {[dict get $ext unit_um] / $dbu}]     ;# dbu per .ext unit
    set devs [dict get $ext devices]
    set ports [dict get $ext ports]
    # the array centre from the lattice (channel centres: all unit channels are one size)
    set bb0 [lindex [dict values $slots] 0]
    set cw [expr {[lindex $bb0 2] - [lindex $bb0 0]}]; set ch [expr {[lindex $bb0 3] - [lindex $bb0 1]}]
    set xc [expr {[dict get $lat x0] + ($C - 1) * [dict get $lat px] / 2.0 + $cw / 2.0}]
    set yc [expr {[dict get $lat y0] + ($R - 1) * [dict get $lat py] / 2.0 + $ch / 2.0}]
    # devices into slots
    set inslot [slot_devices $devs $f $slots]
    set roles {}; set why {}
    dict for {rc bb} $slots {
        set ids [expr {[dict exists $inslot $rc] ? [dict get $inslot $rc] : {}}]
        if {[llength $ids] != 1} {
            dict set roles $rc ?
            dict set why $rc "[llength $ids] extracted devices at this channel"
            continue
        }
        lassign [unit_of $devs [lindex $ids 0] $ports $nets] role w
        dict set roles $rc $role
        if {$role eq "?"} { dict set why $rc $w }
    }
    # expected roles and the role matrix (top row first, - for an empty slot)
    set mism {}; set unid {}; set matrix {}
    for {set r [expr {$R - 1}]} {$r >= 0} {incr r -1} {
        set mrow {}
        for {set c 0} {$c < $C} {incr c} {
            set ar [expr {$ring + $rows - 1 - $r}]; set ac [expr {$c - $ring}]
            set want [expr {$ar < 0 || $ar >= $rows || $ac < 0 || $ac >= $cols ? "D" : [lindex $placement $ar $ac]}]
            if {![dict exists $roles $r,$c]} { lappend mrow -; continue }
            set got [dict get $roles $r,$c]
            lappend mrow $got
            if {$got ne $want} {
                set bb [dict get $slots $r,$c]
                set e [list row $r col $c want $want got $got \
                    x [um $dbu [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]] \
                    y [um $dbu [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]]
                if {$got eq "?"} { lappend e why [dict get $why $r,$c]; lappend unid $e }
                lappend mism $e
            }
        }
        lappend matrix $mrow
    }
    # centroids
    set cen {}; set nbad 0; set offmax 0.0; set have {}
    foreach u $units {
        set sx 0.0; set sy 0.0; set n 0
        dict for {rc role} $roles {
            if {$role ne $u} continue
            set bb [dict get $slots $rc]
            set sx [expr {$sx + ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
            set sy [expr {$sy + ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
            incr n
        }
        set e [list devices $n expected [dict get $want_n $u]]
        set bad [expr {$n != [dict get $want_n $u]}]
        if {$n} {
            set dx [expr {$sx / $n - $xc}]; set dy [expr {$sy / $n - $yc}]
            set off [expr {max(abs($dx), abs($dy))}]
            if {$off > $offmax} { set offmax $off }
            if {$off > $tol} { set bad 1 }
            lappend e x [um $dbu [expr {$sx / $n}]] y [um $dbu [expr {$sy / $n}]] \
                dx [um $dbu $dx] dy [um $dbu $dy]
            dict set have $u [list $dx $dy]
        }
        lappend e ok [expr {!$bad}]
        incr nbad $bad
        lappend cen $u $e
    }
    set spread 0.0
    foreach u [dict keys $have] {
        foreach v [dict keys $have] {
            lassign [dict get $have $u] ux uy; lassign [dict get $have $v] vx vy
            set s [expr {max(abs($ux - $vx), abs($uy - $vy))}]
            if {$s > $spread} { set spread $s }
        }
    }
    set cfaults [expr {$nbad ? $nbad : ($spread > $tol ? 1 : 0)}]
    lappend detail centre [list x [um $dbu $xc] y [um $dbu $yc]] centroids $cen roles $matrix
    if {[llength $mism]} { lappend detail placement_mismatch $mism }
    if {[llength $unid]} { lappend detail units_unidentified $unid }
    set figures [list centroid_checked 1 centroid_offset_max [si $dbu $offmax] \
        centroid_spread [si $dbu $spread] centroid_faults $cfaults \
        placement_mismatch [llength $mism] units_unidentified [llength $unid]]
    return [list $figures $detail]
}

# Magic extraction of the GDS in <dir>; returns the geom::read_ext dict. flatcells: the
# cells Magic flattens as it reads (hovrat::flat_on_read: a resistor array's generator
# cells, so that Magic sees its resistors).
proc geom::extract {gdsf top dir {flatcells {}}} {
    file delete -force $dir
    file mkdir $dir
    set flat ${top}_geomflat
    # staged like the R+C extraction (hovrat::magic_batch): the GDS as layout.gds
    set log [file join $dir magic.log]
    set rc [hovrat::magic_batch $dir [magic_script layout.gds $top $flat . $flatcells] \
        [list layout.gds [file normalize $gdsf]]]
    set fh [open $log]; set txt [read $fh]; close $fh
    if {[regexp {GEOM-ERROR: ([^\n]*)} $txt -> m]} { error "magic: [string map [list layout.gds $gdsf] $m] (see $log)" }
    if {![string match *GEOM-EXTRACT-DONE* $txt]} { error "magic did not finish (exit $rc); see $log" }
    return [read_ext [file join $dir $flat.ext]]
}

# The array of a cell: {w l rows cols ring placement} from its sizing dict, under the
# sizing keys the cell declares (cell.tcl geom sizing).
proc geom::array_of {decl sz} {
    set f [file join [dict get $decl dir] cell.tcl]
    if {![dict exists $decl geom sizing] || ![dict exists $decl geom nets]} {
        error "bad input: $f declares no geom sizing and nets"
    }
    set arr {}
    dict for {k key} [dict get $decl geom sizing] {
        if {![dict exists $sz $key]} { error "$f: geom sizing $k: the sizing has no key '$key'" }
        dict set arr $k [dict get $sz $key]
    }
    foreach k {w l rows cols ring placement} {
        if {![dict exists $arr $k]} { error "$f: geom sizing names no '$k'" }
    }
    return $arr
}

# The placement the layout must follow, for both kinds: the sizing's (arr placement), rows
# x cols of the array (arr). A planted placement variant is a patch on a copy of the
# sizing, checked by that copy's geomcheck (tests/plant_layout.tcl). docentroid 0
# (-nocentroid, the synthetic layouts without nets): "", refused where the run folder is
# one the flow writes, named after a declared variant (part: the part it would skip).
proc geom::placement_of {decl variant arr docentroid part} {
    set vfile [dict get $decl file]
    if {!$docentroid} {
        if {$variant in [dict get $decl variants]} {
            error "-nocentroid given for the layout variant $variant: the $part part of a\
                   variant of $vfile is never skipped"
        }
        return ""
    }
    set placement [dict get $arr placement]
    if {[llength $placement] != [dict get $arr rows]
        || [lsort -unique [lmap row $placement {llength $row}]] ne [dict get $arr cols]} {
        error "[file join [dict get $decl dir] sizing.tcl]: placement {$placement} is not\
               [dict get $arr rows] rows of [dict get $arr cols]"
    }
    return $placement
}

# The MOS check of a cell (geom kind mos): {figures detail top}; docentroid 0 skips (d),
# recorded as centroid_checked 0.
proc geom::mos_run {decl gdsf rundir variant docentroid} {
    set cell [dict get $decl name]
    set sz [array_of $decl [hovrat::cell_sizing $cell]]
    set placement [placement_of $decl $variant $sz $docentroid centroid]
    set lib [gds::read $gdsf]
    set top [gds::topcell $lib $cell]
    set flat [gds::flatten $lib $top]
    lassign [check $flat $sz] verdict figures detail lat
    if {$docentroid} {
        set ext [extract $gdsf $top [file join $rundir magic]]
        lassign [centroid $lat $sz $placement $ext [dict get $flat dbu_uu] [dict get $decl geom nets]] cfig cdet
        set figures [concat $figures $cfig]
        lappend detail centroid $cdet
        dict set figures faults [expr {[dict get $figures faults] + [dict get $cfig centroid_faults] \
            + [dict get $cfig placement_mismatch]}]
    } else {
        dict set figures centroid_checked 0
        lappend detail centroid {skipped {-nocentroid given}}
    }
    return [list $figures $detail $top]
}

# ================================================================ resistor arrays
#
# geom kind resistor (cells/<cell>/cell.tcl): an array of unit resistor bodies (rppd) on
# one lattice of rows x (cols + 2 ends) slots, the end columns dummies. Declaration:
#   sizing  the sizing-dict keys of the unit body W (across the current) and L (along
#           it), rows, cols (the active columns), ends (dummy columns at each end) and
#           the placement (rows of role names, top row first; the end columns not in it);
#           optional: chains (role -> one chain of places, or a list of chains: the
#           series chains each role is wired as, each chain a list of places {row col})
#   nets    {roles {role {pins} ..}}: the pins the series chains of a role end on; D is the
#           dummies' role (both terminals on its pin)
#   mirror  vertical: the placement is mirror-symmetric about the lattice's vertical
#           centre line (the only axis supported)
#
#  (a) grid    a body is PolyRes 128/0 covered by pSD 14/0 and SalBlock 28/0 (the kit's
#              LVS rppd_res without EXTBlock 111/0, which Magic may carry only as a mask
#              hint; Magic draws no GatPoly under the body: the kit's generator output);
#              its length L runs along the current, between the two heads (GatPoly 5/0
#              just outside the body's ends; a body with no clear heads takes the
#              orientation its size suggests). Every body of the unit size (within half
#              the 5 nm grid) sits on one lattice of rows x (cols + 2 ends) slots at a
#              uniform pitch, every slot filled once, one orientation, none off the
#              lattice; any other PolyRes shape (other size, not a rectangle, not rppd)
#              inside the array area is a foreign body.
#  (b) metal   no metal of any level (Metal1 .. TopMetal2, datatypes 0 and 22) overlaps a
#              unit body (a shared edge is not an overlap).
#  (c) roles   Magic extracts the GDS (connectivity only, into <rundir>/magic), flattening
#              the resistors' cells as it reads (hovrat::flat_on_read, as the R+C
#              extraction does: Magic makes a resistor only where its marker and EXTBlock
#              share a cell; a layout without EXTBlock leaves every body unidentified);
#              every rppd device's two terminals are read from the .ext. The pin nets cut the devices into
#              connected components (through their other nets); a component's role is
#              the role whose pins are exactly the pins it touches. The role matrix must
#              equal the placement with D in the end columns (placement_mismatch;
#              units_unidentified: no or several devices at a body, or a component whose
#              pins are no role's). Structure: every component of a two-pin role must be
#              one series chain from one pin to the other, every dummy (one-pin role) must
#              have both terminals on its pin, and when the declaration maps chains, each
#              role's chain count and lengths must equal them (structure_faults).
#  (d) mirror and centroids  every slot pair mirrored about the vertical centre line that
#              holds two identified bodies holds one role (asymmetric_pairs; an empty or
#              unidentified slot is counted above). Every role of the placement: its
#              device count as placed, its centroid (mean of body centres) on the axis in
#              x within half the 5 nm grid, and the x centroids of all roles within that
#              of each other (one fault when no role is off by itself); its y offset from
#              the lattice's middle is a figure and a fault only beyond
#                  py / (2 n) + half the grid      (n the role's units, py the row pitch):
#              the rows' positions are half-integer (even row count) or integer (odd)
#              multiples of py from the middle, so n units' mean is a multiple of
#              py / (2 n); an odd n in an even row count cannot do better than py / (2 n)
#              (units split as evenly as they can be: 15 units in 2 rows sit py / 30
#              off), and any one unit more in a row moves the mean by py / n.
#  (e) end dummies  every end-column slot holds a body of role D: a missing body is
#              counted in missing, another role in placement_mismatch; dummies_missing
#              gives their number (a part of those, not counted twice).
# Figures (lengths in metres): faults grid_rows grid_cols missing metal_over_body
#   unit_bodies extra offpitch foreign_bodies orientation_mixed centroid_checked
#   placement_mismatch units_unidentified dummies_missing structure_faults
#   asymmetric_pairs centroid_offset_max (largest |x offset| from the axis)
#   centroid_spread (largest x difference of two roles) centroid_y_offset_max (largest
#   |y offset|) centroid_y_offset_<role> (signed, each role of the placement)
#   centroid_faults; faults = the grid's faults + placement_mismatch + structure_faults +
#   asymmetric_pairs + centroid_faults (each fault once; a wrong lattice size one more);
#   the cell's geometry row reads faults. The grid's faults: missing, extra, offpitch,
#   foreign_bodies, orientation_mixed and the bodies with metal over them.
#   The offsets are -1 where there is nothing to measure (no lattice, no unit of a role).
# Detail (um; slot row 0 = lowest y, col 0 = lowest x): grid {rows cols expected origin
#   pitch orientation unit_bodies}, every fault's position (missing extra offpitch
#   foreign_bodies orientation_mixed metal_over_body), roles {placement tol_um centre
#   centroids {role {devices expected y_bound_um x y dx dy ok} ..} roles (the extracted
#   role matrix, top row first, - an empty slot, ? unidentified) chains (role -> the
#   lengths of its chains) devices (rppd devices extracted) and the lists
#   placement_mismatch units_unidentified (each with why) dummies_missing structure
#   asymmetric_pairs pins_missing}.
# -nocentroid skips (c) - (e) as for the mos kind (synthetic layouts without nets; refused
# for a declared variant), recorded as centroid_checked 0 and detail roles {skipped ..}.

# The kind of check a cell declares (cell.tcl geom kind): mos (the default) or resistor.
proc geom::kind_of {decl} {
    if {![dict exists $decl geom kind]} { return mos }
    set k [dict get $decl geom kind]
    if {$k ni {mos resistor}} { error "[dict get $decl file]: geom kind '$k' is not mos or resistor" }
    return $k
}

# The resistor array of a cell: {w l rows cols ends placement ?chains? roles mirror} from
# its sizing dict and declaration (cell.tcl geom); errors name cell.tcl.
proc geom::res_array_of {decl sz} {
    set f [dict get $decl file]
    foreach k {sizing nets mirror} {
        if {![dict exists $decl geom $k]} { error "bad input: $f: geom kind resistor declares no $k" }
    }
    set arr {}
    dict for {k key} [dict get $decl geom sizing] {
        if {![dict exists $sz $key]} { error "$f: geom sizing $k: the sizing has no key '$key'" }
        dict set arr $k [dict get $sz $key]
    }
    foreach k {w l rows cols ends placement} {
        if {![dict exists $arr $k]} { error "$f: geom sizing names no '$k'" }
    }
    foreach k {w l} {
        if {![string is double -strict [dict get $arr $k]] || [dict get $arr $k] <= 0} {
            error "$f: geom sizing $k: '[dict get $arr $k]' is not a length in um"
        }
    }
    foreach {k min} {rows 1 cols 1 ends 0} {
        if {![string is integer -strict [dict get $arr $k]] || [dict get $arr $k] < $min} {
            error "$f: geom sizing $k: '[dict get $arr $k]' is not a count >= $min"
        }
    }
    set nets [dict get $decl geom nets]
    if {![dict exists $nets roles] || ![llength [dict get $nets roles]] || [llength [dict get $nets roles]] % 2} {
        error "$f: geom nets: no roles {role {pins} ..}"
    }
    set roles [dict get $nets roles]
    dict for {r pins} $roles {
        if {![llength $pins] || [llength $pins] > 2} { error "$f: geom nets roles: role $r needs one or two pins, got {$pins}" }
        foreach p $pins {
            if {$p ni [dict get $decl pins]} { error "$f: geom nets roles: pin $p of role $r is not a pin of the cell" }
        }
    }
    if {[dict get $arr ends] > 0 && ![dict exists $roles D]} { error "$f: geom nets roles: no role D for the end dummies" }
    dict set arr roles $roles
    set m [dict get $decl geom mirror]
    if {$m ne "vertical"} { error "$f: geom mirror '$m' is not supported (vertical)" }
    dict set arr mirror $m
    return $arr
}

# Is the point (x, y) inside a rectangle of the spatial index idx (gds::index)?
proc geom::inside_idx {idx x y} {
    set p [expr {int(floor($x))}]; set q [expr {int(floor($y))}]
    return [inside [gds::near $idx [list $p $q [expr {$p + 1}] [expr {$q + 1}]]] $x $y]
}

# (a) and (b) on a flattened layout. Returns {verdict figures detail lat}; lat: the
# lattice (dbu) {x0 y0 px py R C slots {r,c -> bbox}}, {} when no unit body was found.
proc geom::res_check {flat arr} {
    set dbu [dict get $flat dbu_uu]
    set grid_dbu [expr {0.005 / $dbu}]
    set tol [expr {$grid_dbu / 2.0}]
    set ws [expr {[dict get $arr w] / $dbu}]
    set ls [expr {[dict get $arr l] / $dbu}]
    set R [dict get $arr rows]
    set C [expr {[dict get $arr cols] + 2 * [dict get $arr ends]}]
    set bin [expr {int(20.0 / $dbu)}]

    set pres [gds::union [gds::layer $flat 128/0]]
    set cover [gds::and [gds::layer $flat 14/0] [gds::layer $flat 28/0]]
    set cidx [gds::index $cover $bin]
    set pidx [gds::index [gds::layer $flat 5/0] $bin]
    set units {}; set foreign {}
    foreach b [gds::components $pres] {
        lassign $b bb area rects
        lassign $bb x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]; set ym [expr {($y1 + $y2) / 2.0}]
        # pSD and SalBlock over the whole body (cover is disjoint, body rects too)
        set cov 0
        foreach r $rects {
            foreach s [gds::near $cidx $r] {
                set i [gds::isect $r $s]
                if {[llength $i]} { lassign $i a b c d; incr cov [expr {($c - $a) * ($d - $b)}] }
            }
        }
        # heads below and above -> current along y (L = dy); left and right -> along x
        set tb [expr {[inside_idx $pidx $xm [expr {$y1 - 0.5}]] && [inside_idx $pidx $xm [expr {$y2 + 0.5}]]}]
        set lr [expr {[inside_idx $pidx [expr {$x1 - 0.5}] $ym] && [inside_idx $pidx [expr {$x2 + 0.5}] $ym]}]
        set notwhy [expr {$cov != $area ? "not rppd (pSD and SalBlock do not cover it)" : ""}]
        lassign [classify $bb $area $rects $lr $tb $ls $ws $tol $dbu $notwhy] kind e
        if {$kind eq "unit"} { lappend units $e } else { lappend foreign $e }
    }

    # (a) the lattice (one orientation: a body without clear heads counts as its size's)
    set nunits [llength $units]
    set fit [fit $units $foreign $R $C $ws $ls $tol $dbu 1]
    dict with fit {}
    set detail {}
    if {$nunits == 0} {
        lappend detail grid [list error "no rppd body of the unit size [dict get $arr w] x [dict get $arr l] um found"]
    } else {
        lappend detail grid [concat $grid [list \
            orientation [expr {$maj eq "v" ? "vertical (L along y)" : "horizontal (L along x)"}] \
            unit_bodies $nunits]]
        set nq [llength [lsearch -all -exact [lmap o [dict values $filled] {string index $o end}] ?]]
        if {$nq} {
            lappend detail orientation_note "$nq bodies have no heads at both ends: orientation from their size"
        }
    }

    # (b) metal over the unit bodies: each level in a 20 um spatial index
    set mob [metal_over $units $slot_of [metal_index $flat $bin] $dbu body]
    set n_mob [llength [lsort -unique [lmap f $mob {dict get $f body}]]]

    foreach {k v} [list missing $missing_list extra $extra offpitch $offpitch \
                       foreign_bodies $foreign_in orientation_mixed $orient metal_over_body $mob] {
        if {[llength $v]} { lappend detail $k $v }
    }
    set dims_bad [expr {($grid_rows != $R || $grid_cols != $C) ? 1 : 0}]
    set faults [expr {$missing + [llength $extra] + [llength $offpitch] \
        + [llength $foreign_in] + [llength $orient] + $n_mob + $dims_bad}]
    set figures [list faults $faults grid_rows $grid_rows grid_cols $grid_cols missing $missing \
        metal_over_body $n_mob unit_bodies $nunits extra [llength $extra] \
        offpitch [llength $offpitch] foreign_bodies [llength $foreign_in] \
        orientation_mixed [llength $orient]]
    return [list [expr {$faults == 0 ? "pass" : "fail"}] $figures $detail $lat]
}

# ---------------------------------------------------------------- (c) - (e) on the nets
# lat: from geom::res_check; arr: geom::res_array_of; placement: rows of roles, top row
# first; ext: geom::read_ext (resistor devices: model rppd, gate = Magic's body node,
# terms = the two terminals); dbu: um per dbu. Returns {figures detail}.
proc geom::res_roles {lat arr placement ext dbu} {
    set tol [expr {0.0025 / $dbu}]
    set roles [dict get $arr roles]
    set ends [dict get $arr ends]; set rows [dict get $arr rows]; set cols [dict get $arr cols]
    set want_n {}
    foreach prow $placement { foreach k $prow { dict incr want_n $k } }
    set proles [lsort [dict keys $want_n]]
    set detail [list placement $placement tol_um 0.0025]
    set yfig {}
    foreach r $proles { lappend yfig centroid_y_offset_$r -1 }
    if {![dict size $lat]} {
        return [list [concat [list centroid_checked 1 placement_mismatch 0 units_unidentified 0 \
            dummies_missing [expr {$rows * 2 * $ends}] structure_faults 0 asymmetric_pairs 0 \
            centroid_offset_max -1 centroid_spread -1 centroid_y_offset_max -1] $yfig \
            [list centroid_faults [llength $proles]]] \
            [concat $detail [list centroid_error "no body lattice found"]]]
    }
    set R [dict get $lat R]; set C [dict get $lat C]
    set slots [dict get $lat slots]
    set f [expr {[dict get $ext unit_um] / $dbu}]
    set ports [dict get $ext ports]
    set devs {}
    foreach d [dict get $ext devices] {
        if {[dict get $d model] eq "rppd" && [llength [dict get $d terms]] == 2} { lappend devs $d }
    }
    set pins [lsort -unique [concat {*}[dict values $roles]]]
    set nopin {}
    foreach p $pins { if {$p ni $ports} { lappend nopin $p } }
    if {[llength $nopin]} { lappend detail pins_missing $nopin }

    # connected components through the non-pin nets
    set n [llength $devs]
    for {set i 0} {$i < $n} {incr i} { set uf($i) $i }
    set on {}
    for {set i 0} {$i < $n} {incr i} {
        foreach t [lsort -unique [dict get [lindex $devs $i] terms]] {
            if {$t ni $ports} { dict lappend on $t $i }
        }
    }
    dict for {net ids} $on {
        set a [gds::_find uf [lindex $ids 0]]
        foreach j [lrange $ids 1 end] {
            set b [gds::_find uf $j]
            if {$a != $b} { set uf($b) $a }
        }
    }
    set comps {}
    for {set i 0} {$i < $n} {incr i} { dict lappend comps [gds::_find uf $i] $i }
    set role_of {}; set why_of {}; set byrole {}
    dict for {k ids} $comps {
        set touched {}
        foreach i $ids { foreach t [dict get [lindex $devs $i] terms] { if {$t in $ports} { lappend touched $t } } }
        set touched [lsort -unique $touched]
        set role ?
        dict for {r rp} $roles { if {[lsort -unique $rp] eq $touched} { set role $r; break } }
        foreach i $ids {
            dict set role_of $i $role
            if {$role eq "?"} {
                dict set why_of $i "its chain of [llength $ids] touches the pins {$touched}: no role's pins[expr {[llength $nopin] ? " (no pin [join $nopin {, }] in the extraction)" : ""}]"
            }
        }
        if {$role ne "?"} { dict lappend byrole $role $ids }
    }

    # structure: two-pin roles are series chains pin to pin; one-pin roles single devices
    set sfaults {}; set chains {}
    dict for {r comps_r} $byrole {
        set rp [dict get $roles $r]
        set lens {}
        foreach ids $comps_r {
            if {[llength $rp] == 1} {
                foreach i $ids {
                    set d [lindex $devs $i]
                    if {[lsort -unique [dict get $d terms]] ne $rp} {
                        lappend sfaults [list role $r x [dict get $d x] y [dict get $d y] why "terminals {[dict get $d terms]}, want both on $rp"]
                    }
                }
                continue
            }
            set len [chain_length $devs $ids [lindex $rp 0] [lindex $rp 1]]
            if {$len < 0} {
                lappend sfaults [list role $r devices [llength $ids] why "not one series chain from [lindex $rp 0] to [lindex $rp 1]"]
            }
            lappend lens [llength $ids]
        }
        if {[llength $rp] == 2} {
            dict set chains $r [lsort -integer $lens]
            if {[dict exists $arr chains $r]} {
                set wc [dict get $arr chains $r]
                set want [expr {[llength [lindex $wc 0 0]] == 2 ? [lsort -integer [lmap s $wc {llength $s}]] : [list [llength $wc]]}]
                if {[lsort -integer $lens] ne $want} {
                    lappend sfaults [list role $r chains [lsort -integer $lens] want $want why "chain lengths differ from the sizing's chains"]
                }
            }
        }
    }
    if {[dict exists $arr chains]} {
        dict for {r wc} [dict get $arr chains] {
            if {![dict exists $byrole $r]} { lappend sfaults [list role $r chains {} why "no chain of this role found"] }
        }
    }

    # devices into slots (their lower-left corner on the body)
    set inslot [slot_devices $devs $f $slots]

    set srole {}; set why {}
    dict for {rc bb} $slots {
        set ids [expr {[dict exists $inslot $rc] ? [dict get $inslot $rc] : {}}]
        if {[llength $ids] != 1} {
            dict set srole $rc ?
            dict set why $rc "[llength $ids] extracted rppd devices at this body"
            continue
        }
        set i [lindex $ids 0]
        dict set srole $rc [dict get $role_of $i]
        if {[dict get $role_of $i] eq "?"} { dict set why $rc [dict get $why_of $i] }
    }
    # the role matrix against the placement (top row first; - an empty slot)
    set mism {}; set unid {}; set matrix {}; set dmiss {}
    for {set r [expr {$R - 1}]} {$r >= 0} {incr r -1} {
        set mrow {}
        for {set c 0} {$c < $C} {incr c} {
            set ar [expr {$R - 1 - $r}]; set ac [expr {$c - $ends}]
            set want [expr {$ac < 0 || $ac >= $cols ? "D" : [lindex $placement $ar $ac]}]
            set got [expr {[dict exists $srole $r,$c] ? [dict get $srole $r,$c] : "-"}]
            lappend mrow $got
            if {$want eq "D" && $got ne "D"} { lappend dmiss [list row $r col $c got $got] }
            if {$got eq "-" || $got eq $want} continue
            set bb [dict get $slots $r,$c]
            set e [list row $r col $c want $want got $got \
                x [um $dbu [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]] \
                y [um $dbu [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]]
            if {$got eq "?"} { lappend e why [dict get $why $r,$c]; lappend unid $e }
            lappend mism $e
        }
        lappend matrix $mrow
    }
    # mirror pairs about the vertical centre line
    set asym {}
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C - 1 - $c} {incr c} {
            set m [expr {$C - 1 - $c}]
            if {![dict exists $srole $r,$c] || ![dict exists $srole $r,$m]} continue
            set a [dict get $srole $r,$c]; set b [dict get $srole $r,$m]
            if {$a eq "?" || $b eq "?" || $a eq $b} continue
            lappend asym [list row $r cols [list $c $m] roles [list $a $b]]
        }
    }
    # centroids of the placement's roles (slot body centres)
    set xc [expr {[dict get $lat x0] + ($C - 1) * [dict get $lat px] / 2.0 + [dict get $lat bw] / 2.0}]
    set yc [expr {[dict get $lat y0] + ($R - 1) * [dict get $lat py] / 2.0 + [dict get $lat bh] / 2.0}]
    set py [dict get $lat py]
    set cen {}; set nbad 0; set offmax 0.0; set yoffmax 0.0; set have {}; set yfig {}
    foreach u $proles {
        set sx 0.0; set sy 0.0; set k 0
        dict for {rc role} $srole {
            if {$role ne $u} continue
            set bb [dict get $slots $rc]
            set sx [expr {$sx + ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
            set sy [expr {$sy + ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
            incr k
        }
        set nw [dict get $want_n $u]
        set ybound [expr {$py / (2.0 * $nw) + $tol}]
        set e [list devices $k expected $nw y_bound_um [um $dbu $ybound]]
        set bad [expr {$k != $nw}]
        if {$k} {
            set dx [expr {$sx / $k - $xc}]; set dy [expr {$sy / $k - $yc}]
            if {abs($dx) > $offmax} { set offmax [expr {abs($dx)}] }
            if {abs($dy) > $yoffmax} { set yoffmax [expr {abs($dy)}] }
            if {abs($dx) > $tol || abs($dy) > $ybound} { set bad 1 }
            lappend e x [um $dbu [expr {$sx / $k}]] y [um $dbu [expr {$sy / $k}]] \
                dx [um $dbu $dx] dy [um $dbu $dy]
            dict set have $u $dx
            lappend yfig centroid_y_offset_$u [si $dbu $dy]
        } else {
            lappend yfig centroid_y_offset_$u -1
        }
        lappend e ok [expr {!$bad}]
        incr nbad $bad
        lappend cen $u $e
    }
    set spread 0.0
    foreach u [dict keys $have] {
        foreach v [dict keys $have] {
            set s [expr {abs([dict get $have $u] - [dict get $have $v])}]
            if {$s > $spread} { set spread $s }
        }
    }
    set cfaults [expr {$nbad ? $nbad : ($spread > $tol ? 1 : 0)}]
    lappend detail centre [list x [um $dbu $xc] y [um $dbu $yc]] centroids $cen roles $matrix \
        chains $chains devices [llength $devs]
    foreach {k v} [list placement_mismatch $mism units_unidentified $unid dummies_missing $dmiss \
                       structure $sfaults asymmetric_pairs $asym] {
        if {[llength $v]} { lappend detail $k $v }
    }
    set figures [concat [list centroid_checked 1 placement_mismatch [llength $mism] \
        units_unidentified [llength $unid] dummies_missing [llength $dmiss] \
        structure_faults [llength $sfaults] asymmetric_pairs [llength $asym] \
        centroid_offset_max [si $dbu $offmax] centroid_spread [si $dbu $spread] \
        centroid_y_offset_max [si $dbu $yoffmax]] $yfig [list centroid_faults $cfaults]]
    return [list $figures $detail]
}

# The number of devices of one series chain from pin a to pin b through the devices ids
# (each inner net shared by exactly two of them), or -1 when they are not one such chain.
proc geom::chain_length {devs ids a b} {
    set on {}
    foreach i $ids {
        foreach t [dict get [lindex $devs $i] terms] { dict lappend on $t $i }
    }
    if {![dict exists $on $a] || [llength [dict get $on $a]] != 1} { return -1 }
    if {![dict exists $on $b] || [llength [dict get $on $b]] != 1} { return -1 }
    set i [lindex [dict get $on $a] 0]
    set net $a
    set seen {}
    while 1 {
        if {[dict exists $seen $i]} { return -1 }
        dict set seen $i 1
        set t [dict get [lindex $devs $i] terms]
        set k [lsearch -exact $t $net]
        set net [lindex $t [expr {1 - $k}]]
        if {$net eq $b} break
        if {$net eq $a} { return -1 }
        set nx [lsearch -all -inline -not -exact [dict get $on $net] $i]
        if {[llength [dict get $on $net]] != 2 || [llength $nx] != 1} { return -1 }
        set i [lindex $nx 0]
    }
    if {[dict size $seen] != [llength $ids]} { return -1 }
    return [dict size $seen]
}

# The resistor check of a cell (geom kind resistor): {figures detail top}; docentroid 0
# skips (c) - (e) (synthetic layouts without nets), recorded as centroid_checked 0.
proc geom::res_run {decl gdsf rundir variant docentroid} {
    set cell [dict get $decl name]
    set arr [res_array_of $decl [hovrat::cell_sizing $cell]]
    set placement [placement_of $decl $variant $arr $docentroid roles]
    foreach row $placement {
        foreach r $row {
            if {$r eq "D" || ![dict exists $arr roles $r]} {
                error "[file join [dict get $decl dir] sizing.tcl]: placement role '$r' is not a role of geom nets roles (D only in the end columns)"
            }
        }
    }
    set lib [gds::read $gdsf]
    set top [gds::topcell $lib $cell]
    set flat [gds::flatten $lib $top]
    lassign [res_check $flat $arr] verdict figures detail lat
    if {$docentroid} {
        set ext [extract $gdsf $top [file join $rundir magic] [hovrat::flat_on_read $gdsf $top $lib]]
        lassign [res_roles $lat $arr $placement $ext [dict get $flat dbu_uu]] cfig cdet
        set figures [concat $figures $cfig]
        lappend detail roles $cdet
        dict set figures faults [expr {[dict get $figures faults] + [dict get $cfig placement_mismatch] \
            + [dict get $cfig structure_faults] + [dict get $cfig asymmetric_pairs] + [dict get $cfig centroid_faults]}]
    } else {
        dict set figures centroid_checked 0
        lappend detail roles {skipped {-nocentroid given}}
    }
    return [list $figures $detail $top]
}

proc geom::main {argv} {
    set t0 [clock milliseconds]
    set docentroid 1
    if {[lindex $argv 0] eq "-nocentroid"} { set docentroid 0; set argv [lrange $argv 1 end] }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/geomcheck.tcl ?-nocentroid? <gds> <rundir> <cell>"
        return 2
    }
    lassign $argv gdsf rundir cell
    set rundir [file normalize $rundir]
    set variant [hovrat::variant_of $rundir]
    set res [dict create step geom variant $variant]
    if {[catch {
        if {![file exists $gdsf]} { error "missing file: $gdsf (has the layout step run?)" }
        set decl [hovrat::cell $cell]
        if {[kind_of $decl] eq "resistor"} {
            # a resistor array (geom kind resistor): geom::res_run
            lassign [res_run $decl $gdsf $rundir $variant $docentroid] figures detail top
        } else {
            lassign [mos_run $decl $gdsf $rundir $variant $docentroid] figures detail top
        }

        set verdict [expr {[dict get $figures faults] == 0 ? "pass" : "fail"}]
    } msg]} {
        return [hovrat::step_error $res [file join $rundir result.tcl] $t0 geomcheck $msg [list gds $gdsf]]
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
            if {$k eq "centroid"} {
                foreach kk {centroids placement_mismatch units_unidentified centroid_error} {
                    if {[dict exists $v $kk]} { puts "  centroid $kk: [dict get $v $kk]" }
                }
                continue
            }
            if {$k eq "roles"} {
                foreach kk {centroids placement_mismatch units_unidentified dummies_missing structure
                            asymmetric_pairs pins_missing centroid_error} {
                    if {[dict exists $v $kk]} { puts "  roles $kk: [lrange [dict get $v $kk] 0 11]" }
                }
                continue
            }
            foreach f [lrange $v 0 5] { puts "  $k: $f" }
            if {[llength $v] > 6} { puts "  $k: ... [expr {[llength $v] - 6}] more" }
        }
    }
    return [expr {$verdict eq "pass" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [geom::main $argv]
}
