# idiv layout: Magic batch script (kit rppd generator, own routing, the drawing primitives
# of lib/layout.tcl).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/idiv/layout.tcl
#
# env HOVRAT_OUT      output folder (default build/idiv/layout/ok)
# Writes HOVRAT_OUT/idiv.gds and the .mag files; top cell idiv. It draws the cell only;
# the planted layout faults are patches on a copy (cell.tcl variants).
#
# Every size comes from idiv::sizing (w_r l_r unit, rows cols ends, placement, gx gy px py);
# the instances, their nets and places from idiv::units of the placement, so the chains
# follow the placement drawn.
#
# Floorplan (um; the cell's lower-left corner is the origin, its edges on the 0.5 um grid):
#
#   +-----------------------------------------------------------------+ p+ ring (VSS)
#   |            DP (top edge, on the axis)              OUTP (Metal3)  |
#   |   channel T   bus rows DP (outermost), AGND (N); Metal4 link rows |
#   |A  D  row 1: 31 units, an end dummy each side, bodies vertical  D  |
#   |G channel M   six Metal4 link rows                                 |
#   |N  D  row 0                                                     D  |
#   |D channel B   Metal4 link rows; bus rows AGND (P), DN (outermost)  |
#   |    VSS (Metal1)    DN (bottom edge, on the axis)   OUTN (Metal3)  |
#   +-----------------------------------------------------------------+
#   AGND: a star. Divider P's R_a strings end in channel B, N's in T; each channel's AGND
#   row carries one divider's current alone to a stacked Metal3-5 vertical at the left
#   edge, whose two halves meet only at the pin (left edge, mid height).
#
# The units: one orientation, body (L) along y, on a lattice of px x py (sizing); column
# c = -1 .. 31 (-1 and 31 the end dummies), row 0 bottom, 1 top. No metal over a body.
# Every head (132) gets the same node: the generator's head (poly contacts, Metal1, a via1
# row, a Metal2 pad) grown in Metal1 and Metal2 to 1.4 um from the body, a second via1
# array (5 x 2), a via2 array (5 x 3), Metal3 over it. A chain enters each unit at one head
# and leaves at the other: a row-1 unit's top head faces channel T, its bottom head channel
# M; a row-0 unit's top head M, its bottom head B. Each chain is walked from its input (its
# first unit entered from its outer channel); a unit is entered in the channel its
# predecessor left from, or else in M: that link crosses the predecessor's row in a column
# gap (a crossing).
# Routing (every vertical in its own lane: column lanes over the heads, gap lanes between
# the columns; every horizontal a piece of a Metal4 row; no two nets share either). The
# aim: every unit sees the same wiring in series, whichever branch it is in, and divider N
# the same as P (N is P with the rows exchanged).
#   - T and B: a node rises in Metal3 (its column lane) to its row, a 5 x 3 via3 array.
#   - M: both heads of a column face it; each rises in Metal3 in one half of the column's
#     lane (divider P's the left half, N's the right one: mhalf) to its row, a 2 x 3 via3
#     array. Every unit thus has the same two head structures (one outer, one in M). The
#     rows come in mirror-image pairs (mpack): a link of P and its image in N have risers
#     of the same length; the links with both heads on one side lie nearest that side.
#   - a crossing: Metal3 (1.2 um) in the gap lane from its row in T (B) through the row's
#     column gap into M (3 x 3 via3 arrays where it joins a row); a gap lane may carry one
#     crossing of each row (the one from above on the higher M row).
#   - every link thus has the same via arrays at both ends, plus two gap-lane via arrays
#     when it crosses; an end (a head to a bus) is half a link plus the bus.
#   - buses: DP, DN and AGND rows 5 um wide in Metal4 and Metal5 (a via4 array along
#     them); DP's and DN's pins in Metal5 over the axis; OUTP and OUTN (one head each)
#     rise in Metal3 straight to their edge.
#   - the trims. R_o's crossings (idiv::chains: 3 per divider, R_a none) put two via3
#     arrays more per crossing in series with R_o: each AGND row joins the vertical
#     through a via3 array of agcuts cuts (in series with that divider's whole R_a
#     branch), and each OUTP/OUTN riser holds outl um of Metal3 outw wide (in series with
#     R_o, 15 units) for the metal the R_a strings' buses and short links do not match.
#     Both were set on the R+C extraction (flow/extract.tcl; tests/test_idiv_extract.tcl):
#     the step ratio a - c at typ and with Magic's high-R and low-R styles (ngspice(hrhc),
#     ngspice(lrlc): vias x 2.2 and 0.56, metal x 1.17 and 0.83) tells the vias' share from
#     the metal's: agcuts 18 cancels the vias' (within 0.001 %), outl 11.5 the metal's.
#     Measured (a - c off 1/16, P / N): typ +0.0011 / +0.0007 %, hrhc +0.0018 / +0.0011 %,
#     lrlc +0.0012 / +0.0008 % (before: -0.0625 / -0.0638 % at typ, coupling c +0.0365 %,
#     now +0.0032 %: the pin itself).
# Dummies: both heads tied in Metal1 to the ring side they face; their third terminal is the
# substrate (VSS). EXTBlock: one rectangle over all units (MASKHINTS_EXTBLOCK).

# ------------------------------------------------------------------ setup
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib hovrat.tcl]
source [file join $root lib layout.tcl]
source [file join $root cells idiv sizing.tcl]

set L [lay::setup $root idiv]
set S [dict get $L S]; set out [dict get $L out]
# the generator's cells of an earlier run (lay::setup clears the MOS ones only)
foreach f [glob -nocomplain -directory $out rppd_*.mag] { file delete $f }

