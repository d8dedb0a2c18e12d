# idiv sizing: the hand analysis of the DAC core's 15:1 current divider pair.
#
# Sourced by tclsh (netlist, benches, tests) and by Magic (layout): pure Tcl, no tcllib,
# needs lib/hovrat.tcl (hovrat::kit_rppd) and the array's sizing (cells/usrc_array/
# sizing.tcl: its share of the DAC budget and its unit current). `idiv::sizing` returns one
# dict; the unit W and L, the placement, the chains and every derived limit come from it,
# so netlist, layout, geometry check and benches cannot drift. Limits derived here are in
# dict key `limits` (spec row -> SI value); tests/test_spec.tcl ties each spec row to it.
#
# 1. Topology (one divider; the pair is two of them, P and N). The binary half of the
#    array sinks I_in (the bits that are on: 0 .. 15 units of I_UNIT) out of the divider's
#    input node DP. Two branches feed it:
#      R_o  DP -> OUTP (the summing node): 15 unit resistors in series      R_o = 15 R_u
#      R_a  DP -> AGND (analog ground, held at the summing-node voltage by the op-amp
#           block's follower): 4 parallel strings of 4 units in series      R_a =    R_u
#    With V(AGND) = V(OUTP) the current splits by conductance: I_OUTP = I_in R_a / (R_a +
#    R_o) = I_in / 16, I_AGND = 15/16 I_in. Every branch is made of the one unit resistor,
#    so the ratio is exact whatever the sheet resistance, the corner or the temperature.
#    The node DP sits below the summing node by the drop I_in R_a R_o / (R_a + R_o) =
#    15/16 I_in R_u; the string of R_a and R_o, R_tot = 16 R_u, is what a difference dV =
#    V(AGND) - V(OUTP) drives: it adds dV / R_tot to I_OUTP whatever the code.
#    Why this split of 31 units (and not R_o = 15 R, R_a = one R, 16 units): the ratio's
#    random error is (15/16) sqrt(var(R_a)/R_a^2 + var(R_o)/R_o^2) = k_net sigma_u with
#    k_net = (15/16) sqrt(1/15 + 1/16) = 0.34 here, against 0.97 with a single R_a unit:
#    the same sigma in a quarter of the area.
#
# 2. Budget. The array's sizing (cells/usrc_array/sizing.tcl section 2) gives the divider
#    15 % of the DAC's 0.5 LSB variance: D = 0.5 sqrt(0.15) = 0.194 LSB at mean + 3 sigma.
#    A ratio error eps (relative) scales the binary half (15 LSB at its full code), so the
#    step 15 -> 16 (and every major carry) moves by 15.06 eps LSB (end-point), the INL at
#    code 15 by 14.1 eps (`carry`). Linear split of the share, conservative:
#      random      3 sigma_eps      <= 80 % of D / 15.06   -> sigma_eps,max (row div_sigma)
#      systematic  |eps|            <= 20 % of D / 15.06, of which
#                    one half for the divider's own error (rows div_ratio_typ/_max: the
#                    layout's wires and contacts; the P/N difference, row div_pn)
#                    one half for the change of dV over the codes (row amp_agnd of the
#                    op-amp block, below)
#
# 3. Unit size. Per unit resistor (kit model, resistors_mod_mismatch.lib: body mismatch
#    smm_rsh % um Pelgrom, W and L edges smm_w, smm_l; the heads do not vary):
#        sigma_u = f_body sqrt((smm_rsh)^2 / (W L) + (smm_w / W)^2 / L + (smm_l / L)^2 / W)
#    (measured on this kit, 2000 samples: 4 x 9 um 0.259 % against 0.261 %, 2 x 2 um
#    0.786 % against 0.794 %). The design takes sigma_eps = sigma_eps,max / 2 (resistor area
#    is cheap; the margin covers what the model does not: gradients, contact spread).
#    R_u is set by the compliance of the binary sources: V(DP) = v_sum - 15/16 I_in R_u
#    must stay above the array's compliance limit (row arr_comp, 0.60 V) plus a guard of
#    20 mV with I_in = 15 units at the array's largest unit current (row arr_i_max) and
#    R_u at its largest (wcs sheet, 125 C): the largest R_u that does so, because the AGND
#    tolerance (section 5) grows with the drop. W from the area and the squares, rounded
#    up to 0.1 um (and at least wmin); L then the largest on the 0.1 um grid within R_u.
#        R_u = rsh L / (W + dw) + 2 rzspec / W        (dw = 12 nm, rzspec 35 ohm um)
#
# 4. Compliance row (div_vdp): V(DP) at the full binary code, every corner and
#    temperature, >= the array's compliance limit (0.60 V): the drop is the divider's.
#
# 5. AGND tolerance. With the divider's own ratio at its limit, the change of dV across
#    the codes that keeps |eps| within the systematic share is
#        dV_max = eps_agnd I_out,fs R_tot          (I_out,fs = 15 units / 16, R_tot 16 R_u)
#    at the smallest R_tot (bcs sheet, -40 C) and the smallest unit current (arr_i_min),
#    rounded down to 0.01 mV: row amp_agnd of the op-amp block (the limit it must meet) and
#    row div_agnd (the tolerance the divider bench measures must reach it). A dV that does
#    not change with the code only adds dV / R_tot to both summing nodes (an offset and an
#    output common-mode shift, rows vocm), which end-point DNL and INL do not see.
#
# 6. Placement. 62 units in 2 rows of 31 columns, between one dummy column at each end
#    (2 x 33 places), mirror-symmetric about the vertical axis through the centre column:
#    every place's mirror image holds a unit of the same role (PO PA NO NA: divider P or N,
#    branch o or a), so every role's x centroid is the axis exactly. The two places on the
#    axis go to PO (top row) and NO (bottom row). The roles alternate P / N along each row
#    and between the rows (distance d from the axis in columns: top row P at even d, bottom
#    row P at odd d), so P and N are interdigitated and the bottom row is the top row with
#    P and N exchanged. Within each divider the branch o or a of every mirror pair is
#    chosen (exhaustively, `assign`) so that the rows are balanced (PA: 4 pairs in each
#    row; PO: 4 pairs in its odd row, 3 and the axis unit in the other) and a quadratic
#    gradient (centre-symmetric) gives the same mean error to R_o and R_a: sum of d^2 over
#    the o units / 15 = over the a units / 16 (exact here), ties broken towards the smaller
#    sum, then lexicographically. The rows' y centroids cannot both be exact (15 units in
#    2 rows): PO sits 1/30 of the row pitch off the middle (`gradient`).
#    Chains (`chains`): the order in which the layout wires each role's units, DP end
#    first. Every unit of a branch should see the same wiring in series, whichever branch
#    it is in. A link that crosses a row (its two heads on different sides of it) carries
#    more wire and vias than one that does not: R_o runs from its leftmost unit to an outer
#    channel with the fewest such crossings its places allow (3, every link at most 7
#    columns), R_a's strings (two on each side of the axis, four units each) with none;
#    the layout puts the crossings' vias, per R_o unit, in series with the R_a branch
#    (layout.tcl, the AGND trim), and the two dividers' AGND rows apart (each divider's
#    strings end in the channel where the other's input bus lies).
#
# 7. Pitches (layout.tcl draws them): the kit generator's rppd box (bar 0, guard 0) is
#    W x (L + 0.86) um (heads 0.43 um each); column pitch px = W + gx, row pitch py =
#    L + 0.86 + gy, gx and gy the gaps the layout needs for its wires.

