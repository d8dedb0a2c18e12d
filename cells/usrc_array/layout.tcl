# usrc_array layout: Magic batch script (kit device generators, own routing, the drawing
# primitives of lib/layout.tcl).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/usrc_array/layout.tcl
#
# env HOVRAT_OUT      output folder (default build/usrc_array/layout/ok)
# Writes HOVRAT_OUT/usrc_array.gds and the .mag files; top cell usrc_array. It draws the
# cell only; the planted layout faults are patches on a copy (cell.tcl variants).
#
# Every size comes from usrc_array::sizing (w_s l_s unit half, w_c l_c cascode, w_sw l_sw
# switch, rows cols ring, placement, gx gy px py); instance names follow
# cells/usrc_array/usrc_array.sp (halves XM<G>_<n> in placement scan order, top row first,
# left to right; dummies XMD<n> likewise; cascodes XMCU<k> XMCB<j>_<i> XMCR_<i>; switches
# XSU<k>P/N, XSB<j>P_<i>/XSB<j>N_<i>).
#
# Floorplan (um; the cell's lower-left corner is the origin, its edges lie on the 0.5 um
# pin grid):
#
#   +--------------------------------------------------------------+ outer p+ ring
#   |  T1 T1B T2 ... B3 B3B          gate pins on the top edge (M2)|
#   |  channel C   M3: OUTP OUTN DP DN            -> pins right edge|
#   |  switch row  60 unit switches (drains M4 up, sources M4 down) |
#   |  channel B   M3: CU1..CU15 CB0..CB3                           |
#   |  cascode row 32 cascodes, UCAS Metal1 strip -> pin left edge  |
#   |  channel A   M3: UMIRR NR NB0..NB3 NU1..NU15  (UMIRR left pin)|
#   +--------------------------------------------------------------+ array p+ ring
#   |  D D D D D D D D D D                                          |
#   |  D 8 x 8 active halves (placement), gate L along x       D    |
#   |  ...                                                          |
#   |  D D D D D D D D D D                                          |
#   +--------------------------------------------------------------+  VSS pin bottom edge
#
# Array devices: L along x (gate poly vertical stripe), W along y, drain contact column on
# the left, source column on the right, poly contacts top and bottom; one orientation.
# Routing in the array (no metal over any channel, no Metal2+ over any array Activ):
#   - column gap (gx) to the right of column c, from its Activ edge xa:
#       xa+0.2 .. xa+1.2   Metal2 VSS strap of column c (Metal1 stub 1 um high from each
#                          source column, two Via1); lands on the array ring top and bottom
#                          under it, beside every active device, a p+ tie 0.75 x 6 um
#                          (latch-up rule LU.b) on the stub's Metal1
#       xa+1.85 + 0.6 k    Metal2 drain track of the device of column c+1 in active row k
#                          (top row k = 0): Metal1 stub 0.3 um high from its drain column at
#                          mid-height, Via1; the track rises through the top dummy row gap
#                          and the ring into channel A, Via2 onto its net's Metal3 track
#   - row gaps between active rows: a Metal1 UMIRR line 0.4 um high across the array,
#     joined to each column's facing poly contact strips by a plate; Via1 onto the Metal2
#     UMIRR verticals in the outermost gaps (left of the first, right of the last active
#     column), which rise to channel A's UMIRR track
#   - dummies: Metal1 frame (D, S, G tied) strapped to the ring side they face.
# Periphery (metal over its devices is allowed): cascode sources drop to channel A in
# Metal4 (M1 -> M4 stack at the source column, Via3 onto the track: they never meet the
# Metal2 rises), cascode drains rise in Metal2 into channel B (the reference cascodes'
# drains drop in Metal4 onto channel A's UMIRR); switch sources drop in Metal4 into
# channel B, drains rise in Metal4 into channel C, gates leave upwards in Metal2 to the
# top edge (a binary bit's 2^j gates of one side share a Metal1 strip and one riser).

# ------------------------------------------------------------------ setup
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib hovrat.tcl]
source [file join $root lib layout.tcl]
source [file join $root cells usrc_array sizing.tcl]

set L [lay::setup $root usrc_array]
set S [dict get $L S]; set out [dict get $L out]

namespace eval ua {
    namespace path ::lay
    variable S
    variable P {}        ;# plan: positions and tracks
}
set ua::S $S

# ------------------------------------------------------------------ helpers
# x or y rounded up to the 0.5 um pin grid
proc ua::up5 {v} { return [expr {ceil($v / 0.5 - 1e-6) * 0.5}] }
# onto the 5 nm drawing grid (sums of grid values drift by 1e-12)
proc ua::gr {v} { return [expr {round($v / 0.005) * 0.005}] }

