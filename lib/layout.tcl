# layout.tcl: the drawing primitives every cell layout uses (Magic Tcl, batch).
#
#   source [file join $root lib layout.tcl]       ;# inside Magic, the kit magicrc loaded
#
# Plain procs in namespace lay; every one checks its parameters before it draws (as the
# kit's device generators do) and fails with an error naming the proc. No cell is named
# here: a cell's layout.tcl sources this file and draws its own floorplan with it.
#
#   lay::begin <cell>                        load an empty top cell (box set first)
#   lay::write <dir> <cell>                  GDS first, then the .mag files (kit-notes)
#   lay::rect <layer> x1 y1 x2 y2            one rectangle (um)
#   lay::via <via> x y lodir hidir           one cut (via1 via2 via3 via4) with its pads
#   lay::stack x y lo hi ?lodir? ?hidir?     stacked cuts Metal<lo> -> Metal<hi>
#   lay::pin <name> <layer> x1 y1 x2 y2      labelled port rectangle
#   lay::edge_pin <name> <layer> <side> at bbox ?grid? ?width? ?depth?
#                                            port on the cell edge, snapped to a grid
#   lay::mos <inst> w l x y ?botc?           kit sg13_hv_nmos, one finger, checked box
#   lay::g <inst> <key>                      terminal geometry of a placed device
#   lay::rppd <inst> w l x y                 kit rppd (bar 0, guard 0), body centred, checked box
#   lay::viaarr <via> x1 y1 x2 y2            via array region with its two metal pads
#   lay::extblock {x1 y1 x2 y2 ..}           MASKHINTS_EXTBLOCK of the edit cell (rppd for LVS)
#   lay::dummy_frame <inst> <side> <edge>    Metal1 frame tying D, S, G; strap to a ring
#   lay::ring x1 y1 x2 y2 ?t? ?mout?         p+ substrate tie ring (hv p+, contacts, Metal1)
#   lay::tap x1 y1 x2 y2 ?mx?                p+ substrate tie island (latch-up ties)
#   lay::array_roles placement ring fmt      grid cell -> {group instance} of an array
#   lay::setup <root> <cell>                 a layout.tcl's start: output folder, sizing
#
# Units: um. The Magic grid is 5 nm; every coordinate handed to these procs must be on
# it (checked: a value off the grid is an error, never rounded silently).