namespace eval idv {
    namespace path ::lay
    variable S
    variable P {}        ;# the plan: lattice, heads, nets, segments, rows
    # drawing constants (um)
    variable hn    1.40  ;# node height, from the head's Metal2 pad inner edge
    variable wl    1.30  ;# a link row (Metal4)
    variable wb    5.00  ;# a bus row (Metal4 + Metal5), its pin vertical, the AGND vertical
    variable sp    0.30  ;# space between rows
    variable spe   0.25  ;# space between two pieces of one row, end to end (Mn.b 0.21)
    variable wgap  1.20  ;# gap-lane vertical (Metal3)
    variable RM    1.00  ;# ring: 0.6 um p+ tie + 0.4 um Metal1 beyond it
    # the AGND trim (agrow0; set from the extraction, see the header): each divider's AGND
    # row reaches the vertical through a via3 array of agcuts cuts (2 columns) onto a
    # Metal3 jumper, agjump um of Metal4/Metal5 gap between the row and the vertical
    variable agcuts 18
    variable agjump 0.60
    # the OUTP/OUTN trim: each one-head bus rises to its edge through outl um of Metal3 outw
    # um wide (in series with R_o, 15 units: outl / outw / 15 squares more for each R_o
    # unit; set from the extraction with agcuts)
    variable outw  0.50
    variable outl  11.50
}
set idv::S $S

# onto the 5 nm drawing grid (sums of grid values drift by 1e-12)
proc idv::gr {v} { return [expr {round($v / 0.005) * 0.005}] }
# up to the 0.5 um pin grid
proc idv::up5 {v} { return [expr {ceil($v / 0.5 - 1e-6) * 0.5}] }

# ------------------------------------------------------------------ the plan
# Channel of a head: row 1 top -> T, row 1 bottom -> M (top side), row 0 top -> M (bottom
# side), row 0 bottom -> B.
proc idv::chan {row s} {
    if {$row == 1} { return [expr {$s eq "t" ? "T" : "M"}] }
    return [expr {$s eq "t" ? "M" : "B"}]
}

# Heads of a chain (list of places, input first): list of {place in out} (head sides t|b).
proc idv::walk {places} {
    set out {}
    lassign [lindex $places 0] r0
    set cur [expr {$r0 == 1 ? "T" : "B"}]
    foreach p $places {
        lassign $p r c
        if {[chan $r t] eq $cur} {
            set in t; set ex b
        } elseif {[chan $r b] eq $cur} {
            set in b; set ex t
        } else {
            # crossing: enter at the head facing M
            set in [expr {$r == 1 ? "b" : "t"}]; set ex [expr {$r == 1 ? "t" : "b"}]
        }
        lappend out [list $p $in $ex]
        set cur [chan $r $ex]
    }
    return $out
}

# Units, heads and nets of the placement. Sets in P:
#   units  inst -> {n1 n2 row col role}
#   heads  "r,c,s" -> {net inst}             (dummies: VSS)
#   nets   net -> list of heads "r,c,s"
proc idv::plan_nets {} {
    variable S
    variable P
    set units [idiv::units [idiv::chains [idiv::roles_of [dict get $S placement]]]]
    set U {}
    set chains {}
    set cur {}
    foreach u $units {
        lassign $u inst n1 n2 place role
        lassign $place r c
        dict set U $inst [list $n1 $n2 $r $c $role]
        if {$role eq "D"} continue
        if {$n1 in {DP DN}} {
            if {[llength $cur]} { lappend chains $cur }
            set cur {}
        }
        lappend cur $inst
    }
    if {[llength $cur]} { lappend chains $cur }
    set heads {}
    set nets {}
    foreach ch $chains {
        set places [lmap i $ch { lrange [dict get $U $i] 2 3 }]
        foreach i $ch w [walk $places] {
            lassign $w p in ex
            lassign $p r c
            lassign [dict get $U $i] n1 n2
            dict set heads $r,$c,$in [list $n1 $i]
            dict set heads $r,$c,$ex [list $n2 $i]
            dict lappend nets $n1 $r,$c,$in
            dict lappend nets $n2 $r,$c,$ex
        }
    }
    dict for {inst u} $U {
        lassign $u n1 n2 r c role
        if {$role ne "D"} continue
        dict set heads $r,$c,t [list VSS $inst]
        dict set heads $r,$c,b [list VSS $inst]
    }
    dict set P units $U
    dict set P chains $chains
    dict set P heads $heads
    dict set P nets $nets
}

# Lattice: x of column c (-ends .. cols-1+ends), y of row r; sizing pitches, checked
# against what the routing needs.
proc idv::plan_lattice {} {
    variable S
    variable P
    variable hn
    variable wgap
    variable sp
    set w [dict get $S w_r]; set l [dict get $S l_r]
    set px [dict get $S px]; set py [dict get $S py]
    set gx [dict get $S gx]; set gy [dict get $S gy]
    if {abs($px - ($w + $gx)) > 1e-6 || abs($py - ($l + 0.86 + $gy)) > 1e-6} {
        error "sizing px $px / py $py do not match w_r + gx / l_r + 0.86 + gy"
    }
    if {[dict get $S rows] != 2} { error "layout.tcl draws 2 rows; sizing has rows [dict get $S rows]" }
    # a gap lane (wgap) between two column lanes (the node's Metal3, w - 0.14 wide), at
    # Metal3/Metal5 wide-line space (Mn.e 0.24 um) or more
    set gmin [expr {$wgap + 2 * 0.24 - 0.14}]
    if {$gx < $gmin - 1e-6} { error "column gap gx $gx < [format %.2f $gmin] um: no gap lane fits" }
    dict set P lat [dict create w $w l $l px $px py $py gx $gx gy $gy \
        cols [dict get $S cols] ends [dict get $S ends] \
        hp [expr {$l / 2.0 + 0.43}] \
        nin [expr {$l / 2.0 + 0.055}] nout [gr [expr {$l / 2.0 + 0.055 + $hn}]] \
        lane [expr {$w / 2.0 - 0.07}] \
        hhw [expr {($w / 2.0 - 0.07 - 0.13) / 2.0}] hoff [expr {($w / 2.0 - 0.07 + 0.13) / 2.0}]]
    # x of the left end dummy column: ring, AGND side vertical, space
    variable wb
    variable RM
    dict set P xside0 [gr [expr {$RM + 0.5 + $wb / 2.0}]]
    dict set P x0 [up5 [expr {[dict get $P xside0] + $wb / 2.0 + 0.6 + $w / 2.0}]]
}
proc idv::lat {k} { variable P; return [dict get $P lat $k] }
proc idv::cx {c} { variable P; return [gr [expr {[dict get $P x0] + ($c + [lat ends]) * [lat px]}]] }
proc idv::gxc {g} { return [gr [expr {[cx $g] + [lat px] / 2.0}]] }   ;# gap g: between c = g, g+1
proc idv::ry {r} { variable P; return [gr [expr {[dict get $P y0] + $r * [lat py]}]] }