# Vertical wire of layer (width 0.3) at x from y1 to y2 (pads of the vias end it).
proc ua::vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.25}]
}

# The groups of the netlist: unary U1..U15 (1 unit), binary B0..B3 (2^j units), R (2).
proc ua::units_of {g} {
    switch -glob -- $g { U* { return 1 } B* { return [expr {1 << [string range $g 1 end]}] } R { return 2 } }
    error "unknown group $g"
}

# ------------------------------------------------------------------ the array
# Grid cell (r, c) centre; r = 0 bottom dummy row, c = 0 left dummy column.
proc ua::array_plan {} {
    variable S
    variable P
    if {[dict get $S ring] != 1} {
        error "layout.tcl draws one dummy ring; sizing has ring [dict get $S ring]"
    }
    set rows [dict get $S rows]; set cols [dict get $S cols]
    if {$rows > 8} { error "layout.tcl has 8 drain tracks per column gap; sizing has rows $rows" }
    set w [dict get $S w_s]; set l [dict get $S l_s]
    set px [dict get $S px]; set py [dict get $S py]
    set gx [dict get $S gx]; set gy [dict get $S gy]
    # the pitches the sizing declares must be those of the kit device box
    if {abs($px - ($l + 0.68 + $gx)) > 1e-6 || abs($py - ($w + 0.74 + $gy)) > 1e-6} {
        error "sizing px $px / py $py do not match l + 0.68 + gx / w + 0.74 + gy"
    }
    if {$gx < 6.4 - 1e-6} { error "column gap gx $gx < 6.4 um: VSS strap and 8 drain tracks do not fit" }
    if {$gy < 1.0 - 1e-6} { error "row gap gy $gy < 1.0 um" }
    set nr [expr {$rows + 2}]; set nc [expr {$cols + 2}]
    set hx [expr {$l / 2.0 + 0.34}]; set hy [expr {$w / 2.0 + 0.37}]
    set RM 1.0        ;# outer ring: 0.6 um p+ tie + 0.4 um Metal1 beyond it
    set clr 1.2       ;# ring inner edge to a device box
    set x0 [gr [expr {$RM + $clr + $hx}]]
    set y0 [gr [expr {$RM + $clr + $hy}]]
    set xs {}; set ys {}
    for {set c 0} {$c < $nc} {incr c} { lappend xs [gr [expr {$x0 + $c * $px}]] }
    for {set r 0} {$r < $nr} {incr r} { lappend ys [gr [expr {$y0 + $r * $py}]] }
    set X2 [gr [expr {[up5 [expr {[lindex $xs end] + $hx + $clr + $RM}]] - $RM}]]
    set Y2 [gr [expr {[lindex $ys end] + $hy + $clr}]]
    dict set P arr [dict create w $w l $l px $px py $py gx $gx nr $nr nc $nc hx $hx hy $hy \
        xs $xs ys $ys ring [list $RM $RM $X2 $Y2] RM $RM]
}

proc ua::ax {c} { variable P; return [lindex [dict get $P arr xs] $c] }
proc ua::ay {r} { variable P; return [lindex [dict get $P arr ys] $r] }
proc ua::A {k} { variable P; return [dict get $P arr $k] }