namespace eval idiv {}

if {[info commands ::usrc_array::sizing] eq ""} {
    source [file join [file dirname [file normalize [info script]]] .. usrc_array sizing.tcl]
}

# Resistance (ohm) of a unit at a sheet resistance and temperature (hand model, section 3).
proc idiv::r_unit {kr rsh w l {temp 27.0}} {
    set dt [expr {$temp - 27.0}]
    set body [expr {$rsh * $l / ($w + [dict get $kr dw]) * (1.0 + [dict get $kr tc1] * $dt + [dict get $kr tc2] * $dt * $dt)}]
    set head [expr {2.0 * [dict get $kr rzspec] * 1e6 / $w * (1.0 + [dict get $kr tc1rc] * $dt)}]
    return [expr {$body + $head}]
}

# Relative sigma of one unit (section 3).
proc idiv::sigma_unit {kr w l} {
    set a [expr {([dict get $kr smm_rsh] / 100.0) ** 2 / ($w * $l)}]
    set b [expr {([dict get $kr smm_w] / $w) ** 2 / $l}]
    set c [expr {([dict get $kr smm_l] / $l) ** 2 / $w}]
    set rs [dict get $kr rsh typ]
    set body [expr {$rs * $l / ($w + [dict get $kr dw])}]
    set fb [expr {$body / [r_unit $kr $rs $w $l]}]
    return [expr {$fb * sqrt($a + $b + $c)}]
}

