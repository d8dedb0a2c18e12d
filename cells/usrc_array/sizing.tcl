# usrc_array sizing: the hand analysis of the DAC core's unit-source array.
#
# Sourced by tclsh (netlist, benches, tests) and by Magic (layout): pure Tcl, no tcllib,
# needs lib/hovrat.tcl (hovrat::kit_mismatch). `usrc_array::sizing` returns one dict; every
# W, L, pitch, the placement and the switching order come from it, so netlist, layout,
# geometry check and benches cannot drift. Limits derived here are in dict key `limits`
# (spec row -> SI value); tests/test_spec.tcl ties each spec row to it.
#
# 1. The array. All current sources of the core are one kind of unit, I_UNIT = I_REF/2 =
#    8 uA (16 LSB, LSB 0.5 uA), each drawn as two identical halves of 4 uA:
#      unary   U1..U15   one unit each (thermometer order: U1 turns on first)
#      binary  B0..B3    1, 2, 4, 8 units; their sum (15 units) feeds the 15:1 divider,
#                        whose 1/16 output makes B0 worth 1 LSB and B3 8 LSB
#      reference R       two units (I_REF = 16 uA), diode-connected through its cascodes
#    32 units = 64 halves on an 8 x 8 grid inside one ring of dummies (10 x 10 places).
#    Every unit and every bit has its own cascode per unit and its switch pair (binary
#    bits: 2^j unit switch pairs in parallel, gates tied: the current density of every
#    switch is that of a unary one, so all units see the same compliance).
#
# 2. Mismatch budget of the whole DAC (Pelgrom). The 8-bit transfer at code n = 16 u + b
#    is the sum of the units that are on; with independent unit errors e_i (relative,
#    sigma_U) the end-point INL at n has the variance
#        var INL(n) = sigma_U^2 sum_i w_i^2 (a_i(n) - n/255)^2      (LSB^2)
#    with w_i = 16 LSB for a unary unit and 1 LSB for a binary unit seen through the
#    divider, a_i(n) = 1 when unit i is on at n. `budget` below evaluates it for all 256
#    codes and the DNL likewise (step n -> n+1 against the end-point step); the worst code
#    gives sigma_INL = k_inl sigma_U and sigma_DNL = k_dnl sigma_U.
#    The DAC's 0.5 LSB (rows dnl, inl, mean + 3 sigma) is shared by variance:
#        array (unary and binary units)   80 %   -> 0.5 sqrt(0.8)  = 0.447 LSB
#        divider ratio (cell idiv)        15 %   -> 0.5 sqrt(0.15) = 0.194 LSB
#        op-amp and R_F (its own block)    5 %   -> 0.5 sqrt(0.05) = 0.112 LSB
#    The divider's ratio error eps gives INL 14 eps and DNL 15 eps at most (b = 15 at the
#    major carry), so its share asks sigma(eps) <= 0.194 / (3 * 15) = 0.43 %. The op-amp's
#    share covers what the summing-node movement and the finite loop gain make of the
#    array's output resistance (row usrc_rout of the spine).
#    The array's rows use the array's share, rounded down to 2 digits: 0.44 LSB for DNL
#    and for INL at mean + 3 sigma of the per-sample maximum over the codes.
#    sigma_U,max = 0.447 / (3 k_inl); the design takes a margin of 1.25 for the maximum
#    over codes and samples (the per-sample max |INL| is larger than one code's sigma).
#
# 3. W and L (as in the spine, cells/usrc_mini/sizing.tcl sections 3 and 4): Vov 0.30 V
#    for the compliance budget, gm/I = 2/Vov, k' 81 uA/V^2 (tt, 27 C, L 9 um, near 4 uA);
#        sigma(I)/I = sqrt((gm/I A_VT)^2 + A_beta^2) / sqrt(W L)      (unit: two halves)
#    with A_VT and A_beta from the kit's mismatch file.
#
# 4. Placement. The 64 places form 32 pairs point-symmetric about the array centre
#    ((r, c) and (7-r, 7-c)); every group takes whole pairs, so every unit's and every
#    bit's centroid is the array centre exactly (residual 0, computed in `centroids`) and a
#    linear gradient cancels in every unit. A centre-symmetric (quadratic) gradient does
#    not cancel: a pair's error grows with its squared distance q from the centre. The
#    unary units take the 15 pairs whose q lies closest to the mean q of the array (their
#    spread is what the switching order has to fight); binary bits and the reference take
#    the innermost and outermost pairs, dealt inner/outer alternately so that every bit's
#    mean q stays near the array mean (a bit's error is worth at most 8 LSB / 16 units).
#
# 5. Switching order. U1..U15 are named in the order they turn on. The order is built
#    greedily: the next unit is the one that brings the running sum of quadratic-gradient
#    errors (about their mean) closest to zero, among the units with no half next to a
#    half of the previous unit (8-neighbourhood): neighbouring unary cells never switch
#    one after the other. `gradient_inl` gives the INL of a linear gradient of 1 %/mm
#    (worst direction) and of the quadratic one (1 % at the array corner) for this order,
#    for the plain row-by-row order of the same places, and for a plain row-by-row
#    placement with no common centroid (both halves of a unit side by side).
#
# 6. Pitches. Device box (kit generator, one finger, poly contacts top and bottom):
#    (l + 0.68) x (w + 0.74) um. Column gap gx: a Metal2 VSS strap for the sources of the
#    column on its left and one Metal2 drain track per active row for the column on its
#    right (0.6 um pitch); row gap gy: the Metal1 mirror-gate (UMIRR) line.
#
# 7. Limits kept from the spine (its hand analysis, cells/usrc_mini/sizing.tcl): unit
#    current 8 uA +- 1 %, off-switch leakage 1 % of an LSB, output resistance 30 MOhm per
#    unit, compliance 0.60 V. The binary weights: |I_Bj / (2^j I_unit) - 1| is a
#    systematic error and gets the same bound as the spine's A-B error, sigma_U,max / 5
#    (one significant digit): it moves the bit-j code transitions by at most 2^j times it.