namespace eval lay {
    variable G {}       ;# device geometry per instance (lay::mos)
    variable grid 0.005
    variable metals {metal1 metal2 metal3 metal4 metal5}
    variable vias {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
}

# ------------------------------------------------------------------ checks
proc lay::num {proc what v} {
    if {![string is double -strict $v]} { error "lay::$proc: $what '$v' is not a number" }
    return $v
}

# v on the 5 nm grid (within 0.1 nm of it)
proc lay::ongrid {proc what v} {
    variable grid
    num $proc $what $v
    set k [expr {$v / $grid}]
    if {abs($k - round($k)) > 0.02} { error "lay::$proc: $what $v um is off the 5 nm grid" }
    return $v
}

proc lay::oneof {proc what v choices} {
    if {$v ni $choices} { error "lay::$proc: $what '$v' is not one of {$choices}" }
    return $v
}

proc lay::um {v} { return [format %.3fum $v] }

# ------------------------------------------------------------------ cell
proc lay::begin {cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { error "lay::begin: bad cell name '$cell'" }
    # the first gencell of a session is not placed unless a box exists (kit-notes)
    box values 0 0 0 0
    load $cell
    box values 0 0 0 0
}

# GDS first (a drc check before gds write dropped layers, kit-notes), then the .mag files.
# Returns the top cell's bounding box (um).
proc lay::write {dir cell} {
    if {![file isdirectory $dir]} { error "lay::write: no folder $dir" }
    if {[cellname list self] ne $cell} { error "lay::write: the edit cell is [cellname list self], not $cell" }
    select top cell
    set bb [box values]
    gds write [file join $dir $cell.gds]
    writeall force
    return $bb
}

# ------------------------------------------------------------------ shapes
proc lay::rect {layer x1 y1 x2 y2} {
    foreach n {x1 y1 x2 y2} { ongrid rect $n [set $n] }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x2 - $x1 < 0.004 || $y2 - $y1 < 0.004} {
        error "lay::rect: $layer $x1 $y1 $x2 $y2 is empty"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A cut of `via` (via1 .. via4) at (x, y): 0.2 um square in Magic, which the kit's output
# rules turn into one 0.19 um cut. The metal below and the metal above get 0.3 x 0.5 um
# pads (area rules M1.d 0.09, Mn.d 0.144 um2; end-of-line enclosure 0.05 um), long side
# vertical (v) or horizontal (h), each chosen to lie along the wire it lands on.
proc lay::via {via x y lodir hidir} {
    variable vias
    oneof via via $via [dict keys $vias]
    oneof via lodir $lodir {h v}
    oneof via hidir $hidir {h v}
    ongrid via x $x; ongrid via y $y
    lassign [dict get $vias $via] lo hi
    foreach layer [list $lo $hi] dir [list $lodir $hidir] {
        if {$dir eq "v"} { set hw 0.15; set hh 0.25 } else { set hw 0.25; set hh 0.15 }
        rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked cuts Metal<lo> -> Metal<hi> at (x, y) (lo < hi, 1..5): the lowest metal's pad
# runs along lodir (a contact column: v), the highest metal's along hidir, the pads in
# between vertical. stack x y 1 3 v h is the Metal1 -> Metal3 lift of a contact column
# onto a horizontal Metal3 track.
proc lay::stack {x y lo hi {lodir v} {hidir h}} {
    foreach n {lo hi} {
        set v [set $n]
        if {![string is integer -strict $v] || $v < 1 || $v > 5} {
            error "lay::stack: $n '$v' is not a metal level 1..5"
        }
    }
    if {$lo >= $hi} { error "lay::stack: lo $lo must be below hi $hi" }
    for {set k $lo} {$k < $hi} {incr k} {
        via via$k $x $y [expr {$k == $lo ? $lodir : "v"}] [expr {$k + 1 == $hi ? $hidir : "v"}]
    }
}

# ------------------------------------------------------------------ pins
proc lay::pin {name layer x1 y1 x2 y2} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "lay::pin: bad pin name '$name'" }
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# A pin on the cell edge. side: left right top bottom; at: the along-edge coordinate of
# the wire it ends (its centre line); bbox {x1 y1 x2 y2}: the cell's bounding box (um).
# The pin is a width x depth rectangle of layer touching the edge, its centre on the grid
# (relative to the bounding box's lower-left corner) in both coordinates: the along-edge
# centre is `at` rounded to the grid, the depth puts the other one on it when the box
# edges are on the grid. A jog of the same layer inside the pin's depth joins the wire
# (at) to the snapped pin. Returns the pin centre {x y}.
proc lay::edge_pin {name layer side at bbox {grid 0.5} {width 0.3} {depth 1.0}} {
    variable metals
    oneof edge_pin side $side {left right top bottom}
    oneof edge_pin layer $layer $metals
    if {[llength $bbox] != 4} { error "lay::edge_pin: bbox '$bbox' is not {x1 y1 x2 y2}" }
    lassign $bbox bx1 by1 bx2 by2
    foreach n {bx1 by1 bx2 by2 at} { ongrid edge_pin $n [set $n] }
    foreach n {grid width depth} {
        if {[num edge_pin $n [set $n]] <= 0} { error "lay::edge_pin: $n must be positive" }
    }
    if {$side in {left right}} { set o $by1; set lo $by1; set hi $by2 } else { set o $bx1; set lo $bx1; set hi $bx2 }
    set s [expr {$o + round(($at - $o) / $grid) * $grid}]
    set s [expr {round($s / 0.005) * 0.005}]
    if {$s - $width / 2.0 < $lo || $s + $width / 2.0 > $hi} {
        error "lay::edge_pin: pin $name at $s does not fit on the $side edge $lo .. $hi"
    }
    set a [expr {min($s, $at) - $width / 2.0}]; set b [expr {max($s, $at) + $width / 2.0}]
    switch -- $side {
        left   { set d1 $bx1; set d2 [expr {$bx1 + $depth}] }
        right  { set d1 [expr {$bx2 - $depth}]; set d2 $bx2 }
        bottom { set d1 $by1; set d2 [expr {$by1 + $depth}] }
        top    { set d1 [expr {$by2 - $depth}]; set d2 $by2 }
    }
    set p1 [expr {$s - $width / 2.0}]; set p2 [expr {$s + $width / 2.0}]
    if {$side in {left right}} {
        if {abs($s - $at) > 0.001} { rect $layer $d1 $a $d2 $b }
        pin $name $layer $d1 $p1 $d2 $p2
        return [list [expr {($d1 + $d2) / 2.0}] $s]
    }
    if {abs($s - $at) > 0.001} { rect $layer $a $d1 $b $d2 }
    pin $name $layer $p1 $d1 $p2 $d2
    return [list $s [expr {($d1 + $d2) / 2.0}]]
}

# ------------------------------------------------------------------ one device
# Place a kit sg13_hv_nmos (one finger, no vias from the generator: all routing is drawn
# by the cell) with its centre at (x, y). Records the terminal geometry, taken from the
# generator's drawing rules (sg13g2::mos_draw, checked against the placed bounding box):
#   S/D contact columns centred at x -+ (l/2 + 0.19), Metal1 0.26 um wide,
#   y -+ (w/2 - 0.07); poly contact Metal1 strips y -+ (w/2 + 0.14 .. w/2 + 0.30),
#   x -+ (l/2 - 0.02); device box -+ (l/2 + 0.34) x -+ (w/2 + 0.37) (w/2 + 0.18 below
#   without the bottom contact). botc 0 (periphery): top poly contact only, as an
#   unconnected bottom contact strip of a short device is below the Metal1 area rule.
# Keys of lay::g: x y w l dx (drain column x, left) sx (source column x, right) coltop
# colbot (contact column Metal1 ends) gtop gbot (poly contact strip centres) ghx (strip
# half length) hx hy (box half sizes; hy above the centre) hb (box below the centre).
proc lay::mos {inst w l x y {botc 1}} {
    variable G
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inst]} { error "lay::mos: bad instance name '$inst'" }
    if {[dict exists $G $inst]} { error "lay::mos: instance $inst placed twice" }
    # the generator's own minimums (sg13g2::sg13_hv_nmos_defaults wmin, lmin); the model
    # range (W <= 10 um per finger) is the netlist's matter, a planted fault may exceed it
    set dflt [sg13g2::sg13_hv_nmos_defaults]
    if {[num mos w $w] < [dict get $dflt wmin] || $w > 100.0} { error "lay::mos $inst: w $w um outside [dict get $dflt wmin] .. 100" }
    if {[num mos l $l] < [dict get $dflt lmin] || $l > 100.0} { error "lay::mos $inst: l $l um outside [dict get $dflt lmin] .. 100" }
    ongrid mos w $w; ongrid mos l $l
    oneof mos botc $botc {0 1}
    set hx [expr {$l / 2.0 + 0.34}]
    set hy [expr {$w / 2.0 + 0.37}]                 ;# poly end with a poly contact
    set hb [expr {$botc ? $hy : $w / 2.0 + 0.18}]   ;# plain poly end-cap below
    set x0 [expr {$x - $hx}]; set y0 [expr {$y - $hb}]
    ongrid mos "box corner x" $x0; ongrid mos "box corner y" $y0
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::sg13_hv_nmos $inst w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc $botc viasrc 0 viadrn 0 viagate 0 conn_gates 0
    select cell $inst
    set got [box values]
    select clear
    set want [list $x0 $y0 [expr {$x + $hx}] [expr {$y + $hy}]]
    foreach a $got b $want {
        if {abs($a - $b) > 0.003} {
            error "lay::mos $inst: generator box {$got} is not the expected {$want}:\
                   kit generator changed?"
        }
    }
    set sd [expr {$l / 2.0 + 0.19}]
    dict set G $inst [dict create x $x y $y w $w l $l \
        dx [expr {$x - $sd}] sx [expr {$x + $sd}] \
        coltop [expr {$y + $w / 2.0 - 0.07}] colbot [expr {$y - $w / 2.0 + 0.07}] \
        gtop [expr {$y + $w / 2.0 + 0.22}] gbot [expr {$y - $w / 2.0 - 0.22}] \
        ghx [expr {$l / 2.0 - 0.02}] hx $hx hy $hy hb $hb]
    return [dict get $G $inst]
}

proc lay::g {inst key} {
    variable G
    if {![dict exists $G $inst]} { error "lay::g: no device $inst placed" }
    if {![dict exists $G $inst $key]} { error "lay::g: no key $key (keys: [dict keys [dict get $G $inst]])" }
    return [dict get $G $inst $key]
}

# ------------------------------------------------------------------ resistors
# Place a kit rppd (bar 0: the default bar 1 fails CntB.h1; guard 0; the generator's head
# via1 row to Metal2 kept, vias 1) with its body centred at (x, y), body length l along y.
# Records the head geometry, taken from the generator's drawing (sg13g2::rppd, checked
# against the placed box: w x (l + 0.86) um, heads 0.43 um each):
#   poly x -+ w/2, y -+ (l/2 + 0.43); body (PolyRes) y -+ l/2
#   head Metal1 pad x -+ (w/2 - 0.02), y -+ (l/2 + 0.095 .. l/2 + 0.385)
#   head Metal2 pad (over the via1 row) x -+ (w/2 - 0.07), y -+ (l/2 + 0.055 .. l/2 + 0.425)
# Keys of lay::g: x y w l hp (poly half height) m1in m1out m1hx (Metal1 pad) m2in m2out
# m2hx (Metal2 pad). The rppd's third terminal is the substrate under it.
proc lay::rppd {inst w l x y} {
    variable G
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inst]} { error "lay::rppd: bad instance name '$inst'" }
    if {[dict exists $G $inst]} { error "lay::rppd: instance $inst placed twice" }
    set dflt [sg13g2::rppd_defaults]
    if {[num rppd w $w] < [dict get $dflt wmin] || $w > 100.0} { error "lay::rppd $inst: w $w um outside [dict get $dflt wmin] .. 100" }
    if {[num rppd l $l] < [dict get $dflt lmin] || $l > 500.0} { error "lay::rppd $inst: l $l um outside [dict get $dflt lmin] .. 500" }
    ongrid rppd w $w; ongrid rppd l $l
    ongrid rppd x $x; ongrid rppd y $y
    set hx [expr {$w / 2.0}]
    set hp [expr {$l / 2.0 + 0.43}]
    set x0 [expr {$x - $hx}]; set y0 [expr {$y - $hp}]
    ongrid rppd "box corner x" $x0; ongrid rppd "box corner y" $y0
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::rppd $inst w $w l $l m 1 nx 1 bar 0 guard 0 snake 0 dummy 0 vias 1
    select cell $inst
    set got [box values]
    select clear
    set want [list $x0 $y0 [expr {$x + $hx}] [expr {$y + $hp}]]
    foreach a $got b $want {
        if {abs($a - $b) > 0.003} {
            error "lay::rppd $inst: generator box {$got} is not the expected {$want}:\
                   kit generator changed?"
        }
    }
    dict set G $inst [dict create x $x y $y w $w l $l hp $hp \
        m1in [expr {$l / 2.0 + 0.095}] m1out [expr {$l / 2.0 + 0.385}] m1hx [expr {$hx - 0.02}] \
        m2in [expr {$l / 2.0 + 0.055}] m2out [expr {$l / 2.0 + 0.425}] m2hx [expr {$hx - 0.07}]]
    return [dict get $G $inst]
}

