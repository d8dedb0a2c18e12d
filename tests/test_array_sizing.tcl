# cells: usrc_array
# test_array_sizing.tcl: the hand analysis of usrc_array (cells/usrc_array/sizing.tcl),
# checked by computations of this file's own (no proc of sizing.tcl is called below the
# line "---- own routes" except to read the dict):
#  - the placement: 8 x 8, two halves per unit, every group on the array centre
#  - the switching order's rule: units k and k+1 never have neighbouring halves
#  - the gradient INL of both orders, recomputed another way (running sums, angle sweep)
#  - the budget's k_inl and k_dnl, recomputed by a Monte Carlo of unit errors
# and mutations each check must catch.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set sz [hovrat::cell_sizing usrc_array [hovrat::kitdir]]
set rows [dict get $sz placement]
set px [dict get $sz px]; set py [dict get $sz py]

# ---- own routes
# places of a group: list of {x y} um from the array centre (placement rows top first)
proc places_xy {rows px py} {
    set out {}
    set nr [llength $rows]
    for {set a 0} {$a < $nr} {incr a} {
        set row [lindex $rows $a]
        set nc [llength $row]
        for {set c 0} {$c < $nc} {incr c} {
            set x [expr {($c - ($nc - 1) / 2.0) * $px}]
            set y [expr {(($nr - 1) / 2.0 - $a) * $py}]
            dict lappend out [lindex $row $c] [list $x $y $a $c]
        }
    }
    return $out
}
# the rule: list of k where U<k> and U<k+1> have halves in each other's 8-neighbourhood
proc order_breaks {rows} {
    set pl [places_xy $rows 1.0 1.0]
    set bad {}
    for {set k 1} {$k < 15} {incr k} {
        foreach h1 [dict get $pl U$k] {
            foreach h2 [dict get $pl U[expr {$k + 1}]] {
                if {abs([lindex $h1 2] - [lindex $h2 2]) <= 1 && abs([lindex $h1 3] - [lindex $h2 3]) <= 1} {
                    lappend bad $k
                }
            }
        }
    }
    return [lsort -unique -integer $bad]
}
# INL (LSB) at every code by running sums: unary unit k weighs 16 (1 + e_k), bit j
# 2^j (1 + e_Bj); end-point line through codes 0 and 255
proc inl_of {err order} {
    set fs 0.0
    foreach g $order { set fs [expr {$fs + 16.0 * (1.0 + [dict get $err $g])}] }
    foreach j {0 1 2 3} { set fs [expr {$fs + (1 << $j) * (1.0 + [dict get $err B$j])}] }
    set out {}
    set base 0.0
    for {set u 0} {$u < 16} {incr u} {
        if {$u > 0} { set base [expr {$base + 16.0 * (1.0 + [dict get $err [lindex $order $u-1]])}] }
        for {set b 0} {$b < 16} {incr b} {
            set v $base
            foreach j {0 1 2 3} { if {$b >> $j & 1} { set v [expr {$v + (1 << $j) * (1.0 + [dict get $err B$j])}] } }
            set n [expr {16 * $u + $b}]
            lappend out [expr {$v * 255.0 / $fs - $n}]
        }
    }
    return $out
}
proc group_err {rows px py fn} {
    set err {}
    dict for {g ps} [places_xy $rows $px $py] {
        set s 0.0
        foreach p $ps { set s [expr {$s + [apply $fn [lindex $p 0] [lindex $p 1]]}] }
        dict set err $g [expr {$s / [llength $ps]}]
    }
    return $err
}
proc maxabs {xs} { set m 0.0; foreach x $xs { set m [expr {max($m, abs($x))}] }; return $m }
# linear: 1 %/mm, direction swept in 1 degree steps; quadratic: 1 % at the farthest
# active place
proc grad {rows px py order} {
    set lin 0.0
    for {set d 0} {$d < 180} {incr d} {
        set a [expr {$d * acos(-1) / 180.0}]
        set fn [list {x y} "expr {0.01e-3 * (cos($a) * \$x + sin($a) * \$y)}"]
        set lin [expr {max($lin, [maxabs [inl_of [group_err $rows $px $py $fn] $order]])}]
    }
    set r2 0.0
    dict for {g ps} [places_xy $rows $px $py] { foreach p $ps { set r2 [expr {max($r2, [lindex $p 0] ** 2 + [lindex $p 1] ** 2)}] } }
    set fn [list {x y} "expr {0.01 * (\$x * \$x + \$y * \$y) / $r2}"]
    return [list $lin [maxabs [inl_of [group_err $rows $px $py $fn] $order]]]
}
proc rowwise {rows} {
    set seen {}
    foreach row $rows { foreach g $row { if {[string match U* $g] && $g ni $seen} { lappend seen $g } } }
    return $seen
}
set order {}
for {set k 1} {$k <= 15} {incr k} { lappend order U$k }