# The network: k_net (sigma of the ratio per unit sigma) and the ideal ratio.
proc idiv::k_net {} { return [expr {15.0 / 16.0 * sqrt(1.0 / 15.0 + 1.0 / 16.0)}] }

# End-point DNL at the major carry and largest INL (LSB) per unit ratio error of the
# binary half, from the 8-bit transfer itself (unary 16 LSB, binary half 15 LSB).
proc idiv::carry {} {
    set eps 1e-4
    set tr {}
    for {set n 0} {$n < 256} {incr n} {
        lappend tr [expr {16.0 * ($n >> 4) + ($n & 15) * (1.0 + $eps)}]
    }
    lassign [usrc_array::dnl_inl $tr] dnl inl
    return [list [expr {[usrc_array::maxabs $dnl] / $eps}] [expr {[usrc_array::maxabs $inl] / $eps}]]
}

# ---------------------------------------------------------------- placement (section 6)
# Column c = 0 .. 30 of the active units, axis column 15; row t (top) and b (bottom). A
# place is {row col} with row 1 = top, 0 = bottom (placement rows list the top row first).
# Distance from the axis: d = |c - 15|.

# Exhaustive choice of the o pairs of divider P: returns {S_odd S_even}: the distances d of
# the mirror pairs that carry PO in P's odd-d row and in its even-d row (the axis unit is
# PO's own). The rest of P's pairs carry PA.
proc idiv::assign {} {
    set odd {}; set even {}
    for {set d 1} {$d <= 15} {incr d} { if {$d % 2} { lappend odd $d } else { lappend even $d } }
    set best {}; set bestv {}
    foreach s0 [combos $odd 4] {
        foreach s1 [combos $even 3] {
            set so 0.0
            foreach d [concat $s0 $s1] { set so [expr {$so + 2.0 * $d * $d}] }
            set sa 0.0
            foreach d [concat $odd $even] { if {$d ni $s0 && $d ni $s1} { set sa [expr {$sa + 2.0 * $d * $d}] } }
            set v [expr {abs($so / 15.0 - $sa / 16.0)}]
            set key [list $v $so $s0 $s1]
            if {$best eq "" || $v < $bestv - 1e-9 || (abs($v - $bestv) <= 1e-9 && [lindex $best 1] > $so + 1e-9)} {
                set best $key; set bestv $v
            }
        }
    }
    return [lrange $best 2 3]
}

# All k-element subsets of a list, in lexicographic order of positions.
proc idiv::combos {xs k} {
    if {$k == 0} { return [list {}] }
    set out {}
    for {set i 0} {$i <= [llength $xs] - $k} {incr i} {
        foreach rest [combos [lrange $xs [expr {$i + 1}] end] [expr {$k - 1}]] {
            lappend out [concat [list [lindex $xs $i]] $rest]
        }
    }
    return $out
}

# The role of every active place: dict {row col} -> PO PA NO NA.
proc idiv::roles {} {
    lassign [assign] s_odd s_even
    set roles {}
    for {set c 0} {$c < 31} {incr c} {
        set d [expr {abs($c - 15)}]
        foreach row {1 0} {
            # top row: P at even d (the axis included), bottom row: P at odd d
            set p [expr {($row == 1) == ($d % 2 == 0)}]
            # P's own o distances; N is P with the rows exchanged
            set o [expr {$d == 0 || ($d % 2 ? $d in $s_odd : $d in $s_even)}]
            set div [expr {$p ? "P" : "N"}]
            dict set roles [list $row $c] $div[expr {$o ? "O" : "A"}]
        }
    }
    return $roles
}

# Placement rows of the active units (top row first): 2 rows of 31; the end dummies (one
# column at each end, `ends`) are not in it.
proc idiv::placement_rows {roles} {
    set rows {}
    foreach row {1 0} {
        set r {}
        for {set c 0} {$c < 31} {incr c} { lappend r [dict get $roles [list $row $c]] }
        lappend rows $r
    }
    return $rows
}