namespace eval usrc_array {}

# The group names and their unit counts, in netlist order.
proc usrc_array::groups {} {
    set g {}
    for {set k 1} {$k <= 15} {incr k} { lappend g U$k 1 }
    foreach j {0 1 2 3} { lappend g B$j [expr {1 << $j}] }
    lappend g R 2
    return $g
}

# The weight of each group's unit in LSB at the DAC output (reference: none).
proc usrc_array::weight {group} {
    switch -glob -- $group {
        U* { return 16.0 }
        B* { return 1.0 }
        default { return 0.0 }
    }
}

# The 256-code transfer (LSB) from unit currents: cur dict group -> current of the group
# in units of I_UNIT (U: 1 unit, Bj: 2^j units). Ideal /16 for the binary half.
proc usrc_array::transfer {cur} {
    set out {}
    for {set n 0} {$n < 256} {incr n} {
        set u [expr {$n >> 4}]; set b [expr {$n & 15}]
        set s 0.0
        for {set k 1} {$k <= $u} {incr k} { set s [expr {$s + 16.0 * [dict get $cur U$k]}] }
        foreach j {0 1 2 3} {
            if {$b & (1 << $j)} { set s [expr {$s + [dict get $cur B$j]}] }
        }
        lappend out $s
    }
    return $out
}

# End-point DNL (255 steps) and INL (256 codes) in LSB of a transfer.
proc usrc_array::dnl_inl {tr} {
    set lsb [expr {([lindex $tr end] - [lindex $tr 0]) / 255.0}]
    set dnl {}; set inl {}
    for {set n 0} {$n < 256} {incr n} {
        lappend inl [expr {([lindex $tr $n] - [lindex $tr 0]) / $lsb - $n}]
        if {$n < 255} {
            lappend dnl [expr {([lindex $tr [expr {$n + 1}]] - [lindex $tr $n]) / $lsb - 1.0}]
        }
    }
    return [list $dnl $inl]
}

proc usrc_array::maxabs {xs} {
    set m 0.0
    foreach x $xs { if {abs($x) > $m} { set m [expr {abs($x)}] } }
    return $m
}

# Section 2: k_inl and k_dnl (LSB per relative sigma_U), worst code, exact variances.
proc usrc_array::budget {} {
    # units: weight and on-code predicate
    set units {}
    for {set k 1} {$k <= 15} {incr k} { lappend units [list 16.0 U $k] }
    foreach j {0 1 2 3} {
        for {set i 0} {$i < (1 << $j)} {incr i} { lappend units [list 1.0 B $j] }
    }
    set vinl 0.0; set vdnl 0.0; set ninl 0; set ndnl 0
    for {set n 0} {$n < 256} {incr n} {
        set vi 0.0; set vd 0.0
        foreach un $units {
            lassign $un w kind idx
            set a [on $kind $idx $n]
            set vi [expr {$vi + $w * $w * ($a - $n / 255.0) ** 2}]
            if {$n < 255} {
                set a1 [on $kind $idx [expr {$n + 1}]]
                set vd [expr {$vd + $w * $w * ($a1 - $a - 1.0 / 255.0) ** 2}]
            }
        }
        if {$vi > $vinl} { set vinl $vi; set ninl $n }
        if {$n < 255 && $vd > $vdnl} { set vdnl $vd; set ndnl $n }
    }
    return [dict create k_inl [expr {sqrt($vinl)}] code_inl $ninl \
                        k_dnl [expr {sqrt($vdnl)}] code_dnl $ndnl]
}
proc usrc_array::on {kind idx n} {
    if {$kind eq "U"} { return [expr {($n >> 4) >= $idx ? 1 : 0}] }
    return [expr {($n >> $idx) & 1}]
}

