# usrc_mini layout: Magic batch script (kit device generators, own routing).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/usrc_mini/layout.tcl
#
# env HOVRAT_OUT      output folder (default build/usrc_mini/layout/ok)
# Writes HOVRAT_OUT/usrc_mini.gds and the .mag files; top cell usrc_mini. It draws the cell
# only; the planted layout faults are patches on a copy (cell.tcl variants).
#
# Floorplan (um, origin = centre of array device row 0 / column 0):
#
#   +-------------------------------------------+--------------------------+
#   | p+ ring                                   |                          |
#   |   D  D  D  D  D  D     row 3 (dummies)    |  cascodes   switches     |
#   |   D  R  A  B  R  D     row 2              |  CR1 CA CB CR2  SAP SAN SBP SBN
#   |   D  R  B  A  R  D     row 1              |  (M3 tracks from the     |
#   |   D  D  D  D  D  D     row 0              |   array's middle gap)    |
#   +-------------------------------------------+--------------------------+
#
# Array devices: L along x (gate poly vertical stripe), W along y, drain column on the left,
# source column on the right, poly contacts top and bottom; all in the same orientation.
# Routing of the array (no metal over any channel, no Metal2+ over any array Activ):
#   - Metal1: each active device's source column is widened into the column gap on its
#     right and runs to the dummy row next to it (row 1 down, row 2 up); dummies are framed
#     in Metal1 (D, S, G tied) and strapped to the p+ ring: VSS is all Metal1.
#   - Metal1: the gate contacts facing the middle row gap (row 1 top, row 2 bottom) are one
#     UMIRR plate between the rows; it is lifted to the M3 UMIRR track above each column.
#   - Metal2: each drain column has a Metal1 stub into the column gap on its left, a Via1 and
#     a vertical Metal2 track in the gap to the middle row gap (row 1 up, row 2 down);
#     Metal3: NA, NR, UMIRR, NB tracks in the middle row gap run out to the cascodes.
#   Every A, B and R half has the same drain route shape; the two halves of each source use
#   one gap track of each kind, so A, B and R see the same wiring.

# ------------------------------------------------------------------ setup
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib hovrat.tcl]
source [file join $root lib layout.tcl]
source [file join $root cells usrc_mini sizing.tcl]

set L [lay::setup $root usrc_mini]
set S [dict get $L S]; set out [dict get $L out]

namespace eval lay {
    variable S
    variable G {}   ;# device geometry per instance
}
set lay::S $S

# The drawing primitives (lay::rect, via, stack, pin, mos, g, dummy_frame, ring,
# array_roles) are lib/layout.tcl's.

# ------------------------------------------------------------------ the array
# Pitches: column gap 2.6 um between Activ edges (VSS Metal1 + two Metal2 drain tracks),
# row pitch w + 2.6 um (four Metal3 tracks in the middle row gap, 0.25 um clear of Activ).
proc lay::array_geometry {} {
    variable S
    # the routing plan below is for two active rows (one shared middle gap) in one dummy ring
    if {[dict get $S rows] != 2 || [dict get $S ring] != 1} {
        error "layout.tcl draws 2 active rows in 1 dummy ring; sizing has rows\
               [dict get $S rows] ring [dict get $S ring]"
    }
    set w [dict get $S w_s]; set l [dict get $S l_s]
    set gx 2.6
    set px [expr {$l + 0.68 + $gx}]
    set py [expr {$w + 2.6}]
    set nr [expr {[dict get $S rows] + 2 * [dict get $S ring]}]
    set nc [expr {[dict get $S cols] + 2 * [dict get $S ring]}]
    return [dict create w $w l $l px $px py $py gx $gx nr $nr nc $nc \
        hx [expr {$l / 2.0 + 0.34}] hy [expr {$w / 2.0 + 0.37}] \
        ym [expr {($nr - 1) * $py / 2.0}]]
}