# Crossings and channel segments. A link with a head in T (B) and one in M crosses row 1
# (row 0) in a column gap next to its M head (the side towards the other head first, then
# outwards; one crossing per row and gap). A bus net (DP DN AGND OUTP OUTN) gets one row
# per outer channel it has heads in; a bus head in M crosses to that channel (T first).
# Sets P segs: channel -> list of {net kind terms}, kind link|bus (direct: set by
# plan_place), a term {lane x hw side id}: lane col|gap, x its centre, hw its half width,
# side top|bot (the side of the channel it comes from), id the head "r,c,s" or g<gap>;
# P cross: list of {net row gap}; P busch: bus net -> its outer channels.
proc idv::plan_segments {} {
    variable P
    variable wgap
    set gw [expr {$wgap / 2.0}]
    set nets [dict get $P nets]
    set used {}
    set segs [dict create T {} M {} B {}]
    set cross {}
    set buses {DP DN AGND OUTP OUTN}
    set busch {}
    dict for {net hs} $nets {
        if {$net in $buses} {
            set chs {}
            foreach h $hs { lassign [split $h ,] r c s; set ch [chan $r $s]; if {$ch ne "M" && $ch ni $chs} { lappend chs $ch } }
            if {![llength $chs]} { set chs T }
            dict set busch $net [lsort -decreasing $chs]
        }
    }
    dict for {net hs} $nets {
        set byc [dict create T {} M {} B {}]
        foreach h $hs {
            lassign [split $h ,] r c s
            set ch [chan $r $s]
            if {$ch eq "M"} {
                # in M the two heads of a column share its lane, each rising in one half of it
                # (mhalf)
                set xt [gr [expr {[cx $c] + [mhalf $r $c] * [lat hoff]}]]
                dict lappend byc M [list col $xt [lat hhw] [expr {$r == 1 ? "top" : "bot"}] $h]
            } else {
                dict lappend byc $ch [list col [cx $c] [lat lane] [expr {$r == 1 ? "top" : "bot"}] $h]
            }
        }
        set isbus [expr {$net in $buses}]
        if {!$isbus && [llength $hs] != 2} { error "net $net has [llength $hs] heads, a link has 2" }
        # crossings: every head in M of a bus, the M head of a link with the other outside
        set mt [dict get $byc M]
        set outer [expr {[llength [dict get $byc T]] ? "T" : ([llength [dict get $byc B]] ? "B" : "")}]
        if {$isbus} { set outer [lindex [dict get $busch $net] 0] }
        if {[llength $mt] && $outer ne ""} {
            if {!$isbus && [llength [dict get $byc T]] && [llength [dict get $byc B]]} {
                error "link $net has heads in T and B"
            }
            set row [expr {$outer eq "T" ? 1 : 0}]
            set other [expr {$isbus ? "" : [lindex [dict get $byc $outer] 0 4]}]
            set mterms {}
            foreach t $mt {
                set h [lindex $t 4]
                lassign [split $h ,] r c s
                set toward 0
                if {$other ne ""} { set toward [expr {[lindex [split $other ,] 1] < $c ? -1 : 1}] }
                set g [pick_gap $row $c $toward used]
                dict set used $row,$g $net
                lappend cross [list $net $row $g]
                # in the outer channel the gap lane is a terminal from below (T) / above (B)
                dict lappend byc $outer [list gap [gxc $g] $gw [expr {$outer eq "T" ? "bot" : "top"}] g$g]
                # in M: from above (row 1 crossed) or below (row 0 crossed)
                lappend mterms [list gap [gxc $g] $gw [expr {$row == 1 ? "top" : "bot"}] g$g]
                lappend mterms $t
                if {$isbus} {
                    dict lappend segs M [list $net link $mterms]
                    set mterms {}
                }
            }
            dict set byc M $mterms
        }
        foreach ch {T M B} {
            set tl [dict get $byc $ch]
            if {![llength $tl]} continue
            dict lappend segs $ch [list $net [expr {$isbus && $ch ne "M" ? "bus" : "link"}] $tl]
        }
    }
    dict set P segs $segs
    dict set P cross $cross
    dict set P busch $busch
}

# The half of column c's lane (-1 left, 1 right) the riser of the head in M of the unit in
# row r takes: divider P's heads the left half, N's the right one, so that a link of P and
# its mirror image in N (the rows exchanged) have the same length; a column whose two units
# belong to one divider the upper head left, the lower one right.
proc idv::mhalf {r c} {
    variable P
    set h [dict get $P heads]
    set d [divider [lindex [dict get $h $r,$c,[expr {$r == 1 ? "b" : "t"}]] 0]]
    set o [expr {1 - $r}]
    set e [divider [lindex [dict get $h $o,$c,[expr {$o == 1 ? "b" : "t"}]] 0]]
    if {$d ne $e && $d ne "" && $e ne ""} { return [expr {$d eq "P" ? -1 : 1}] }
    return [expr {$r == 1 ? -1 : 1}]
}