# A via array: the cut region x1 y1 x2 y2 of `via` (via1 .. via4; Magic fills it with
# 0.19 um cuts 0.22 um apart, 0.29 um where the region is 1.43 um or more in both
# directions: more than 3 x 3 cuts, V*.b1) and the metal below and above it grown by
# 0.05 um on every side (end-cap enclosure all round). The region must hold one cut
# (0.2 x 0.2 um).
proc lay::viaarr {via x1 y1 x2 y2} {
    variable vias
    oneof viaarr via $via [dict keys $vias]
    foreach n {x1 y1 x2 y2} { ongrid viaarr $n [set $n] }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x2 - $x1 < 0.2 - 1e-6 || $y2 - $y1 < 0.2 - 1e-6} {
        error "lay::viaarr: $via region $x1 $y1 $x2 $y2 smaller than one cut (0.2 x 0.2 um)"
    }
    lassign [dict get $vias $via] lo hi
    foreach layer [list $lo $hi] {
        rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $via $x1 $y1 $x2 $y2
}

# The KLayout LVS deck recognises rppd only under EXTBlock (111/0), which Magic's rppd does
# not write (kit-notes): set the edit cell's property MASKHINTS_EXTBLOCK to the rectangles
# (list of x1 y1 x2 y2 ..., um); `gds write` in the same session writes them as EXTBlock.
# Each must enclose the resistor poly it covers by 0.18 um (Rppd.d) and keep 0.31 um from
# any pSD outside it (EXTB.c).
proc lay::extblock {rects} {
    if {![llength $rects] || [llength $rects] % 4} { error "lay::extblock: '$rects' is not a list of x1 y1 x2 y2" }
    set out {}
    foreach {x1 y1 x2 y2} $rects {
        foreach n {x1 y1 x2 y2} { ongrid extblock $n [set $n] }
        if {$x2 - $x1 < 0.31 || $y2 - $y1 < 0.31} { error "lay::extblock: $x1 $y1 $x2 $y2 narrower than 0.31 um (EXTB.a)" }
        lappend out [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    }
    property MASKHINTS_EXTBLOCK [join $out " "]
}

# ------------------------------------------------------------------ dummies
# Dummy device (placed by lay::mos, both poly contacts): a Metal1 frame around the channel
# ties drain, source and gate; a strap joins it to the ring side it faces.
#   side bottom|top: a 2 um wide vertical strap to the ring edge at y = edge
#   side left|right: a 1 um high horizontal strap to the ring edge at x = edge
#   side none:       the frame only
proc lay::dummy_frame {inst side edge} {
    oneof dummy_frame side $side {bottom top left right none}
    if {$side ne "none"} { ongrid dummy_frame edge $edge }
    set x [g $inst x]; set y [g $inst y]; set w [g $inst w]; set l [g $inst l]
    if {[g $inst hb] != [g $inst hy]} { error "lay::dummy_frame: $inst has no bottom poly contact" }
    set xo [expr {$l / 2.0 + 0.32}]; set xi [expr {$l / 2.0 + 0.06}]
    set yo [expr {$w / 2.0 + 0.30}]; set yi [expr {$w / 2.0 + 0.14}]
    rect metal1 [expr {$x - $xo}] [expr {$y - $yo}] [expr {$x - $xi}] [expr {$y + $yo}]
    rect metal1 [expr {$x + $xi}] [expr {$y - $yo}] [expr {$x + $xo}] [expr {$y + $yo}]
    rect metal1 [expr {$x - $xo}] [expr {$y + $yi}] [expr {$x + $xo}] [expr {$y + $yo}]
    rect metal1 [expr {$x - $xo}] [expr {$y - $yo}] [expr {$x + $xo}] [expr {$y - $yi}]
    switch -- $side {
        bottom {
            if {$edge >= $y - $yi} { error "lay::dummy_frame: $inst: ring edge $edge is not below the device" }
            rect metal1 [expr {$x - 1.0}] $edge [expr {$x + 1.0}] [expr {$y - $yi}]
        }
        top {
            if {$edge <= $y + $yi} { error "lay::dummy_frame: $inst: ring edge $edge is not above the device" }
            rect metal1 [expr {$x - 1.0}] [expr {$y + $yi}] [expr {$x + 1.0}] $edge
        }
        left {
            if {$edge >= $x - $xi} { error "lay::dummy_frame: $inst: ring edge $edge is not left of the device" }
            rect metal1 $edge [expr {$y - 0.5}] [expr {$x - $xi}] [expr {$y + 0.5}]
        }
        right {
            if {$edge <= $x + $xi} { error "lay::dummy_frame: $inst: ring edge $edge is not right of the device" }
            rect metal1 [expr {$x + $xi}] [expr {$y - 0.5}] $edge [expr {$y + 0.5}]
        }
    }
}

# ------------------------------------------------------------------ p+ ring
# A p+ substrate tie (hv p+ diffusion, contact strip, Metal1) of width t (default 0.6 um)
# around the rectangle x1 y1 x2 y2 (its inner edge). mout: Metal1 drawn that far beyond
# the diffusion's outer edge (the kit's output rules grow ThickGateOx 0.27 um around hv
# diffusion; mout >= 0.3 keeps the Metal1 the outermost shape, so a cell's edge is metal).
proc lay::ring {x1 y1 x2 y2 {t 0.6} {mout 0}} {
    foreach n {x1 y1 x2 y2 t mout} { ongrid ring $n [set $n] }
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} { error "lay::ring: inner rectangle $x1 $y1 $x2 $y2 too small" }
    if {$t < 0.6} { error "lay::ring: width $t below 0.6 um (contact strip and enclosures)" }
    if {$mout < 0} { error "lay::ring: mout $mout is negative" }
    foreach {a b c d} [list \
        [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] $y1 \
        [expr {$x1 - $t}] $y2 [expr {$x2 + $t}] [expr {$y2 + $t}] \
        [expr {$x1 - $t}] $y1 $x1 $y2 \
        $x2 $y1 [expr {$x2 + $t}] $y2] {
        rect hvpsd $a $b $c $d
    }
    set o [expr {$t + $mout}]
    foreach {a b c d} [list \
        [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] $y1 \
        [expr {$x1 - $o}] $y2 [expr {$x2 + $o}] [expr {$y2 + $o}] \
        [expr {$x1 - $o}] $y1 $x1 $y2 \
        $x2 $y1 [expr {$x2 + $o}] $y2] {
        rect metal1 $a $b $c $d
    }
    # contact strips 0.16 um wide in the middle of each side (cut rows by the kit rules)
    set m [expr {$t / 2.0}]
    foreach {a b c d} [list \
        [expr {$x1 - $t + 0.15}] [expr {$y1 - $m - 0.08}] [expr {$x2 + $t - 0.15}] [expr {$y1 - $m + 0.08}] \
        [expr {$x1 - $t + 0.15}] [expr {$y2 + $m - 0.08}] [expr {$x2 + $t - 0.15}] [expr {$y2 + $m + 0.08}] \
        [expr {$x1 - $m - 0.08}] [expr {$y1 - $t + 0.15}] [expr {$x1 - $m + 0.08}] [expr {$y2 + $t - 0.15}] \
        [expr {$x2 + $m - 0.08}] [expr {$y1 - $t + 0.15}] [expr {$x2 + $m + 0.08}] [expr {$y2 + $t - 0.15}]] {
        rect hvpsc $a $b $c $d
    }
}