# Role of grid cell (r, c): {D} dummy, or {A|B|R name} from the sizing placement
# (first placement row = top active row). Instance names follow the source netlist.
# Role of grid cell (r, c): {D} dummy, or {A|B|R name} from the sizing placement
# (first placement row = top active row). Instance names follow the source netlist.
proc lay::roles {} {
    variable S
    return [array_roles [dict get $S placement] [dict get $S ring] XM%s%d]
}

# Dummy: Metal1 frame around the channel tying D, S and G, strapped to the ring side it
# faces. ring: dict with x1 y1 x2 y2 (inner edge of the ring).
proc lay::dummy_wiring {inst r c A ring} {
    set nr [dict get $A nr]; set nc [dict get $A nc]
    if {$r == 0} {
        dummy_frame $inst bottom [dict get $ring y1]
    } elseif {$r == $nr - 1} {
        dummy_frame $inst top [dict get $ring y2]
    } elseif {$c == 0} {
        dummy_frame $inst left [dict get $ring x1]
    } else {
        dummy_frame $inst right [dict get $ring x2]
    }
}

# Active half device. down: 1 in the lower active row (its source strap runs down to the
# dummy row below, its drain track up), 0 in the upper one (mirror image). The source
# column is widened by a 0.4 um Metal1 strap in the gap on its right, which runs to the
# next dummy row's Metal1 frame (VSS); the drain gets a Metal1 stub at height ys into the
# gap on its left, a Via1, a vertical Metal2 track (left track for the lower row, right
# track for the upper) and a Via2 onto the Metal3 net track at height tracky.
# Returns the x of its Metal2 track.
proc lay::active_wiring {inst down ys tracky A} {
    set x [g $inst x]; set l [g $inst l]
    set py [dict get $A py]; set gx [dict get $A gx]
    set xs [expr {$x + $l / 2.0 + 0.32}]          ;# right edge of the source column
    if {$down} {
        rect metal1 $xs [expr {[g $inst coltop] - $py}] [expr {$xs + 0.4}] [g $inst coltop]
    } else {
        rect metal1 $xs [g $inst colbot] [expr {$xs + 0.4}] [expr {[g $inst colbot] + $py}]
    }
    # column gap to the left: VSS strap 0 .. 0.4, tracks at 0.9 .. 1.2 and 1.6 .. 1.9,
    # next Activ at 2.6 (um from the left device's Activ edge)
    set xg [expr {$x - $l / 2.0 - 0.34 - $gx}]
    set tx [expr {$xg + ($down ? 1.05 : 1.75)}]
    rect metal1 [expr {$tx - 0.15}] [expr {$ys - 0.15}] [expr {$x - $l / 2.0 - 0.06}] [expr {$ys + 0.15}]
    via via1 $tx $ys h v
    rect metal2 [expr {$tx - 0.15}] [expr {min($ys, $tracky) - 0.15}] \
                [expr {$tx + 0.15}] [expr {max($ys, $tracky) + 0.15}]
    via via2 $tx $tracky v h
    return $tx
}