# ---------------------------------------------------------------- placement (section 4)
# Place (r, c): r = 0 bottom active row .. 7, c = 0 left .. 7. Its offset from the array
# centre in um.
proc usrc_array::pos {r c px py} {
    return [list [expr {($c - 3.5) * $px}] [expr {($r - 3.5) * $py}]]
}
proc usrc_array::qof {r c px py} {
    lassign [pos $r $c $px $py] x y
    return [expr {$x * $x + $y * $y}]
}

# The 32 point-symmetric pairs, each {r c} of its upper half (r >= 4), sorted by q (ties:
# higher row first, then left first).
proc usrc_array::pairs {px py} {
    set ps {}
    for {set r 7} {$r >= 4} {incr r -1} {
        for {set c 0} {$c < 8} {incr c} {
            lappend ps [list [format %.6f [qof $r $c $px $py]] $r $c]
        }
    }
    set ps [lsort -real -index 0 $ps]
    return [lmap p $ps { lrange $p 1 2 }]
}

# Group of every pair: dict {r c} -> group, and the greedy switching order.
proc usrc_array::place {px py} {
    set ps [pairs $px $py]
    set qs [lmap p $ps { qof {*}$p $px $py }]
    set qmean 0.0
    foreach q $qs { set qmean [expr {$qmean + $q / 32.0}] }
    # the 15 pairs closest to the mean q: unary (ties: lower q first)
    set byd {}
    foreach p $ps q $qs { lappend byd [list [expr {abs($q - $qmean)}] $q $p] }
    set byd [lsort -real -index 0 $byd]
    set unary [lmap e [lrange $byd 0 14] { lindex $e 2 }]
    # the rest, by q: dealt inner/outer alternately to B3 B2 B1 R B0 by need
    set rest [lmap p $ps { if {$p in $unary} continue; set p }]
    set seq {}
    set i 0; set j [expr {[llength $rest] - 1}]
    set inner 1
    while {$i <= $j} {
        if {$inner} { lappend seq [lindex $rest $i]; incr i } else { lappend seq [lindex $rest $j]; incr j -1 }
        set inner [expr {!$inner}]
    }
    # need in pairs: B3 8, B2 4, B1 2, R 2, B0 1; deal round-robin among groups still short
    set need [dict create B3 8 B2 4 B1 2 R 2 B0 1]
    set grp {}
    set order {B3 B2 B1 R B0}
    set gi 0
    foreach p $seq {
        while {[dict get $need [lindex $order [expr {$gi % 5}]]] == 0} { incr gi }
        set g [lindex $order [expr {$gi % 5}]]
        dict set grp $p $g
        dict incr need $g -1
        incr gi
    }
    # switching order of the unary pairs (section 5)
    set err {}
    foreach p $unary { dict set err $p [qof {*}$p $px $py] }
    set umean 0.0
    foreach p $unary { set umean [expr {$umean + [dict get $err $p] / 15.0}] }
    set left $unary
    set seqU {}
    set run 0.0
    set prev {}
    while {[llength $left]} {
        set best {}; set bestv {}
        foreach p $left {
            if {$prev ne "" && [pair_neighbours $prev $p]} continue
            set v [expr {abs($run + [dict get $err $p] - $umean)}]
            if {$best eq "" || $v < $bestv - 1e-9} { set best $p; set bestv $v }
        }
        if {$best eq ""} { error "usrc_array sizing: no switching order keeps neighbouring units apart" }
        lappend seqU $best
        set run [expr {$run + [dict get $err $best] - $umean}]
        set left [lsearch -all -inline -not -exact $left $best]
        set prev $best
    }
    set k 0
    foreach p $seqU { dict set grp $p U[incr k] }
    return $grp
}

# The two places of a pair given by its upper half.
proc usrc_array::halves {p} {
    lassign $p r c
    return [list [list $r $c] [list [expr {7 - $r}] [expr {7 - $c}]]]
}