# A p+ substrate tie island (hv p+ diffusion x1 y1 x2 y2, a 0.16 um contact strip along
# its long side's centre line, Metal1 over it grown by mx on each side): the latch-up
# ties (LU.b: N+ Activ within 20 um of a tie) inside a large array.
proc lay::tap {x1 y1 x2 y2 {mx 0}} {
    foreach n {x1 y1 x2 y2 mx} { ongrid tap $n [set $n] }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {min($x2 - $x1, $y2 - $y1) < 0.46} { error "lay::tap: $x1 $y1 $x2 $y2 narrower than 0.46 um" }
    if {$mx < 0} { error "lay::tap: mx $mx is negative" }
    rect hvpsd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - $mx}] [expr {$y1 - $mx}] [expr {$x2 + $mx}] [expr {$y2 + $mx}]
    set xm [expr {round(($x1 + $x2) / 2.0 / 0.005) * 0.005}]
    set ym [expr {round(($y1 + $y2) / 2.0 / 0.005) * 0.005}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect hvpsc [expr {$x1 + 0.15}] [expr {$ym - 0.08}] [expr {$x2 - 0.15}] [expr {$ym + 0.08}]
    } else {
        rect hvpsc [expr {$xm - 0.08}] [expr {$y1 + 0.15}] [expr {$xm + 0.08}] [expr {$y2 - 0.15}]
    }
}