# The roles dict of placement rows (the inverse of placement_rows): {row c} -> role.
proc idiv::roles_of {rows} {
    if {[llength $rows] != 2} { error "idiv: a placement is 2 rows, got {$rows}" }
    set roles {}
    foreach row {1 0} prow $rows {
        if {[llength $prow] != 31} { error "idiv: a placement row is 31 places, got {$prow}" }
        set c 0
        foreach r $prow {
            if {$r ni {PO PA NO NA}} { error "idiv: role '$r' in a placement is not PO PA NO NA" }
            dict set roles [list $row $c] $r
            incr c
        }
    }
    return $roles
}

# Chains (section 6): dict PO -> {places in order DP .. OUTP}, PA -> {4 strings, each places
# DP .. AGND}; likewise NO, NA. The layout links consecutive units head to head in the
# channel between the rows (M) or beside them (T above row 1, B below row 0); every unit
# has one head in M and one in its outer channel, so a link whose heads face different
# channels must cross a row in a column gap (a crossing: two via arrays and a gap-lane wire
# more than a link). A divider's home row is that of its leftmost R_o unit: its input bus
# lies in that row's outer channel, its R_a strings end in the other one (its AGND row:
# divider N's lies in the channel where P's input bus lies, so the two AGND rows are apart).
#   R_o: from the leftmost unit, every link at most 7 columns long, ending in an outer
#        channel (its summing-node pin rises to the cell edge there): the order with the
#        fewest crossings (3 in the declared placement; none has fewer), then the shortest
#        sum of link spans, then the axis unit (column 15) nearest the middle of the chain.
#   R_a: on each side of the axis two strings of four, each from a unit in the home row to
#        the other outer channel: the fewest crossings (none), then the fewest links over
#        one point of M (the rows M needs, R_o's links counted), then the shortest spans;
#        the string that starts nearer the axis first.
# R_o's crossings, which R_a lacks, are balanced in the layout (its AGND trim). The result
# is cached per placement (the search takes a few tenths of a second).
namespace eval idiv { variable chains_cache {} }
proc idiv::chains {roles} {
    variable chains_cache
    if {[dict exists $chains_cache $roles]} { return [dict get $chains_cache $roles] }
    set out {}
    foreach div {P N} {
        set o {}; set a {}
        dict for {p r} $roles {
            if {$r eq "${div}O"} { lappend o $p }
            if {$r eq "${div}A"} { lappend a $p }
        }
        # units in x order, the top row first at one column
        set o [lsort -integer -index 1 [lsort -integer -index 0 -decreasing $o]]
        set first [lindex $o 0]
        set home [lindex $first 0]
        set ochain [chain_search $first $o 7]
        if {$ochain eq ""} { error "idiv sizing: no chain through the ${div}O units {$o}" }
        dict set out ${div}O $ochain
        set strings {}
        foreach side {left right} {
            set s {}
            foreach p [lsort -integer -index 1 [lsort -integer -index 0 -decreasing $a]] {
                if {($side eq "left") == ([lindex $p 1] < 15)} { lappend s $p }
            }
            if {[llength $s] != 8} { error "idiv sizing: ${div}A has [llength $s] units on the $side, expected 8" }
            lappend strings {*}[strings_search $s $home [minter $ochain]]
        }
        dict set out ${div}A $strings
    }
    dict set chains_cache $roles $out
    return $out
}

# The channel a head of a unit in `row` faces (s: t top, b bottom): 2 above row 1 (T), 1
# between the rows (M), 0 below row 0 (B).
proc idiv::hchan {row s} { return [expr {$row + ($s eq "t" ? 1 : 0)}] }

# A unit in row r entered from channel cur: {the channel it leaves to, 1 for a crossing};
# a crossing (the unit has no head in cur) enters it at its head in M.
proc idiv::step {r cur} {
    if {[hchan $r t] == $cur} { return [list [hchan $r b] 0] }
    if {[hchan $r b] == $cur} { return [list [hchan $r t] 0] }
    return [list [expr {$r == 1 ? 2 : 0}] 1]
}