# A free gap in `row` next to column c: first on the side `toward` (-1 left, 1 right, 0
# left first), then outwards. Gap g lies between columns g and g+1 (-ends .. cols-1+ends-1).
proc idv::pick_gap {row c toward usedvar} {
    upvar $usedvar used
    set lo [expr {-[lat ends]}]; set hi [expr {[lat cols] + [lat ends] - 2}]
    set first [expr {$toward > 0 ? $c : $c - 1}]
    set second [expr {$toward > 0 ? $c - 1 : $c}]
    set cands [list $first $second]
    for {set k 1} {$k <= [lat cols]} {incr k} { lappend cands [expr {$first - $k}] [expr {$second + $k}] [expr {$first + $k}] [expr {$second - $k}] }
    foreach g $cands {
        if {$g < $lo || $g > $hi} continue
        if {[dict exists $used $row,$g]} continue
        return $g
    }
    error "no free column gap in row $row near column $c"
}

# Rows of channel ch: left-edge packing of its link segments (two pieces of one row at
# least spe apart end to end), then one row per bus segment, the widest span first (AGND,
# side to side, then DP or DN, whose pin vertical leaves the outermost row). At the same left
# end the divider whose input bus lies in ch goes first, so that the rows of T and B are
# mirror images (N is P with the rows exchanged). M (mpack): mirror-image rows too, and the
# links whose terminals all come from one side on the rows nearest that side. extra: net ->
# x values its bus row must also reach (its pin, the side vertical). Returns a list of rows
# {width {{lo hi seg} ...}}, the row nearest the array (M: nearest row 1) first.
proc idv::pack {ch segs extra} {
    variable wl
    variable wb
    set items [items $ch $segs $extra]
    if {$ch eq "M"} {
        set rows [mpack $items]
        if {$rows eq ""} { set rows [leftedge $items] }
        return [lmap r $rows { list $wl $r }]
    }
    set busrows {}
    set links {}
    foreach it $items {
        if {[lindex $it 2 1] eq "bus"} { lappend busrows [list $wb [list $it]] } else { lappend links $it }
    }
    set out [lmap r [leftedge $links] { list $wl $r }]
    # buses: the widest span nearest the links
    set busrows [lsort -command {apply {{a b} {
        set sa [expr {[lindex $a 1 0 1] - [lindex $a 1 0 0]}]; set sb [expr {[lindex $b 1 0 1] - [lindex $b 1 0 0]}]
        expr {$sa > $sb ? -1 : ($sa < $sb ? 1 : 0)}}}} $busrows]
    return [concat $out $busrows]
}

# The segments of channel ch as items {lo hi seg}, sorted by lo; at the same lo the one whose
# divider's input bus lies in ch (M: in T) first.
proc idv::items {ch segs extra} {
    set items {}
    foreach s $segs {
        lassign $s net kind terms
        if {$kind eq "direct"} continue
        set lo 1e9; set hi -1e9
        foreach t $terms {
            lassign $t lane x hw
            set lo [expr {min($lo, $x - $hw)}]; set hi [expr {max($hi, $x + $hw)}]
        }
        if {[dict exists $extra $net]} {
            foreach x [dict get $extra $net] { set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}] }
        }
        set from [expr {$ch eq "M" ? "T" : $ch}]
        lappend items [list [gr $lo] [gr $hi] $s [expr {[home [divider $net]] eq $from ? 0 : 1}]]
    }
    return [lmap it [lsort -real -index 0 [lsort -integer -index 3 $items]] { lrange $it 0 2 }]
}