# 1 when any half of pair a is in the 8-neighbourhood of any half of pair b.
proc usrc_array::pair_neighbours {a b} {
    foreach ha [halves $a] {
        foreach hb [halves $b] {
            lassign $ha r1 c1; lassign $hb r2 c2
            if {abs($r1 - $r2) <= 1 && abs($c1 - $c2) <= 1} { return 1 }
        }
    }
    return 0
}

# The placement as rows of group names, top active row first.
proc usrc_array::placement_rows {grp} {
    set rows {}
    for {set r 7} {$r >= 0} {incr r -1} {
        set row {}
        for {set c 0} {$c < 8} {incr c} {
            if {$r >= 4} { set p [list $r $c] } else { set p [list [expr {7 - $r}] [expr {7 - $c}]] }
            lappend row [dict get $grp $p]
        }
        lappend rows $row
    }
    return $rows
}

# Places of every group from placement rows: dict group -> list of {r c}.
proc usrc_array::places {rows} {
    set pl {}
    set r 7
    foreach row $rows {
        set c 0
        foreach g $row { dict lappend pl $g [list $r $c]; incr c }
        incr r -1
    }
    return $pl
}

# Centroid residual of every group (um from the array centre): dict group -> {dx dy}.
proc usrc_array::centroids {rows px py} {
    set out {}
    dict for {g ps} [places $rows] {
        set sx 0.0; set sy 0.0
        foreach p $ps { lassign [pos {*}$p $px $py] x y; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
        dict set out $g [list [expr {$sx / [llength $ps]}] [expr {$sy / [llength $ps]}]]
    }
    return $out
}

# The unary order by plain row-by-row scan: the unary groups in the order their first
# place appears, top row first, left to right. Returns group names.
proc usrc_array::rowwise_order {rows} {
    set seen {}
    foreach row $rows { foreach g $row { if {[string match U* $g] && $g ni $seen} { lappend seen $g } } }
    return $seen
}

# Max |INL| (LSB, end-point, 256 codes) of a gradient on the halves: fn {x y} -> relative
# error (x, y in um from the centre). unary: the unary groups in switching order (the
# k-th turns on at code 16 k).
proc usrc_array::grad_inl {rows px py unary fn} {
    set pl [places $rows]
    set cur {}
    set k 0
    foreach g $unary {
        set e 0.0
        foreach p [dict get $pl $g] { set e [expr {$e + [apply $fn {*}[pos {*}$p $px $py]]}] }
        dict set cur U[incr k] [expr {1.0 + $e / [llength [dict get $pl $g]]}]
    }
    foreach j {0 1 2 3} {
        set e 0.0
        foreach p [dict get $pl B$j] { set e [expr {$e + [apply $fn {*}[pos {*}$p $px $py]]}] }
        dict set cur B$j [expr {(1 << $j) * (1.0 + $e / [llength [dict get $pl B$j]])}]
    }
    lassign [dnl_inl [transfer $cur]] dnl inl
    return $inl
}

# Section 5: gradient INL (LSB) of a placement and unary order: linear 1 %/mm in the worst
# direction (the INL is linear in the gradient vector: max over codes of the norm of the
# x and y responses) and quadratic, 1 % at the corner of the active array.
proc usrc_array::gradient_inl {rows px py unary} {
    set ix [grad_inl $rows $px $py $unary {{x y} { expr {0.01 * $x / 1000.0} }}]
    set iy [grad_inl $rows $px $py $unary {{x y} { expr {0.01 * $y / 1000.0} }}]
    set lin 0.0
    foreach a $ix b $iy { set lin [expr {max($lin, hypot($a, $b))}] }
    lassign [pos 0 0 $px $py] xc yc
    set qc [expr {$xc * $xc + $yc * $yc}]
    set iq [grad_inl $rows $px $py $unary [list {x y} "expr {0.01 * (\$x * \$x + \$y * \$y) / $qc}"]]
    return [dict create linear $lin quadratic [maxabs $iq]]
}

# A plain placement for comparison: units row by row, both halves side by side (U1 U1 U2
# U2 ... then the bits and R), no common centroid.
proc usrc_array::plain_rows {} {
    set seq {}
    for {set k 1} {$k <= 15} {incr k} { lappend seq U$k U$k }
    foreach j {3 2 1 0} { for {set i 0} {$i < (2 << $j)} {incr i} { lappend seq B$j } }
    lappend seq R R R R
    set rows {}
    for {set r 0} {$r < 8} {incr r} { lappend rows [lrange $seq [expr {8 * $r}] [expr {8 * $r + 7}]] }
    return $rows
}

# ---------------------------------------------------------------- the dict
proc usrc_array::sizing {{kitdir ""}} {
    if {$kitdir eq ""} {
        if {![info exists ::env(PDK_ROOT)]} { error "nokit: PDK_ROOT is not set" }
        set kitdir [file join $::env(PDK_ROOT) ihp-sg13g2]
    }
    set mm [hovrat::kit_mismatch $kitdir hv_nmos]
    set A_VT [dict get $mm A_VT]; set A_beta [dict get $mm A_beta]

    set I_REF 16e-6
    set I_UNIT [expr {$I_REF / 2.0}]
    set I_LSB  [expr {$I_UNIT / 16.0}]
    set I_HALF [expr {$I_UNIT / 2.0}]

    # section 2
    set bud [budget]
    set k_inl [dict get $bud k_inl]; set k_dnl [dict get $bud k_dnl]
    set share_array 0.8; set share_div 0.15; set share_amp 0.05
    set lim_total 0.5
    set lim_array [expr {$lim_total * sqrt($share_array)}]
    set lim_row [expr {floor($lim_array * 100.0 + 1e-9) / 100.0}]
    set sigU_max [expr {$lim_array / (3.0 * $k_inl)}]
    set margin 1.25
    set sigU_des [expr {$sigU_max / $margin}]
    set sig_div_max [expr {$lim_total * sqrt($share_div) / (3.0 * 15.0)}]

    # section 3 (Pelgrom W, L of a half: Vov 0.30 V, kp 81e-6 A/V^2, model range checked)
    set pw [hovrat::pelgrom_wl "usrc_array sizing" $sigU_des $I_HALF $A_VT $A_beta]
    dict with pw {}

    # section 6
    set gx 6.4; set gy 1.0
    set px [expr {$L_half + 0.68 + $gx}]
    set py [expr {$W_half + 0.74 + $gy}]

    # sections 4, 5
    set grp [place $px $py]
    set rows [placement_rows $grp]
    set order {}
    for {set k 1} {$k <= 15} {incr k} { lappend order U$k }
    set g_order [gradient_inl $rows $px $py $order]
    set g_rowwise [gradient_inl $rows $px $py [rowwise_order $rows]]
    set prow [plain_rows]
    set g_plain [gradient_inl $prow $px $py [rowwise_order $prow]]
    set resid 0.0
    dict for {g c} [centroids $rows $px $py] {
        lassign $c cx cy
        set resid [expr {max($resid, hypot($cx, $cy))}]
    }

    # section 7
    set ab_raw [expr {$sigU_max / 5.0}]
    set limits [dict create \
        arr_i_min   [expr {$I_UNIT * 0.99}] \
        arr_i_max   [expr {$I_UNIT * 1.01}] \
        arr_leak    [expr {0.01 * $I_LSB}] \
        arr_wt_sys  [expr {double([format %.1g $ab_raw])}] \
        arr_rout    [expr {15 * 0.1 / (0.1 * $I_LSB)}] \
        arr_comp    0.60 \
        arr_sigma   [expr {sqrt(2.0) * $sigU_max}] \
        arr_dnl     $lim_row \
        arr_inl     $lim_row \
    ]

    return [dict create \
        I_REF $I_REF I_UNIT $I_UNIT I_LSB $I_LSB I_HALF $I_HALF \
        A_VT $A_VT A_beta $A_beta gm_I $gm_I Vov $Vov kp $kp \
        k_inl $k_inl k_dnl $k_dnl code_inl [dict get $bud code_inl] code_dnl [dict get $bud code_dnl] \
        share_array $share_array share_div $share_div share_amp $share_amp \
        lim_array $lim_array sig_div_max $sig_div_max \
        sigU_max $sigU_max sigU_design $sigU_des sigU_pred $sigU_pred \
        sigpair_max [expr {sqrt(2.0) * $sigU_max}] sigpair_pred [expr {sqrt(2.0) * $sigU_pred}] \
        WL_unit_min $WL_unit \
        w_s $W_half l_s $L_half w_c 10.0 l_c 0.5 w_sw 4.0 l_sw 0.45 \
        gx $gx gy $gy px $px py $py \
        rows 8 cols 8 ring 1 \
        groups [groups] \
        placement $rows order $order \
        grad_order $g_order grad_rowwise $g_rowwise grad_plain $g_plain \
        centroid_resid $resid \
        limits $limits \
    ]
}