# ---- the placement
set pl [places_xy $rows $px $py]
check array_8x8 {[llength $rows] == 8 && [lsort -unique [lmap r $rows {llength $r}]] eq 8} $rows
set want {}
for {set k 1} {$k <= 15} {incr k} { dict set want U$k 2 }
foreach j {0 1 2 3} { dict set want B$j [expr {2 << $j}] }
dict set want R 4
set got {}
dict for {g ps} $pl { dict set got $g [llength $ps] }
check halves_per_group {[lsort -stride 2 $got] eq [lsort -stride 2 $want]} "got {$got}"
set worst 0.0
dict for {g ps} $pl {
    set sx 0.0; set sy 0.0
    foreach p $ps { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
    set worst [expr {max($worst, hypot($sx, $sy) / [llength $ps])}]
}
check centroids_on_centre {$worst < 1e-9} "worst residual $worst um"
check centroid_resid_reported {abs([dict get $sz centroid_resid] - $worst) < 1e-9} \
    "sizing says [dict get $sz centroid_resid], here $worst"

# ---- the switching order's rule, and a proof that the check sees a break
check order_rule_holds {![llength [order_breaks $rows]]} "U<k>, U<k+1> neighbours for k in [order_breaks $rows]"
check order_is_thermometer {[dict get $sz order] eq $order} [dict get $sz order]
# mutation: swap U2 with the unary unit next to U1 (a neighbour by construction)
set u1 [lindex [dict get $pl U1] 0]
set mut {}
foreach g [dict keys $pl] {
    if {![string match U* $g] || $g eq "U1"} continue
    foreach h [dict get $pl $g] {
        if {abs([lindex $h 2] - [lindex $u1 2]) <= 1 && abs([lindex $h 3] - [lindex $u1 3]) <= 1} { set mut $g }
    }
}
if {$mut ne "" && $mut ne "U2"} {
    set mrows [lmap r $rows { lmap g $r { expr {$g eq "U2" ? $mut : ($g eq $mut ? "U2" : $g)} } }]
    check order_rule_catches_neighbours {[llength [order_breaks $mrows]]} "U2 <-> $mut"
} else {
    check order_rule_catches_neighbours {[llength [order_breaks [list {U1 U2} {U3 U4}]]]} "synthetic"
}

# ---- gradient INL: the sizing's figures against this file's route
foreach {key ord} [list grad_order $order grad_rowwise [rowwise $rows]] {
    lassign [grad $rows $px $py $ord] lin quad
    set s [dict get $sz $key]
    check "$key:linear" {abs([dict get $s linear] - $lin) < 1e-6} "sizing [dict get $s linear], here $lin"
    check "$key:quadratic" {abs([dict get $s quadratic] - $quad) <= 0.01 * $quad + 1e-9} \
        "sizing [dict get $s quadratic], here $quad"
}
set prow [list]
set seq {}
for {set k 1} {$k <= 15} {incr k} { lappend seq U$k U$k }
foreach j {3 2 1 0} { for {set i 0} {$i < (2 << $j)} {incr i} { lappend seq B$j } }
lappend seq R R R R
for {set r 0} {$r < 8} {incr r} { lappend prow [lrange $seq [expr {8 * $r}] [expr {8 * $r + 7}]] }
lassign [grad $prow $px $py [rowwise $prow]] lin quad
check grad_plain:linear {abs([dict get $sz grad_plain linear] - $lin) <= 0.01 * $lin} \
    "sizing [dict get $sz grad_plain linear], here $lin"
check grad_plain:quadratic {abs([dict get $sz grad_plain quadratic] - $quad) <= 0.01 * $quad} \
    "sizing [dict get $sz grad_plain quadratic], here $quad"
check order_beats_rowwise {[dict get $sz grad_order quadratic] < [dict get $sz grad_rowwise quadratic]} \
    "order [dict get $sz grad_order quadratic], row by row [dict get $sz grad_rowwise quadratic]"
# mutations the comparison must catch: U1 and U15 swapped in the order (a unit on the
# wrong code), and the quadratic figure halved
lassign [grad $rows $px $py [lreplace [lreplace $order 0 0 U15] 14 14 U1]] - q2
check grad_check_catches_order_swap {abs($q2 - [dict get $sz grad_order quadratic]) > 0.01 * $q2} \
    "swapped $q2 vs [dict get $sz grad_order quadratic]"
check grad_check_catches_half {abs([dict get $sz grad_order quadratic] / 2.0 - [lindex [grad $rows $px $py $order] 1]) \
    > 0.01 * [dict get $sz grad_order quadratic]} ""

# ---- the budget: k_inl and k_dnl by a Monte Carlo of unit errors (own generator, fixed
# seed, 3000 draws): the sigma of INL at the sizing's worst code within 5 %
expr {srand(12345)}
proc gauss {} { expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())} }
set ci [dict get $sz code_inl]; set cd [dict get $sz code_dnl]
set si 0.0; set sd 0.0; set N 3000
for {set t 0} {$t < $N} {incr t} {
    set err {}
    foreach g $order { dict set err $g [expr {0.01 * [gauss]}] }
    # a bit of 2^j units: the mean of 2^j unit errors
    foreach j {0 1 2 3} {
        set s 0.0
        for {set i 0} {$i < (1 << $j)} {incr i} { set s [expr {$s + 0.01 * [gauss]}] }
        dict set err B$j [expr {$s / (1 << $j)}]
    }
    set inl [inl_of $err $order]
    set si [expr {$si + [lindex $inl $ci] ** 2}]
    set d [expr {[lindex $inl $cd+1] - [lindex $inl $cd]}]
    set sd [expr {$sd + $d ** 2}]
}
set kinl [expr {sqrt($si / $N) / 0.01}]; set kdnl [expr {sqrt($sd / $N) / 0.01}]
check k_inl_by_mc {abs($kinl / [dict get $sz k_inl] - 1.0) < 0.05} "MC $kinl, sizing [dict get $sz k_inl]"
check k_dnl_by_mc {abs($kdnl / [dict get $sz k_dnl] - 1.0) < 0.05} "MC $kdnl, sizing [dict get $sz k_dnl]"
check k_inl_not_sqrt2 {abs($kinl / ([dict get $sz k_inl] * sqrt(2.0)) - 1.0) > 0.05} ""
# the budget turns into W L: sigma_U predicted for the drawn device within the design target
check sigU_pred_inside {[dict get $sz sigU_pred] <= [dict get $sz sigU_design] * 1.01} \
    "pred [dict get $sz sigU_pred], design [dict get $sz sigU_design]"
check array_share {abs([dict get $sz lim_array] - 0.5 * sqrt([dict get $sz share_array])) < 1e-12} ""
check shares_sum_1 {abs([dict get $sz share_array] + [dict get $sz share_div] + [dict get $sz share_amp] - 1.0) < 1e-12} ""
done