# Left-edge packing of items {lo hi seg} (sorted by lo): a list of rows, each a list of items.
proc idv::leftedge {items} {
    variable spe
    set rows {}     ;# {end {items}}
    foreach it $items {
        lassign $it lo hi
        set placed 0
        for {set k 0} {$k < [llength $rows]} {incr k} {
            lassign [lindex $rows $k] end its
            if {$end + $spe <= $lo + 1e-6} {
                lappend its $it
                lset rows $k [list $hi $its]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend rows [list $hi [list $it]] }
    }
    return [lmap r $rows { lindex $r 1 }]
}

# M: rows in mirror-image pairs. Divider P's segments (that of the input bus in T) are split
# into as many classes as overlap at one x (left edge, each class free of overlaps); class k
# takes rows k and R-1-k (R rows: twice the classes). A segment whose terminals all come
# from above goes to the upper row of its class, all from below to the lower one, a mixed
# one to the upper; N's segment of the same name (P -> N) to the mirror row of P's: its
# risers are then as long as P's. Classes are tried outermost first for the one-sided
# segments, innermost first for the mixed ones. Returns "" when the two dividers' segments
# do not pair up or a row would hold two overlapping pieces (the caller packs plainly).
proc idv::mpack {items} {
    variable spe
    set td [expr {[home P] eq "T" ? "P" : "N"}]
    set od [expr {$td eq "P" ? "N" : "P"}]
    set mine {}; set other {}
    foreach it $items {
        set net [lindex $it 2 0]
        set d [divider $net]
        if {$d eq $td} { lappend mine $it } elseif {$d eq $od} { dict lappend other $net $it } else { return "" }
    }
    # classes: the number that overlap at one point, then left edge with a preference
    set classes [llength [leftedge $mine]]
    set R [expr {2 * $classes}]
    set ends [lrepeat $classes -1e9]
    set rowof {}
    set n 0
    foreach it $mine {
        lassign $it lo hi seg
        set sides [lsort -unique [lmap t [lindex $seg 2] { lindex $t 3 }]]
        set order {}
        for {set k 0} {$k < $classes} {incr k} { lappend order $k }
        if {[llength $sides] != 1} { set order [lreverse $order] }
        set got -1
        foreach k $order {
            if {[lindex $ends $k] + $spe <= $lo + 1e-6} { set got $k; break }
        }
        if {$got < 0} { return "" }
        lset ends $got $hi
        set row [expr {$sides eq "bot" ? $R - 1 - $got : $got}]
        dict set rowof $n $row
        incr n
    }
    # place: P's at their rows, each N partner (same name, P -> N; the k-th piece of a net
    # to the k-th) at the mirror row
    set rows [lrepeat $R {}]
    set n 0
    set seen {}
    foreach it $mine {
        set row [dict get $rowof $n]
        lset rows $row [concat [lindex $rows $row] [list $it]]
        set net [lindex $it 2 0]
        set pn [string map {P N N P} $net]
        if {$td eq "N"} { set pn [string map {N P P N} $net] }
        dict incr seen $net
        set k [dict get $seen $net]
        if {![dict exists $other $pn] || [llength [dict get $other $pn]] < $k} { return "" }
        set mr [expr {$R - 1 - $row}]
        lset rows $mr [concat [lindex $rows $mr] [list [lindex [dict get $other $pn] [expr {$k - 1}]]]]
        incr n
    }
    set total 0
    dict for {net its} $other { incr total [llength $its] }
    if {$total != [llength $mine]} { return "" }
    # every row free of overlaps
    set out {}
    foreach r $rows {
        set r [lsort -real -index 0 $r]
        set end -1e9
        foreach it $r {
            if {$end + $spe > [lindex $it 0] + 1e-6} { return "" }
            set end [lindex $it 1]
        }
        lappend out $r
    }
    return $out
}

# The outer channel (T or B) of divider d's input bus (DP, DN); "" for no divider.
proc idv::home {d} {
    variable P
    set net [dict get {P DP N DN "" ""} $d]
    if {$net eq "" || ![dict exists $P busch $net]} { return "" }
    return [lindex [dict get $P busch $net] 0]
}

# The rows of each channel and its height; the mid channel must fit in the sizing's gap gy.
proc idv::plan_rows {} {
    variable P
    variable sp
    set segs [dict get $P segs]
    set ext [dict get $P busext]
    foreach ch {T M B} {
        dict set P rows $ch [pack $ch [dict get $segs $ch] [expr {$ch eq "M" ? {} : [dict get $ext $ch]}]]
    }
    # heights: sum of widths and spaces
    foreach ch {T M B} {
        set h 0.0
        foreach r [dict get $P rows $ch] { set h [expr {$h + [lindex $r 0] + $sp}] }
        dict set P height $ch [expr {$h - $sp}]
    }
    # a Metal5 pin vertical leaves its bus row towards the edge: no row may lie beyond it
    dict for {net pin} [dict get $P pins] {
        lassign $pin side px layer
        if {$layer ne "metal5" || $side eq "left"} continue
        set ch [expr {$side eq "top" ? "T" : "B"}]
        if {[lindex [dict get $P rows $ch] end 1 0 2 0] ne $net} {
            error "bus $net is not the outermost row of channel $ch: its pin vertical would cross"
        }
    }
    # M: rows from 0.3 um below the row-1 nodes down to 0.3 um above the row-0 nodes (the
    # risers of the other side pass them): gy + 2 hp - 2 nout - 2 sp
    set room [expr {[lat gy] + 2 * [lat hp] - 2 * [lat nout] - 2 * $sp}]
    if {[dict get $P height M] > $room + 1e-6} {
        error "channel M needs [format %.3f [dict get $P height M]] um of rows, the gap gy [lat gy] leaves [format %.3f $room]: raise gy in sizing.tcl"
    }
}

# The side verticals' x (mirror images about the array's axis: the left one carries AGND,
# the right one sets the cell's width alone), the axis, the bus rows' extents and the pins:
# a bus in both outer channels (AGND) gets the left vertical, its rows ending at its trim
# (agrow0), its pin on the left edge at mid height (Metal5); a bus with one head (OUTP, OUTN)
# rises straight to its edge in Metal3 (segment kind direct, no row); any other bus (DP,
# DN) a row, its pin on its edge over the axis (or the head nearest it), Metal5.
proc idv::plan_place {} {
    variable P
    variable wb
    set ends [lat ends]; set cols [lat cols]
    set xside [dict get $P xside0]
    set xl [cx [expr {-$ends}]]; set xr [cx [expr {$cols + $ends - 1}]]
    dict set P xside [list [gr $xside] [gr [expr {$xr + ($xl - $xside)}]]]
    dict set P axis [cx [expr {($cols - 1) / 2}]]
    # bus extents (pins on the axis or at the nearest head, side verticals)
    set ext [dict create T {} B {}]
    set pins {}
    dict for {net chs} [dict get $P busch] {
        set xs {}
        foreach h [dict get $P nets $net] { lassign [split $h ,] r c s; lappend xs [cx $c] }
        set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
        set ax [dict get $P axis]
        if {$ax >= $lo && $ax <= $hi} { set px $ax } else {
            set px [lindex [lsort -real -command [list apply {{ax a b} {
                expr {abs($a - $ax) < abs($b - $ax) ? -1 : (abs($a - $ax) > abs($b - $ax) ? 1 : 0)}}} $ax] $xs] 0]
        }
        set ch [lindex $chs 0]
        set side [expr {$ch eq "T" ? "top" : "bottom"}]
        set k [lsearch -index 0 -exact [dict get $P segs $ch] $net]
        set seg [lindex [dict get $P segs $ch] $k]
        if {[llength $chs] == 2} {
            # both outer channels (AGND: divider P's strings end in one, N's in the other):
            # each row runs from its heads to one vertical at the left edge, which joins the
            # two only at the pin (a star: no wire carries both dividers' currents)
            foreach ch $chs {
                dict lappend ext $ch $net [list [agrow0]]
            }
            dict set pins $net [list left 0 metal5]
        } elseif {[llength [lindex $seg 2]] == 1} {
            # one head (OUTP, OUTN): a Metal3 riser straight to the edge, no row
            lset seg 1 direct
            dict set P segs $ch [lreplace [dict get $P segs $ch] $k $k $seg]
            dict set pins $net [list $side [lindex $seg 2 0 1] metal3]
        } else {
            dict lappend ext $ch $net [list [expr {$px - $wb / 2.0}] [expr {$px + $wb / 2.0}]]
            dict set pins $net [list $side $px metal5]
        }
    }
    # flatten {net {a b} net {c d}} -> net -> {a b c d}
    foreach ch {T B} {
        set d {}
        foreach {n xs} [dict get $ext $ch] { dict lappend d $n {*}$xs }
        dict set ext $ch $d
    }
    dict set P busext $ext
    dict set P pins $pins
}

# y: row 0 above the B channel and the ring, the rows of each channel, the cell box (edges
# on the 0.5 um grid) and the ring's inner rectangle.
proc idv::plan_y {} {
    variable P
    variable sp
    variable RM
    set hp [lat hp]
    # B below row 0: rows from the row-0 poly ends down
    set yB [expr {$RM + 1.0 + [dict get $P height B]}]
    set y0 [up5 [expr {$yB + $hp}]]
    dict set P y0 $y0
    set y1 [ry 1]
    # row tops / bottoms per channel: T upwards from y1 + hp, M downwards from y1 - hp,
    # B downwards from y0 - hp
    set yrows {}
    foreach ch {T M B} start [list [expr {$y1 + $hp}] [expr {$y1 - [lat nout] - $sp}] [expr {$y0 - $hp}]] dir {1 -1 -1} {
        set y $start
        set out {}
        foreach r [dict get $P rows $ch] {
            set w [lindex $r 0]
            set a $y; set b [expr {$y + $dir * $w}]
            lappend out [list [gr [expr {min($a, $b)}]] [gr [expr {max($a, $b)}]]]
            set y [expr {$b + $dir * $sp}]
        }
        dict set yrows $ch $out
    }
    dict set P yrows $yrows
    set yTtop [expr {$y1 + $hp + [dict get $P height T]}]
    set ytop [up5 [expr {$yTtop + 1.0 + $RM}]]
    set xr [expr {[lindex [dict get $P xside] 1] + [lindex [dict get $P xside] 0]}]
    dict set P bbox [list 0.0 0.0 [up5 $xr] $ytop]
    # ring inner rectangle
    dict set P ring [list $RM $RM [expr {[up5 $xr] - $RM}] [expr {$ytop - $RM}]]
}

# ------------------------------------------------------------------ drawing
# The units with their nodes; the dummies' Metal1 ties.
proc idv::draw_units {} {
    variable P
    set w [lat w]; set l [lat l]
    lassign [dict get $P ring] RX1 RY1 RX2 RY2
    set bodies {}
    dict for {inst u} [dict get $P units] {
        lassign $u n1 n2 r c role
        set x [cx $c]; set y [ry $r]
        rppd $inst $w $l $x $y
        lappend bodies [list [expr {$x - $w / 2.0}] [expr {$y - [g $inst hp]}] [expr {$x + $w / 2.0}] [expr {$y + [g $inst hp]}]]
        foreach s {1 -1} {
            node $inst $x $y $s
            if {$role eq "D"} {
                # Metal1 tie from the head's Metal1 pad to the ring side the dummy faces
                set a [expr {$y + $s * [g $inst m1in]}]; set b [expr {$y + $s * [g $inst m1out]}]
                if {$c < 0} {
                    rect metal1 $RX1 $a [expr {$x - [g $inst m1hx] + 0.1}] $b
                } else {
                    rect metal1 [expr {$x + [g $inst m1hx] - 0.1}] $a $RX2 $b
                }
            }
        }
    }
    dict set P bodies $bodies
}

# The node of a head (s = 1 top, -1 bottom) of the unit at (x, y), the same on every head:
# Metal2 from the head's Metal2 pad out to the lattice's node edge (nout from the row
# centre, whatever the unit's length), a via2 array (5 x 3), Metal3 over it; Metal1 over the
# same area with a second via1 array (5 x 2) beside the generator's single via1 row.
proc idv::node {inst x y s} {
    set a [expr {$y + $s * [g $inst m2in]}]
    set b [expr {$y + $s * [lat nout]}]
    if {$s * ($b - $a) < 1.0} { error "node of $inst: head pad too near the node edge (unit too long?)" }
    set hx [lat lane]
    viaarr via2 [gr [expr {$x - $hx + 0.05}]] [gr [expr {min($a, $b) + 0.05}]] \
                [gr [expr {$x + $hx - 0.05}]] [gr [expr {max($a, $b) - 0.05}]]
    # a second via1 array beside the generator's one row (0.22 um from its cuts: its
    # Metal1 pad ends 0.05 um beyond them), Metal1 grown out to the node edge
    set c [expr {$y + $s * ([g $inst m1out] + 0.165)}]
    if {$s * ($b - $c) >= 0.3} {
        viaarr via1 [gr [expr {$x - $hx + 0.05}]] [gr [expr {min($c, $b - $s * 0.05)}]] \
                    [gr [expr {$x + $hx - 0.05}]] [gr [expr {max($c, $b - $s * 0.05)}]]
        rect metal1 [gr [expr {$x - $hx}]] [gr [expr {$y + $s * [g $inst m1in]}]] [gr [expr {$x + $hx}]] [gr $b]
    }
}

# Row extent {ylo yhi} of segment row k in channel ch.
proc idv::rowy {ch k} { variable P; return [lindex [dict get $P yrows $ch] $k] }

# The routing of every segment: rows, risers, verticals, junction via arrays.
proc idv::draw_routes {} {
    variable P
    variable wgap
    variable outl
    variable outw
    set hx [lat lane]
    set gw [expr {$wgap / 2.0}]
    set xings {}   ;# gap "row,g" -> channel -> {ylo yhi} of the row it joins there
    foreach ch {T M B} {
        set k 0
        foreach row [dict get $P rows $ch] {
            lassign [rowy $ch $k] ya yb
            foreach it [lindex $row 1] {
                lassign $it lo hi seg
                lassign $seg net kind terms
                rect metal4 $lo $ya $hi $yb
                if {$kind eq "bus"} {
                    # a bus: Metal4 and Metal5 joined by a via4 array along it
                    viaarr via4 [gr [expr {$lo + 0.05}]] [gr [expr {$ya + 0.05}]] [gr [expr {$hi - 0.05}]] [gr [expr {$yb - 0.05}]]
                }
                foreach t $terms {
                    lassign $t lane x thw side h
                    switch -- $ch/$lane/$side {
                        T/col/top { riser metal3 via3 $x $hx [ry 1] 1 $ya $yb }
                        B/col/bot { riser metal3 via3 $x $hx [ry 0] -1 $ya $yb }
                        M/col/top { riser metal3 via3 $x [lat hhw] [ry 1] -1 $ya $yb }
                        M/col/bot { riser metal3 via3 $x [lat hhw] [ry 0] 1 $ya $yb }
                        T/gap/bot - B/gap/top - M/gap/top - M/gap/bot {
                            set g [string range $h 1 end]
                            set r [expr {($ch eq "T" || ($ch eq "M" && $side eq "top")) ? 1 : 0}]
                            dict set xings $r,$g $ch [list $ya $yb]
                            viaarr via3 [gr [expr {$x - $gw + 0.05}]] [gr [expr {$ya + 0.05}]] [gr [expr {$x + $gw - 0.05}]] [gr [expr {$yb - 0.05}]]
                        }
                        default { error "segment $net: terminal $t in channel $ch" }
                    }
                }
            }
            incr k
        }
    }
    # one-head buses (OUTP, OUTN): Metal3 from the head (or the crossing's gap lane) to the
    # cell edge
    lassign [dict get $P bbox] bx1 by1 bx2 by2
    foreach ch {T B} {
        foreach seg [dict get $P segs $ch] {
            lassign $seg net kind terms
            if {$kind ne "direct"} continue
            lassign [lindex $terms 0] lane x thw side h
            set edge [expr {$ch eq "T" ? $by2 : $by1}]
            if {$lane eq "col"} {
                set s [expr {$ch eq "T" ? 1 : -1}]
                set yc [ry [expr {$ch eq "T" ? 1 : 0}]]
                # from the node: 0.5 um at the lane's width, the trim (outl um of Metal3 outw
                # wide), the lane's width again to the edge
                set a [gr [expr {$yc + $s * ([lat nout] - 0.3)}]]
                set b [gr [expr {$a + $s * 0.8}]]
                set c [gr [expr {$b + $s * $outl}]]
                if {$s * ($edge - $c) < 1.0} { error "OUTP/OUTN trim outl $outl um does not fit between the node and the edge" }
                rect metal3 [gr [expr {$x - $hx}]] $a [gr [expr {$x + $hx}]] $b
                rect metal3 [gr [expr {$x - $outw / 2.0}]] $b [gr [expr {$x + $outw / 2.0}]] $c
                rect metal3 [gr [expr {$x - $hx}]] $c [gr [expr {$x + $hx}]] $edge
            } else {
                set g [string range $h 1 end]
                dict set xings [expr {$ch eq "T" ? 1 : 0}],$g $ch [list $edge $edge]
            }
        }
    }
    # a gap lane crossed in both rows: Metal3 from above down to its M row, from below up to
    # its own, which must lie lower (mpack puts the links that come from above on the upper
    # rows)
    dict for {key d} $xings {
        lassign [split $key ,] r g
        if {$r != 1 || ![dict exists $xings 0,$g]} continue
        set lo [lindex [dict get $d M] 0]
        set hi [lindex [dict get $xings 0,$g M] 1]
        if {$lo < $hi + 0.3 - 1e-6} { error "gap $g is crossed in both rows and their M rows overlap" }
    }
    # the crossings' gap-lane verticals
    dict for {key d} $xings {
        lassign [split $key ,] r g
        set x [gxc $g]
        set x1 [gr [expr {$x - $gw}]]; set x2 [gr [expr {$x + $gw}]]
        if {$r == 1} {
            # T row -> down through row 1 -> M row (Metal3)
            lassign [dict get $d T] ta tb
            lassign [dict get $d M] ma mb
            rect metal3 $x1 $ma $x2 $tb
        } else {
            # B row -> up through row 0 -> M row (Metal3)
            lassign [dict get $d B] ba bb
            lassign [dict get $d M] ma mb
            rect metal3 $x1 $ba $x2 $mb
        }
    }
}

# A column-lane riser of `layer` from the node of the unit row centred at yc (side s: 1 up,
# -1 down) to the far edge of the row ya..yb, with its junction via array on the row.
proc idv::riser {layer via x hx yc s ya yb} {
    # from inside the node (its outer 0.3 um: clear of a longer unit's head)
    set a [expr {$yc + $s * ([lat nout] - 0.3)}]
    set far [expr {$s > 0 ? $yb : $ya}]
    rect $layer [gr [expr {$x - $hx}]] [gr $a] [gr [expr {$x + $hx}]] [gr $far]
    viaarr $via [gr [expr {$x - $hx + 0.05}]] [gr [expr {$ya + 0.05}]] [gr [expr {$x + $hx - 0.05}]] [gr [expr {$yb - 0.05}]]
}

# The AGND trim. A divider's R_o carries crossings (sizing.tcl idiv::chains: the placement
# leaves no crossing-free order of its units) that its R_a strings do not: their via arrays
# would put more wiring in series with each R_o unit than with each R_a unit. Each
# divider's AGND row therefore ends agjump um short of the side vertical and reaches it
# through a via3 array of agcuts cuts onto a Metal3 jumper: in series with the whole R_a
# branch (of that divider alone), it adds to each R_a unit the via resistance the crossings
# add to each R_o unit (agcuts is set from the R+C extraction, the ratio at typ and with
# Magic's high-R and low-R styles: see the header). agrow0: the x where the AGND rows begin.
proc idv::agrow0 {} {
    variable P
    variable wb
    variable agjump
    return [gr [expr {[lindex [dict get $P xside] 0] + $wb / 2.0 + $agjump}]]
}
# The via3 array region {x1 y1 x2 y2} of agcuts cuts at the left end of the AGND row ya..yb:
# 2 columns (0.41 um pitch: one dimension below 1.43 um, V3.b) and agcuts / 2 rows.
proc idv::agvias {ya yb} {
    variable agcuts
    if {$agcuts < 2 || $agcuts % 2} { error "agcuts $agcuts: an even number of cuts, 2 or more" }
    set r [expr {$agcuts / 2}]
    set h [expr {0.2 + ($r - 1) * 0.41}]
    if {$h > $yb - $ya - 0.2} { error "agcuts $agcuts: [format %.2f $h] um of via rows do not fit in the AGND row" }
    set x1 [gr [expr {[agrow0] + 0.15}]]
    set yc [expr {($ya + $yb) / 2.0}]
    return [list $x1 [gr [expr {$yc - $h / 2.0}]] [gr [expr {$x1 + 0.61}]] [gr [expr {$yc + $h / 2.0}]]]
}

# Bus pins and AGND's vertical and trims; the ring; VSS.
proc idv::draw_periphery {} {
    variable P
    variable wb
    set bbox [dict get $P bbox]
    lassign $bbox bx1 by1 bx2 by2
    lassign [dict get $P ring] RX1 RY1 RX2 RY2
    set h [expr {$wb / 2.0}]
    dict for {net pin} [dict get $P pins] {
        # the net's row in each outer channel
        set ys {}
        foreach ch {T B} {
            set k 0
            foreach row [dict get $P rows $ch] {
                foreach it [lindex $row 1] {
                    if {[lindex $it 2 0] eq $net} { dict set ys $ch [rowy $ch $k] }
                }
                incr k
            }
        }
        lassign $pin side px layer
        if {$layer eq "metal3"} {
            # one-head bus: its riser reaches the edge (draw_routes)
            edge_pin $net metal3 $side $px $bbox 0.5 1.0 1.0
        } elseif {$side eq "left"} {
            lassign [dict get $ys T] ta tb
            lassign [dict get $ys B] ba bb
            # Metal3, Metal4 and Metal5 stacked from the B row to the T row, from the left
            # edge; the pin on it at mid height: the two halves meet only there
            set xs [lindex [dict get $P xside] 0]
            set x1 $bx1; set x2 [gr [expr {$xs + $h}]]
                viaarr via3 [gr [expr {$x1 + 0.05}]] [gr [expr {$ba + 0.05}]] [gr [expr {$x2 - 0.05}]] [gr [expr {$tb - 0.05}]]
                viaarr via4 [gr [expr {$x1 + 0.05}]] [gr [expr {$ba + 0.05}]] [gr [expr {$x2 - 0.05}]] [gr [expr {$tb - 0.05}]]
            # each row to the vertical through its trim (agrow0): a via3 array onto a Metal3
            # jumper that runs into the vertical's Metal3
            foreach {ya yb} [list $ta $tb $ba $bb] {
                lassign [agvias $ya $yb] v1 v2 v3 v4
                rect metal3 [gr [expr {$x2 - 1.0}]] $ya [gr [expr {$v3 + 0.05}]] $yb
                viaarr via3 $v1 $v2 $v3 $v4
            }
            set ym [gr [expr {([ry 0] + [ry 1]) / 2.0}]]
            edge_pin $net metal5 left $ym $bbox 0.5 1.0 1.0
        } else {
            set ch [expr {$side eq "top" ? "T" : "B"}]
            lassign [dict get $ys $ch] a b
            set x1 [gr [expr {$px - $h}]]; set x2 [gr [expr {$px + $h}]]
            if {$ch eq "T"} { rect metal5 $x1 $a $x2 $by2 } else { rect metal5 $x1 $by1 $x2 $b }
            viaarr via4 [gr [expr {$x1 + 0.05}]] [gr [expr {$a + 0.05}]] [gr [expr {$x2 - 0.05}]] [gr [expr {$b - 0.05}]]
            edge_pin $net metal5 $side $px $bbox 0.5 1.0 1.0
        }
    }
    lay::ring $RX1 $RY1 $RX2 $RY2 0.6 0.4
    edge_pin VSS metal1 bottom [gr [expr {$RX1 + 4.0}]] $bbox 0.5 1.0 1.0
}

# The divider (P or N) a net belongs to, "" for AGND and VSS.
proc idv::divider {net} {
    if {[regexp {^(DP|OUTP|PO|PA)} $net]} { return P }
    if {[regexp {^(DN|OUTN|NO|NA)} $net]} { return N }
    return ""
}

proc idv::draw_all {} {
    variable P
    plan_lattice
    plan_nets
    plan_segments
    plan_place
    plan_rows
    plan_y
    draw_units
    draw_routes
    draw_periphery
    # EXTBlock: one rectangle over every unit's poly, 0.2 um (x) and 0.18 um (y) beyond it
    set bs [dict get $P bodies]
    set x1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 3}]]
    extblock [list [gr [expr {$x1 - 0.2}]] [gr [expr {$y1 - 0.18}]] [gr [expr {$x2 + 0.2}]] [gr [expr {$y2 + 0.18}]]]
    return [dict get $P bbox]
}

# ------------------------------------------------------------------ top
# Any error: message and exit 1 (no GDS is left, the old one was deleted above).
if {[catch {
    lay::begin idiv
    set bbox [idv::draw_all]
    set got [lay::write $out idiv]
    foreach a $got b $bbox {
        if {abs($a - $b) > 0.001} { error "cell box {$got} is not the planned {$bbox}" }
    }
} msg]} {
    puts stderr "layout.tcl: $msg\n$::errorInfo"
    exit 1
}
puts "idiv: [lindex $got 2] x [lindex $got 3] um"
quit -noprompt