proc lay::draw_array {} {
    variable S
    set A [array_geometry]
    set roles [roles]
    set w [dict get $A w]; set l [dict get $A l]
    set px [dict get $A px]; set py [dict get $A py]
    set nr [dict get $A nr]; set nc [dict get $A nc]
    set ym [dict get $A ym]
    # Metal3 net tracks in the middle row gap
    set track [dict create NA [expr {$ym - 0.9}] NR [expr {$ym - 0.3}] \
                           UMIRR [expr {$ym + 0.3}] NB [expr {$ym + 0.9}]]
    dict set A track $track
    # inner edge of the p+ ring: 1.2 um clear of the device boxes
    set ring [dict create x1 [expr {-[dict get $A hx] - 1.2}] y1 [expr {-[dict get $A hy] - 1.2}] \
        x2 [expr {($nc - 1) * $px + [dict get $A hx] + 1.2}] y2 [expr {($nr - 1) * $py + [dict get $A hy] + 1.2}]]
    dict set A ring $ring
    set rlo [dict get $S ring]                       ;# lower active row
    set xs {}
    dict for {rc role} $roles {
        lassign [split $rc ,] r c
        lassign $role kind inst
        set x [expr {$c * $px}]; set y [expr {$r * $py}]
        mos $inst $w $l $x $y
        if {$kind eq "D"} {
            dummy_wiring $inst $r $c $A $ring
        } else {
            set tx [active_wiring $inst [expr {$r == $rlo}] [expr {$r * $py}] \
                        [dict get $track N$kind] $A]
            lappend xs N$kind $tx
        }
    }
    # Metal3 net tracks: from the leftmost drain via to the right ring side and beyond
    # (the periphery extends them); UMIRR plate and its lifts.
    foreach net {NA NR NB} {
        set x0 [tcl::mathfunc::min {*}[lmap {n x} $xs { if {$n ne $net} continue; set x }]]
        dict set A m3start $net [expr {$x0 - 0.25}]
    }
    # UMIRR: Metal1 plate across the facing gate contacts of the active columns
    set c1 [dict get $S ring]; set c2 [expr {$c1 + [dict get $S cols] - 1}]
    set r1 $rlo; set r2 [expr {$r1 + 1}]
    rect metal1 [expr {$c1 * $px - ($l / 2.0 - 0.02)}] [expr {$r1 * $py + $w / 2.0 + 0.14}] \
                [expr {$c2 * $px + ($l / 2.0 - 0.02)}] [expr {$r2 * $py - $w / 2.0 - 0.14}]
    set ux {}
    for {set c $c1} {$c <= $c2} {incr c} {
        stack [expr {$c * $px}] [dict get $track UMIRR] 1 3 v h
        lappend ux [expr {$c * $px}]
    }
    dict set A m3start UMIRR [expr {[lindex $ux 0] - 0.25}]
    return $A
}

# ------------------------------------------------------------------ periphery
# One periphery device at (x, y) with its drain and source lifted to their Metal3 tracks
# (T: net -> track y); the contact columns' x are recorded per net in the dict endsvar.
proc lay::periph_dev {inst w l x y dnet snet T endsvar} {
    upvar 1 $endsvar ends
    mos $inst $w $l $x $y 0
    stack [g $inst dx] [dict get $T $dnet] 1 3 v h
    stack [g $inst sx] [dict get $T $snet] 1 3 v h
    dict lappend ends $dnet [g $inst dx]
    dict lappend ends $snet [g $inst sx]
}