# R_o: the chain through `units` from `first` (entered from its outer channel), every link
# at most maxspan columns, ending in an outer channel (see idiv::chains); "" if none.
# Depth-first, the nearer units first, bounded by the best found; the crossings allowed
# grow from 0 until a chain is found.
proc idiv::chain_search {first units maxspan} {
    variable CS
    set nb {}
    foreach u $units {
        set l {}
        foreach v $units {
            set d [expr {abs([lindex $v 1] - [lindex $u 1])}]
            if {$v ne $u && $d <= $maxspan} { lappend l [list $d $v] }
        }
        dict set nb $u [lmap e [lsort -integer -index 0 $l] { lindex $e 1 }]
    }
    set CS [dict create best "" key "" n [llength $units] nb $nb units $units]
    lassign $first r c
    lassign [step $r [expr {$r == 1 ? 2 : 0}]] ex
    dict set CS xmax [llength $units]
    chain_dfs [list $first] $ex 0 0
    return [dict get $CS best]
}
proc idiv::chain_dfs {path cur nx span} {
    variable CS
    set bk [dict get $CS key]
    if {[llength $path] == [dict get $CS n]} {
        if {$cur == 1} return
        set ax [lsearch -index 1 $path 15]
        set key [list $nx $span [expr {$ax < 0 ? 99 : abs(2 * $ax + 1 - [llength $path])}]]
        if {$bk eq "" || [keyless $key $bk]} {
            dict set CS key $key
            dict set CS best $path
        }
        return
    }
    set lc [lindex $path end 1]
    # the links without a crossing first, each group nearest first
    set kids {}
    foreach u [dict get $CS nb [lindex $path end]] {
        if {$u in $path} continue
        lappend kids [concat [list $u] [step [lindex $u 0] $cur]]
    }
    foreach k [lsort -integer -index 2 $kids] {
        lassign $k u ex x
        lassign $u r c
        set d [expr {abs($c - $lc)}]
        set n [expr {$nx + $x}]
        if {$n > [dict get $CS xmax]} continue
        set bk [dict get $CS key]
        if {$bk ne "" && ($n > [lindex $bk 0] || ($n == [lindex $bk 0] && $span + $d + [rest $path $u] > [lindex $bk 1]))} continue
        chain_dfs [concat $path [list $u]] $ex $n [expr {$span + $d}]
    }
}

# A lower bound of the span still to come once u follows path: from u to the nearer end
# of the columns not yet visited, and across them.
proc idiv::rest {path u} {
    variable CS
    set lo 99; set hi -1
    foreach v [dict get $CS units] {
        if {$v in $path || $v eq $u} continue
        set c [lindex $v 1]
        if {$c < $lo} { set lo $c }
        if {$c > $hi} { set hi $c }
    }
    if {$hi < 0} { return 0 }
    set c [lindex $u 1]
    return [expr {$hi - $lo + min(abs($c - $lo), abs($c - $hi))}]
}