# Place the array devices and draw their wiring up to the top of the array ring.
# Returns the Metal2 rises into channel A: list of {net x ybottom}.
proc ua::draw_array {} {
    variable S
    variable P
    set nr [A nr]; set nc [A nc]
    set w [A w]; set l [A l]; set hx [A hx]
    lassign [A ring] RX1 RY1 RX2 RY2
    set roles [array_roles [dict get $S placement] 1 XM%s_%d]
    set rises {}
    dict for {rc role} $roles {
        lassign [split $rc ,] r c
        lassign $role grp inst
        set x [ax $c]; set y [ay $r]
        mos $inst $w $l $x $y
        if {$grp eq "D"} {
            if {$r == 0} {
                dummy_frame $inst bottom $RY1
            } elseif {$r == $nr - 1} {
                dummy_frame $inst top $RY2
            } elseif {$c == 0} {
                dummy_frame $inst left $RX1
            } else {
                dummy_frame $inst right $RX2
            }
            continue
        }
        # source: Metal1 stub into the gap on the right, two Via1 onto the VSS strap
        set xa [expr {$x + $hx}]
        rect metal1 [expr {$x + $l / 2.0 + 0.06}] [expr {$y - 0.5}] [expr {$xa + 1.2}] [expr {$y + 0.5}]
        via via1 [gr [expr {$xa + 0.7}]] [expr {$y - 0.25}] v v
        via via1 [gr [expr {$xa + 0.7}]] [expr {$y + 0.25}] v v
        # latch-up tie (LU.b: every N+ Activ within 20 um of a p+ tie) under the VSS strap,
        # joined by the stub: the same one beside every active device
        tap [expr {$xa + 0.35}] [expr {$y - 3.0}] [expr {$xa + 1.1}] [expr {$y + 3.0}] 0.1
        # drain: Metal1 stub into the gap on the left to the track of its active row
        set k [expr {$nr - 2 - $r}]
        set tx [gr [expr {[ax [expr {$c - 1}]] + $hx + 1.85 + 0.6 * $k}]]
        rect metal1 [expr {$tx - 0.15}] [expr {$y - 0.15}] [expr {$x - $l / 2.0 - 0.06}] [expr {$y + 0.15}]
        via via1 $tx $y h v
        lappend rises [list N$grp $tx $y]
    }
    # VSS straps: the gap right of every active column, array ring bottom to top
    for {set c 1} {$c <= $nc - 2} {incr c} {
        set xa [expr {[ax $c] + $hx}]
        set yb [expr {$RY1 - 0.3}]; set yt [expr {$RY2 + 0.3}]
        rect metal2 [expr {$xa + 0.2}] [expr {$yb - 0.25}] [expr {$xa + 1.2}] [expr {$yt + 0.25}]
        foreach yv [list $yb $yt] {
            via via1 [gr [expr {$xa + 0.45}]] $yv h v
            via via1 [gr [expr {$xa + 0.95}]] $yv h v
        }
    }
    # UMIRR: lines in the row gaps between active rows, plates to the poly contact strips
    set xl [gr [expr {[ax 0] + $hx + 0.7}]]                ;# left vertical (gap 0|1)
    set xr [gr [expr {[ax [expr {$nc - 2}]] + $hx + 3.7}]]  ;# right vertical (gap last|dummy)
    set roleat {}
    dict for {rc role} $roles { dict set roleat $rc [lindex $role 1] }
    set ylines {}
    for {set r 1} {$r < $nr - 2} {incr r} {
        set ym [gr [expr {([ay $r] + [ay [expr {$r + 1}]]) / 2.0}]]
        lappend ylines $ym
        rect metal1 [expr {$xl - 0.25}] [expr {$ym - 0.2}] [expr {$xr + 0.5}] [expr {$ym + 0.2}]
        for {set c 1} {$c <= $nc - 2} {incr c} {
            set lo [dict get $roleat $r,$c]; set hi [dict get $roleat [expr {$r + 1}],$c]
            set x [ax $c]
            rect metal1 [expr {$x - [g $lo ghx]}] [expr {[g $lo gtop] - 0.08}] \
                        [expr {$x + [g $lo ghx]}] [expr {[g $hi gbot] + 0.08}]
        }
        via via1 $xl $ym h v
        via via1 $xr $ym h v
    }
    # the verticals: 1 um wide Metal2 from the lowest line up (into channel A)
    set ylo [tcl::mathfunc::min {*}$ylines]
    foreach xv [list $xl $xr] {
        rect metal2 [expr {$xv - 0.5}] [expr {$ylo - 0.25}] [expr {$xv + 0.5}] [expr {$RY2 + 0.6}]
        lappend rises [list UMIRR $xv $RY2 wide]
    }
    return $rises
}

# ------------------------------------------------------------------ the periphery
# Cascodes: one per unit (U1..U15, B0_1, B1_1..2, B2_1..4, B3_1..8, R_1..2), in a row
# above channel A. Switch pairs: one per unit in a row above channel B.
proc ua::casc_list {} {
    set out {}
    for {set k 1} {$k <= 15} {incr k} { lappend out [list XMCU$k NU$k CU$k] }
    foreach j {0 1 2 3} {
        for {set i 1} {$i <= (1 << $j)} {incr i} { lappend out [list XMCB${j}_$i NB$j CB$j] }
    }
    foreach i {1 2} { lappend out [list XMCR_$i NR UMIRR] }
    return $out
}
# switches: {inst source drain gate-pin first-of-gate-group}
proc ua::sw_list {} {
    set out {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend out [list XSU${k}P CU$k OUTP T$k 1] [list XSU${k}N CU$k OUTN T${k}B 1]
    }
    foreach j {0 1 2 3} {
        foreach {side d pin} [list P DP B$j N DN B${j}B] {
            for {set i 1} {$i <= (1 << $j)} {incr i} {
                lappend out [list XSB$j${side}_$i CB$j $d $pin [expr {$i == 1}]]
            }
        }
    }
    return $out
}