# ------------------------------------------------------------------ arrays
# Roles of the grid cells of an array of (rows + 2 ring) x (cols + 2 ring) places, grid
# row 0 at the bottom: dict "r,c" -> {D XMD<n>} for a ring dummy, {<group> <instance>}
# for an active place. placement: rows of group names, top active row first. The halves
# of a group are numbered in scan order (top row first, left to right) from 1, the
# dummies likewise; fmt makes an active instance name from group and number (format
# string, e.g. XM%s%d or XM%s_%d).
proc lay::array_roles {placement ring fmt} {
    if {![string is integer -strict $ring] || $ring < 0} { error "lay::array_roles: ring '$ring' is not a count" }
    set rows [llength $placement]
    if {!$rows} { error "lay::array_roles: empty placement" }
    set cols [llength [lindex $placement 0]]
    foreach row $placement {
        if {[llength $row] != $cols} { error "lay::array_roles: placement rows differ in length: {$placement}" }
    }
    if {[catch {format $fmt A 1} n] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {
        error "lay::array_roles: fmt '$fmt' does not make an instance name"
    }
    set nr [expr {$rows + 2 * $ring}]; set nc [expr {$cols + 2 * $ring}]
    set roles {}
    set cnt {}
    set nd 0
    for {set r [expr {$nr - 1}]} {$r >= 0} {incr r -1} {
        for {set c 0} {$c < $nc} {incr c} {
            set ar [expr {$nr - 1 - $r - $ring}]   ;# placement row index, top first
            set ac [expr {$c - $ring}]
            if {$ar < 0 || $ar >= $rows || $ac < 0 || $ac >= $cols} {
                dict set roles $r,$c [list D XMD[incr nd]]
            } else {
                set k [lindex $placement $ar $ac]
                if {$k eq "D"} { error "lay::array_roles: group name D is the dummies'" }
                dict incr cnt $k
                dict set roles $r,$c [list $k [format $fmt $k [dict get $cnt $k]]]
            }
        }
    }
    return $roles
}

# The common start of a cell's layout.tcl (batch Magic): the output folder from $HOVRAT_OUT
# (default build/<cell>/layout/ok), the sizing (<cell>::sizing: the cell's sizing.tcl must be
# sourced); the folder made, the cell's earlier .mag/.gds files removed, Magic's folder set
# to it. A generator draws the cell only: a planted layout fault is a patch on a copy of
# the cell's sources (tests/plant_layout.tcl). Any failure: a message on stderr naming
# layout.tcl, exit 2. Returns dict {S sizing out folder}.
proc lay::setup {root cell} {
    if {[info exists ::env(HOVRAT_OUT)] && $::env(HOVRAT_OUT) ne ""} {
        set out [file normalize $::env(HOVRAT_OUT)]
    } else {
        set out [file join $root build $cell layout ok]
    }
    if {[catch {hovrat::kitdir; ${cell}::sizing} S]} {
        puts stderr "layout.tcl: $S"
        exit 2
    }
    file mkdir $out
    foreach f [glob -nocomplain -directory $out $cell.mag $cell.gds sg13_hv_nmos_*.mag] {
        file delete $f
    }
    cd $out
    return [dict create S $S out $out]
}