# Key a before key b (lists of numbers compared element by element)?
proc idiv::keyless {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

# R_a on one side: two strings of four through `units` (see idiv::chains), busy the M
# intervals of R_o (idiv::minter). Strings with no crossing are tried first, then those
# with two (a string from one outer channel to the other has an even number).
proc idiv::strings_search {units home busy} {
    set end [expr {$home == 1 ? 0 : 2}]
    set in [expr {$home == 1 ? 2 : 0}]
    set u0 [lindex $units 0]
    for {set xmax 0} {$xmax <= 4} {incr xmax 2} {
        # every string, indexed by its set of units
        set byset {}
        foreach u $units {
            if {[lindex $u 0] != $home} continue
            foreach s [string_dfs [list $u] [lindex [step $home $in] 0] 0 0 $units $end $xmax] {
                dict lappend byset [lsort [lindex $s 0]] [concat $s [list [minter [lindex $s 0]]]]
            }
        }
        set best ""; set bk ""
        dict for {set1 ss1} $byset {
            if {$u0 ni $set1} continue
            set set2 {}
            foreach u $units { if {$u ni $set1} { lappend set2 $u } }
            set set2 [lsort $set2]
            if {![dict exists $byset $set2]} continue
            foreach s1 $ss1 {
                lassign $s1 p1 x1 sp1 iv1
                foreach s2 [dict get $byset $set2] {
                    lassign $s2 p2 x2 sp2 iv2
                    set key [list [expr {$x1 + $x2}] [density [concat $busy $iv1 $iv2]] [expr {$sp1 + $sp2}]]
                    if {$bk eq "" || [keyless $key $bk]} { set bk $key; set best [list $p1 $p2] }
                }
            }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} { error "idiv sizing: no R_a strings through {$units}" }
    return [lsort -command [list apply {{a b} {
        expr {abs([lindex $a 0 1] - 15) - abs([lindex $b 0 1] - 15)}}}] $best]
}
# Every string of four from path (entered from cur) through units, ending in channel end
# with at most xmax crossings: list of {places crossings span}.
proc idiv::string_dfs {path cur nx span units end xmax} {
    if {[llength $path] == 4} {
        if {$cur != $end} { return {} }
        return [list [list $path $nx $span]]
    }
    set out {}
    set lc [lindex $path end 1]
    foreach u $units {
        if {$u in $path} continue
        lassign $u r c
        lassign [step $r $cur] ex x
        if {$nx + $x > $xmax} continue
        lappend out {*}[string_dfs [concat $path [list $u]] $ex [expr {$nx + $x}] [expr {$span + abs($c - $lc)}] $units $end $xmax]
    }
    return $out
}

# The column intervals a chain (its first unit entered from its outer channel) occupies in
# M: its links there (between the columns of their heads) and the M part of a crossing
# (half a column beside the head it enters), a chain ending in M its last column.
proc idiv::minter {path} {
    set cur [expr {[lindex $path 0 0] == 1 ? 2 : 0}]
    set out {}
    set prev ""
    foreach u $path {
        lassign $u r c
        lassign [step $r $cur] ex x
        if {$prev ne ""} {
            set pc [lindex $prev 1]
            if {$x} {
                set g [expr {$pc < $c ? $c - 0.5 : $c + 0.5}]
                lappend out [list [expr {min($g, $c)}] [expr {max($g, $c)}]]
            } elseif {$cur == 1} {
                lappend out [list [expr {min($pc, $c)}] [expr {max($pc, $c)}]]
            }
        }
        set cur $ex
        set prev $u
    }
    if {$cur == 1} { lappend out [list [lindex $prev 1] [lindex $prev 1]] }
    return $out
}

# The largest number of intervals {lo hi} that share a point.
proc idiv::density {ivs} {
    # a sweep over the ends, a start before an end at one point (closed intervals)
    set ev {}
    foreach iv $ivs { lappend ev [list [lindex $iv 0] 0] [list [lindex $iv 1] 1] }
    set m 0; set n 0
    foreach e [lsort -real -index 0 [lsort -integer -index 1 $ev]] {
        if {[lindex $e 1]} { incr n -1 } else { incr n; if {$n > $m} { set m $n } }
    }
    return $m
}

# Gradient errors of the ratio (relative, per divider) from the placement: linear x and y
# (1 %/mm) and quadratic (1 % at the outer active corner); places at x = (c - 15) px,
# y = +-py/2.
proc idiv::gradient {roles px py} {
    set xc [expr {15.0 * $px}]; set yc [expr {$py / 2.0}]
    set q0 [expr {$xc * $xc + $yc * $yc}]
    set out {}
    foreach div {P N} {
        foreach {name fn} [list lin_x {{x y} {expr {0.01 * $x / 1000.0}}} \
                                lin_y {{x y} {expr {0.01 * $y / 1000.0}}} \
                                quad  [list {x y} "expr {0.01 * (\$x * \$x + \$y * \$y) / $q0}"]] {
            set eo 0.0; set no 0; set ea 0.0; set na 0
            dict for {p r} $roles {
                lassign $p row c
                set x [expr {($c - 15) * $px}]; set y [expr {($row - 0.5) * $py}]
                set e [apply $fn $x $y]
                if {$r eq "${div}O"} { set eo [expr {$eo + $e}]; incr no }
                if {$r eq "${div}A"} { set ea [expr {$ea + $e}]; incr na }
            }
            # ratio R_a / (R_a + R_o): d ln r = (15/16) (mean e_a - mean e_o)
            dict set out $div $name [expr {15.0 / 16.0 * ($ea / $na - $eo / $no)}]
        }
    }
    return $out
}

# ---------------------------------------------------------------- the dict
proc idiv::sizing {{kitdir ""}} {
    if {$kitdir eq ""} {
        if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set" }
        set kitdir [file join $::env(PDK_ROOT) ihp-sg13g2]
    }
    set kr [hovrat::kit_rppd $kitdir]
    set arr [usrc_array::sizing $kitdir]
    set I_UNIT [dict get $arr I_UNIT]
    set I_LSB  [dict get $arr I_LSB]
    set alim [dict get $arr limits]

    # section 2
    set D [expr {0.5 * sqrt([dict get $arr share_div])}]
    lassign [carry] k_dnl k_inl
    set eps_share [expr {$D / $k_dnl}]
    set sig_max [expr {0.8 * $eps_share / 3.0}]
    set eps_sys [expr {0.2 * $eps_share}]
    # the budget as the spec table states it (condition ratio_sys_max), rounded down
    set eps_sys_cond [expr {floor($eps_sys * 1e4 + 1e-9) / 1e4}]
    set eps_div [expr {$eps_sys / 2.0}]
    set eps_agnd [expr {$eps_sys / 2.0}]
    set knet [k_net]

    # section 3: the largest R_u within the compliance, then W and L
    set vsum 0.70
    set comp [dict get $alim arr_comp]
    set guard 0.020
    set iin_max [expr {15.0 * [dict get $alim arr_i_max]}]
    set drop_max [expr {$vsum - $comp - $guard}]
    set Ru_wc_max [expr {$drop_max / ($iin_max * 15.0 / 16.0)}]
    set sig_des [expr {$sig_max / 2.0}]
    set sigu_des [expr {$sig_des / $knet}]
    set wmin 1.0
    # start from the Pelgrom area of the body term alone, then grow W until the full
    # model meets the design sigma with the largest L that keeps R_u(wcs, 125 C) in bounds
    set WL [expr {([dict get $kr smm_rsh] / 100.0 / $sigu_des) ** 2}]
    set sq [expr {$Ru_wc_max / [r_unit $kr [dict get $kr rsh wcs] 1.0 1.0 125.0] * [r_unit $kr [dict get $kr rsh typ] 1.0 1.0 27.0] / [dict get $kr rsh typ]}]
    set W [hovrat::round_to [expr {max($wmin, sqrt($WL / $sq))}] 0.1]
    for {set i 0} {$i < 100} {incr i} {
        # the largest L on the 0.1 um grid with R_u(wcs, 125 C) <= Ru_wc_max
        set L [expr {floor(($Ru_wc_max - [r_unit $kr [dict get $kr rsh wcs] $W 0.0 125.0]) \
            / ([r_unit $kr [dict get $kr rsh wcs] $W 1.0 125.0] - [r_unit $kr [dict get $kr rsh wcs] $W 0.0 125.0]) * 10.0 + 1e-9) / 10.0}]
        if {$L >= 0.5 && [sigma_unit $kr $W $L] <= $sigu_des} break
        set W [expr {round(($W + 0.1) * 10.0) / 10.0}]
    }
    if {$i == 100} { error "idiv sizing: no W up to [format %.1f $W] um meets sigma_u $sigu_des" }
    set sigu [sigma_unit $kr $W $L]
    set sig_pred [expr {$knet * $sigu}]
    set Ru [r_unit $kr [dict get $kr rsh typ] $W $L]
    set Ru_wc [r_unit $kr [dict get $kr rsh wcs] $W $L 125.0]
    set Ru_bc [r_unit $kr [dict get $kr rsh bcs] $W $L -40.0]
    set drop_typ [expr {15.0 * $I_UNIT * 15.0 / 16.0 * $Ru}]
    set drop_wc [expr {$iin_max * 15.0 / 16.0 * $Ru_wc}]

    # section 5
    set iout_min [expr {15.0 * [dict get $alim arr_i_min] / 16.0}]
    set dv_raw [expr {$eps_agnd * $iout_min * 16.0 * $Ru_bc}]
    set dv_max [expr {floor($dv_raw * 1e5 + 1e-9) / 1e5}]

    # sections 6, 7
    set roles [roles]
    set rows [placement_rows $roles]
    # the gaps the layout needs (cells/idiv/layout.tcl checks both): gx, between two columns,
    # one gap-lane vertical (Metal3, 1.2 um) at 0.24 um (Mn.e) from the column lanes
    # (the heads' nodes, w - 0.14 wide): 1.2 + 2 x 0.24 - 0.14 = 1.54, on the 0.1 um grid 1.6;
    # gy, between the rows: six Metal4 rows of 1.3 um at 0.3 um (9.3; the chains put up to
    # three links of each divider over one point of the channel, placement_swap and
    # placement_flip as many), 0.3 um clear of the head nodes of both rows (the risers of
    # both rows pass between the rows), which reach 1.025 um beyond the poly:
    # 9.3 + 2 x (0.3 + 1.025) = 11.95
    set gx 1.6; set gy 11.95
    set px [expr {$W + $gx}]
    set py [expr {$L + 0.86 + $gy}]
    set grad [gradient $roles $px $py]
    set ch [chains $roles]

    # the current path (array and divider): their 80 + 15 % of the DNL and INL variance
    set lim_path [expr {floor(0.5 * sqrt([dict get $arr share_array] + [dict get $arr share_div]) * 100.0 + 1e-9) / 100.0}]

    # the limits, each rounded down (max side) to 2 digits of its unit as the table states it
    set r2 [lambda_floor]
    set limits [dict create \
        div_ratio_typ [apply $r2 $eps_div 1e4] \
        div_ratio_max [apply $r2 $eps_div 1e4] \
        div_pn        [apply $r2 $eps_div 1e4] \
        div_sigma     [apply $r2 $sig_max 1e4] \
        div_vdp       $comp \
        div_agnd      $dv_max \
        ipath_dnl     $lim_path \
        ipath_inl     $lim_path \
    ]
    # limits this analysis sets for a block not built yet (the op-amp block's AGND row)
    set limits_other [dict create amp_agnd $dv_max]

    return [dict create \
        I_UNIT $I_UNIT I_LSB $I_LSB I_REF [dict get $arr I_REF] v_sum $vsum \
        kit_rppd $kr \
        share_div [dict get $arr share_div] D_div $D k_dnl_carry $k_dnl k_inl_carry $k_inl \
        eps_share $eps_share sig_eps_max $sig_max sig_eps_design $sig_des \
        eps_sys_max $eps_sys eps_sys_cond $eps_sys_cond eps_div_max $eps_div eps_agnd_max $eps_agnd \
        k_net $knet sigma_u_design $sigu_des sigma_u_pred $sigu sig_eps_pred $sig_pred \
        sigpair_pred $sig_pred sigpair_max $sig_max \
        w_r $W l_r $L R_u $Ru R_u_wc $Ru_wc R_u_bc $Ru_bc R_tot [expr {16.0 * $Ru}] \
        Ru_wc_max $Ru_wc_max comp_limit $comp comp_guard $guard \
        iin_max $iin_max drop_typ $drop_typ drop_wc $drop_wc vdp_min_hand [expr {$vsum - $drop_wc}] \
        iout_min $iout_min dv_agnd_raw $dv_raw dv_agnd_max $dv_max \
        n_o 15 n_a_strings 4 n_a_series 4 \
        gx $gx gy $gy px $px py $py rows 2 cols 31 ends 1 \
        placement $rows chains $ch gradient $grad units [units $ch] \
        lim_path $lim_path limits $limits limits_other $limits_other \
        hand_sigma [dict create bench mc figure sigma_ratio pred $sig_pred max $sig_max values_per_sample 2] \
    ]
}

# x rounded down to 2 significant digits of x * scale (the table's unit), back in SI.
proc idiv::lambda_floor {} {
    return {{x scale} {
        set v [expr {$x * $scale}]
        set e [expr {int(floor(log10($v))) - 1}]
        set q [expr {10.0 ** $e}]
        return [expr {floor($v / $q + 1e-9) * $q / $scale}]
    }}
}

# Every resistor of the cell from the chains (netlist order): list of {inst n1 n2 place
# role}; n1 is the end nearer DP (DN), the dummies sit in the end columns (place {row c}
# with c = -1 or 31) with both terminals on VSS. cells/idiv/idiv.sp is written in this
# order with these nodes (tests/test_idiv_sizing.tcl holds the two against each other).
proc idiv::units {chains} {
    set out {}
    foreach div {P N} in {DP DN} sumnode {OUTP OUTN} {
        set o [dict get $chains ${div}O]
        set prev $in
        set k 0
        foreach p $o {
            incr k
            set next [expr {$k == [llength $o] ? $sumnode : "${div}O$k"}]
            lappend out [list XR${div}O$k $prev $next $p ${div}O]
            set prev $next
        }
        set s 0
        foreach str [dict get $chains ${div}A] {
            incr s
            set prev $in
            set k 0
            foreach p $str {
                incr k
                set next [expr {$k == [llength $str] ? "AGND" : "${div}A${s}_$k"}]
                lappend out [list XR${div}A${s}_$k $prev $next $p ${div}A]
                set prev $next
            }
        }
    }
    set k 0
    foreach row {1 0} {
        foreach c {-1 31} {
            lappend out [list XRD[incr k] VSS VSS [list $row $c] D]
        }
    }
    return $out
}