proc ua::draw_all {} {
    variable S
    variable P
    array_plan
    lassign [A ring] RX1 RY1 RX2 RY2
    set rises [draw_array]
    set xmid [expr {($RX1 + $RX2) / 2.0}]

    # ---- channel A: UMIRR NR NB0..NB3 NU1..NU15, 0.6 um pitch, UMIRR on the pin grid
    set netsA [concat UMIRR NR NB0 NB1 NB2 NB3 [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat NU $k}]]
    set yA0 [up5 [expr {$RY2 + 0.6 + 0.9}]]
    set TA {}
    set i 0
    foreach n $netsA { dict set TA $n [gr [expr {$yA0 + 0.6 * $i}]]; incr i }
    set yAtop [dict get $TA [lindex $netsA end]]
    set ends {}   ;# net -> x of every connection on its track
    foreach rz $rises {
        lassign $rz net x yb wide
        set yt [dict get $TA $net]
        if {$wide eq "wide"} {
            rect metal2 [expr {$x - 0.5}] $yb [expr {$x + 0.5}] [expr {$yt + 0.25}]
        } else {
            vwire metal2 $x $yb $yt
        }
        via via2 $x $yt v h
        dict lappend ends $net $x
    }

    # ---- cascode row
    set wc [dict get $S w_c]; set lc [dict get $S l_c]
    set cl [casc_list]
    set pc 4.0
    set n [llength $cl]
    set xc0 [up5 [expr {$xmid - ($n - 1) * $pc / 2.0}]]
    # gate strip (top poly contacts) on the pin grid: gtop = yc + wc/2 + 0.22
    set yc [gr [expr {[up5 [expr {$yAtop + 0.15 + 0.85 + $wc / 2.0 + 0.18 + $wc / 2.0 + 0.22}]] - $wc / 2.0 - 0.22}]]
    set i 0
    foreach e $cl {
        lassign $e inst s d
        set x [gr [expr {$xc0 + $i * $pc}]]
        mos $inst $wc $lc $x $yc 0
        # source: M1 -> M4 at the source column, Metal4 down onto channel A
        stack [g $inst sx] $yc 1 4 v v
        vwire metal4 [g $inst sx] [dict get $TA $s] $yc
        via via3 [g $inst sx] [dict get $TA $s] h v
        dict lappend ends $s [g $inst sx]
        if {$d eq "UMIRR"} {
            stack [g $inst dx] $yc 1 4 v v
            vwire metal4 [g $inst dx] [dict get $TA UMIRR] $yc
            via via3 [g $inst dx] [dict get $TA UMIRR] h v
            dict lappend ends UMIRR [g $inst dx]
        } else {
            via via1 [g $inst dx] $yc v v
            dict lappend casc_rise $d [g $inst dx]
        }
        incr i
    }
    set first [lindex $cl 0 0]; set last [lindex $cl end 0]
    set gyc [g $first gtop]
    # UCAS: Metal1 across the top poly contacts, on to a Via1 left of the row, Metal2 to
    # the left edge
    set xv [expr {[g $first x] - 2.0}]
    rect metal1 [expr {$xv - 0.25}] [expr {$gyc - 0.08}] [expr {[g $last x] + [g $last ghx]}] [expr {$gyc + 0.08}]
    via via1 $xv $gyc h h
    rect metal2 0 [expr {$gyc - 0.15}] $xv [expr {$gyc + 0.15}]
    dict set P ucas_y $gyc
    set ycTop [expr {$yc + $wc / 2.0 + 0.37}]

    # ---- channel B: CU1..CU15 CB0..CB3
    set netsB [concat [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat CU $k}] CB0 CB1 CB2 CB3]
    set yB0 [gr [expr {$ycTop + 0.9}]]
    set TB {}
    set i 0
    foreach nn $netsB { dict set TB $nn [gr [expr {$yB0 + 0.6 * $i}]]; incr i }
    set yBtop [dict get $TB [lindex $netsB end]]
    dict for {net xs} $casc_rise {
        foreach x $xs {
            vwire metal2 $x $yc [dict get $TB $net]
            via via2 $x [dict get $TB $net] v h
            dict lappend ends $net $x
        }
    }

    # ---- switch row
    set ww [dict get $S w_sw]; set lw [dict get $S l_sw]
    set sl [sw_list]
    set ps 2.0
    set n [llength $sl]
    set xs0 [up5 [expr {$xmid - ($n - 1) * $ps / 2.0}]]
    set ys [gr [expr {$yBtop + 0.15 + 0.85 + $ww / 2.0 + 0.18}]]
    set risers {}   ;# pin -> x
    set groups {}   ;# pin -> instances sharing the gate
    set i 0
    foreach e $sl {
        lassign $e inst s d pin firstg
        set x [gr [expr {$xs0 + $i * $ps}]]
        mos $inst $ww $lw $x $ys 0
        stack [g $inst sx] $ys 1 4 v v
        vwire metal4 [g $inst sx] [dict get $TB $s] $ys
        via via3 [g $inst sx] [dict get $TB $s] h v
        dict lappend ends $s [g $inst sx]
        stack [g $inst dx] $ys 1 4 v v
        dict lappend drains $d [g $inst dx]
        dict lappend groups $pin $inst
        incr i
    }
    set gys [expr {$ys + $ww / 2.0 + 0.22}]
    dict for {pin insts} $groups {
        set a [lindex $insts 0]; set b [lindex $insts end]
        rect metal1 [expr {[g $a x] - [g $a ghx]}] [expr {$gys - 0.08}] [expr {[g $b x] + [g $b ghx]}] [expr {$gys + 0.08}]
        via via1 [g $a x] [expr {$gys + 0.17}] v v
        dict set risers $pin [g $a x]
    }
    set ysTop [expr {$ys + $ww / 2.0 + 0.37}]

    # ---- channel C: OUTP OUTN DP DN on the pin grid, 1 um pitch
    set yC0 [up5 [expr {$ysTop + 0.45 + 0.9}]]
    set TC {}
    set i 0
    foreach nn {OUTP OUTN DP DN} { dict set TC $nn [expr {$yC0 + 1.0 * $i}]; incr i }
    dict for {net xs} $drains {
        foreach x $xs {
            vwire metal4 $x $ys [dict get $TC $net]
            via via3 $x [dict get $TC $net] h v
            dict lappend ends $net $x
        }
    }
    set yCtop [dict get $TC DN]

    # ---- the outer ring and the cell's box (edges on the pin grid)
    set ystrap [expr {$yCtop + 1.5}]       ;# a spare Metal1 row above the cascode gates
    set YT [expr {[up5 [expr {$ystrap + 1.0 + 1.0}]] - 1.0}]   ;# inner top edge
    set RM [A RM]
    set bbox [list 0.0 0.0 [expr {$RX2 + $RM}] [expr {$YT + $RM}]]
    foreach v $bbox { if {abs($v / 0.5 - round($v / 0.5)) > 1e-6} { error "cell edge $v off the 0.5 um grid" } }
    lay::ring $RX1 $RY1 $RX2 $RY2 0.6 0
    lay::ring $RX1 $RY1 $RX2 $YT 0.6 0.4
    dict set P bbox $bbox

    # ---- Metal3 tracks: every connection, UMIRR from the left edge, channel C to the
    # right edge
    foreach {T} [list $TA $TB $TC] {
        dict for {net y} $T {
            if {![dict exists $ends $net]} { error "track $net has no connection" }
            set xs [dict get $ends $net]
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set b [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            if {$net eq "UMIRR"} { set a 0.0 }
            if {$net in {OUTP OUTN DP DN}} { set b [lindex $bbox 2] }
            rect metal3 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        }
    }

    # ---- pins on the cell edge
    set pinx {}
    dict for {pin x} $risers {
        rect metal2 [expr {$x - 0.15}] [expr {$gys + 0.17}] [expr {$x + 0.15}] [lindex $bbox 3]
        edge_pin $pin metal2 top $x $bbox
        dict set pinx $pin $x
    }
    edge_pin UMIRR metal3 left [dict get $TA UMIRR] $bbox
    edge_pin UCAS metal2 left $gyc $bbox
    foreach nn {OUTP OUTN DP DN} { edge_pin $nn metal3 right [dict get $TC $nn] $bbox }
    edge_pin VSS metal1 bottom [gr [expr {$RX1 + 4.0}]] $bbox 0.5 1.0 1.0

    return $bbox
}

# ------------------------------------------------------------------ top
# Any error: message and exit 1 (no GDS is left, the old one was deleted above).
if {[catch {
    lay::begin usrc_array
    set bbox [ua::draw_all]
    set got [lay::write $out usrc_array]
    foreach a $got b $bbox {
        if {abs($a - $b) > 0.001} { error "cell box {$got} is not the planned {$bbox}" }
    }
} msg]} {
    puts stderr "layout.tcl: $msg\n$::errorInfo"
    exit 1
}
puts "usrc_array: [lindex $got 2] x [lindex $got 3] um"
quit -noprompt