# Cascodes (left, CR1 CA CB CR2) and switches (right, SAP SAN SBP SBN) in one row centred
# on the array's middle row gap, right of the array ring. Metal3 tracks (y from the middle
# gap): NA -0.9, NR -0.3, UMIRR +0.3, NB +0.9, CA +1.5, CB -1.5 over the cascodes;
# OUTN -0.3 and OUTP +0.3 over the switches. Every connection is a Metal1 -> Metal3 stack
# on a device contact column. Gates: UCAS Metal1 across the cascodes' top poly contacts;
# switch gates on Metal1 pads above each switch.
proc lay::draw_periphery {A x0} {
    variable S
    set ym [dict get $A ym]
    set wc [dict get $S w_c]; set lc [dict get $S l_c]
    set ww [dict get $S w_sw]; set lw [dict get $S l_sw]
    set T [dict merge [dict get $A track] [dict create CA [expr {$ym + 1.5}] CB [expr {$ym - 1.5}] \
                OUTN [expr {$ym - 0.3}] OUTP [expr {$ym + 0.3}]]]
    set pitch 2.5
    set x [expr {$x0 + 2.0}]
    # inst d g s
    set casc {XMCR1 UMIRR UCAS NR  XMCA CA UCAS NA  XMCB CB UCAS NB  XMCR2 UMIRR UCAS NR}
    set sw   {XSAP OUTP DA CA  XSAN OUTN DAB CA  XSBP OUTP DB CB  XSBN OUTN DBB CB}
    set ends {}
    foreach {inst d gn s} $casc {
        periph_dev $inst $wc $lc $x $ym $d $s $T ends
        set x [expr {$x + $pitch}]
    }
    # UCAS: Metal1 across the top poly contacts (0.21 um above the S/D columns)
    set first [lindex $casc 0]; set last [lindex $casc end-3]
    set gy [g $first gtop]
    rect metal1 [expr {[g $first x] - [g $first ghx]}] [expr {$gy - 0.08}] \
                [expr {[g $last x] + [g $last ghx]}] [expr {$gy + 0.08}]
    set x [expr {$x + 0.5}]
    set gpads {}
    foreach {inst d gn s} $sw {
        periph_dev $inst $ww $lw $x $ym $d $s $T ends
        # gate: Metal1 riser from the top poly contact to a 0.5 x 0.5 um pin pad
        set gx [g $inst x]; set gy [g $inst gtop]
        rect metal1 [expr {$gx - [g $inst ghx]}] [expr {$gy - 0.08}] [expr {$gx + [g $inst ghx]}] [expr {$gy + 0.08}]
        rect metal1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$gy + 1.5}]
        pin $gn metal1 [expr {$gx - 0.25}] [expr {$gy + 1.5}] [expr {$gx + 0.25}] [expr {$gy + 2.0}]
        dict set gpads $gn [list $gx [expr {$gy + 1.75}]]
        set x [expr {$x + $pitch}]
    }
    set xend [expr {$x - $pitch + 1.5}]
    # Metal3 tracks: array start (if any) or first stack, to the last stack / cell edge
    foreach net [dict keys $ends] {
        set xs [dict get $ends $net]
        set a [expr {[dict exists $A m3start $net] ? [dict get $A m3start $net] : [tcl::mathfunc::min {*}$xs] - 0.25}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$net in {OUTP OUTN}} { set b $xend }
        set y [dict get $T $net]
        rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    }
    # pins on Metal3 / Metal1
    foreach net {OUTP OUTN} {
        set y [dict get $T $net]
        pin $net metal3 [expr {$xend - 0.5}] [expr {$y - 0.15}] $xend [expr {$y + 0.15}]
    }
    set y [dict get $T UMIRR]
    set xu [expr {[dict get $A m3start UMIRR] + 0.25}]
    pin UMIRR metal3 [expr {$xu + 1.0}] [expr {$y - 0.15}] [expr {$xu + 1.5}] [expr {$y + 0.15}]
    set gy [g $first gtop]
    pin UCAS metal1 [expr {[g $first x] - 0.25}] [expr {$gy - 0.08}] [expr {[g $first x] + 0.25}] [expr {$gy + 0.08}]
    return $xend
}

# ------------------------------------------------------------------ top
# Any error: message and exit 1 (no GDS is left, the old one was deleted above).
if {[catch {
    box values 0 0 0 0
    load usrc_mini
    box values 0 0 0 0

    set A [lay::draw_array]
    set ring [dict get $A ring]
    set xr [expr {[dict get $ring x2] + 0.6}]          ;# outer edge of the array ring's right side
    set xend [lay::draw_periphery $A $xr]
    # p+ rings: around the array, and around the whole cell (sharing the array ring's left,
    # top and bottom sides); one Metal1 VSS net.
    lay::ring [dict get $ring x1] [dict get $ring y1] [dict get $ring x2] [dict get $ring y2]
    lay::ring $xr [dict get $ring y1] [expr {$xend + 1.2}] [dict get $ring y2]
    lay::pin VSS metal1 [dict get $ring x1] [expr {[dict get $ring y1] - 0.6}] \
                        [expr {[dict get $ring x1] + 2.0}] [dict get $ring y1]

} msg]} {
    puts stderr "layout.tcl: $msg\n$::errorInfo"
    exit 1
}

select top cell
puts "usrc_mini: [box values] um"
# GDS first (a drc check before gds write dropped layers, kit-notes), then the .mag files
gds write [file join $out usrc_mini.gds]
writeall force
quit -noprompt
