# agree_array_dc.tcl: the usrc_array benches dc and rout against their independent checks
# dc_check and rout_check (cells/usrc_array/benches/).
#   agree::array_dc   dc dc_check       -> list of {name ok why} (one per comparison)
#   agree::array_rout rout rout_check   -> list of {name ok why}
#   agree::array_leak dc dc_check       -> the leakage subset of agree::array_dc (for
#                                          netlists with a planted leak at one output,
#                                          whose unit currents dc_check reads on purpose
#                                          on the leaky side)
# Used by the mutation proofs (tests/test_mut_array_dc.tcl) on the flow's results and on
# planted netlists.
#
# The routes share nothing but the netlist, bias.sp and the spec table: dc reads ideal
# sources' branch currents at operating points, the UCAS modes switched by alter in one
# process, each unit on OUTP / DP; dc_check reads transimpedance stages in a DC transfer
# sweep, one process per mode, each unit on OUTN / DN. rout takes a DC central difference
# (+-10 mV) and interpolates the compliance on a 10 mV sweep; rout_check an AC small
# signal at 10 Hz and a 7-halving bisection.
#
# Where-dicts ({corner temp vdd ucas_mode ucas unit|bit name ...}): corner, temperature,
# supply (read back: agree::samecond), UCAS mode, read-back v(ucas) (each route rounds
# it to 0.1 mV: within 0.15 mV) and the unit or bit label must be the same; every where's
# UCAS mode must also match its own read-back v(ucas) (lo, hi at the edges of the
# result's ucas_window, replica inside its ucas_replica_v range): a swapped lo/hi label
# is caught even where both routes' labels could be wrong alike.
# Ties are deterministic in both routes (hsim::worst res, the same loop order corner,
# temperature, supply, mode replica lo hi, U1..U15 then B0..B3, pairs unit before bit);
# measured (ci): every where agrees on both netlists.
#
# Tolerances (why; measured ci, schematic / rc):
#   unit currents (i_unit_min/max/typ and every unit and bit of every condition): 1e-5
#     relative. The routes differ by <= 1.3e-7 / 2.8e-7 at any condition (the figures by
#     7e-9 / 1.2e-7): reltol 1e-6, the stages' 1 Ohm input (<= 120 uV on a node,
#     / R_out 64 MOhm: 2e-12 A, 2.5e-7), the off switches' leakage on the measured side
#     (14 x 1.1e-13 A, 2e-7). A factor 2 or
#     sqrt 2 is caught by far; min for max by value (the spread of the unit over the
#     conditions is 1.5e-4 / 2.2e-4) and by the where.
#   wt_sys_max: 1e-6 absolute. The figure is 5e-5 on the rc netlist (routes 1.3e-7 apart)
#     and at the solver's noise on the schematic (5e-14 / 7e-11), so relative means
#     nothing there; 1e-6 is the spec row's resolution, 0.1 % of the gate (1e-3), and a
#     factor 2 is caught for any weight error above 1e-6 (on the schematic only a planted
#     error shows it: tests/test_mut_array_dc.tcl).
#   off-side currents (raw, per condition, UCAS mode and side): 2 % relative wherever
#     either route is above 100 x abstol (1e-13 A: abstol 1e-15 in both decks, dc's read
#     from the deck that ran) and
#     i_leak_max (per off switch): 2 % relative, both positive (agree_dc.tcl's reasons:
#     the operating point's absolute error <= abstol is <= 1 % there). Measured: 405
#     currents above the floor (the 125 C ones, 1.7e-12 A) within 3.4e-4 / 1.1e-3,
#     i_leak_max within 2.3e-4 / 9e-4; a planted 5.5 nA leak within 1.1e-7. Below the
#     floor (-40 C: 2e-15 A) values are not compared; at least one must be above it.
#   i_leak_max where: condition and mode as above; the side only when it is resolved,
#     i.e. in both routes the figure's side leaks more than every other side of that
#     condition by more than 2 x 2 %: the good cell's four sides leak alike (dc offers
#     OUTP first, dc_check OUTN: each route's first offer), a planted leak is one-sided.
#     A swapped side is caught by the per-side off-side comparison where the sides
#     differ (the planted leak of tests/test_mut_array_dc.tcl).
#   rout_min and each condition's Rout: 5 % relative. AC at 10 Hz against the DC central
#     difference over +-10 mV: measured 0.58 % at any condition (the output
#     characteristic's curvature). Catches a factor 2 and sqrt 2 (41 %), a bit's Rout not
#     scaled by 2^j (x 2..8); max for min by value (Rout spans 64..199 MOhm) and where.
#   comp_max and each condition's compliance: 1 mV absolute. Interpolation on a 10 mV
#     grid against interpolation inside a 6.25 mV bisection bracket: measured 0.22 mV /
#     0.28 mV at most at any condition, 0.09 mV / 4 uV on comp_max. A factor 2 is 0.3 V;
#     the compliance spans 0.44..0.59 V over the conditions (min for max).
source [file join [file dirname [info script]] agree_lib.tcl]
namespace eval agree {
    variable arr_tol_unit 1e-5
    variable arr_tol_wt 1e-6
    variable arr_tol_off 0.02
    # the floor of the off-side comparison, in units of the decks' abstol
    variable arr_off_floor_x 100.0
    variable arr_tol_rout 0.05
    variable arr_tol_comp 1e-3
    # v(ucas) read back to 0.1 mV by each route: one rounding step apart at most
    variable arr_ucas_tol 1.5e-4
}

proc agree::arr_relclose {a b tol} {
    set m [expr {max(abs($a), abs($b))}]
    if {$m == 0} { return 1 }
    return [expr {abs($a - $b) / $m <= $tol}]
}

# The unit or bit label of a where-dict ("unit U3", "bit B1"), "" when none.
proc agree::arr_label {w} {
    foreach k {unit bit} { if {[dict exists $w $k]} { return "$k [dict get $w $k]" } }
    return ""
}

# Same condition of two where-dicts: corner, temp, vdd (samecond), UCAS mode and v(ucas).
proc agree::arr_samecond {wa wb} {
    variable arr_ucas_tol
    if {![samecond $wa $wb]} { return 0 }
    foreach k {ucas_mode ucas} { if {![dict exists $wa $k] || ![dict exists $wb $k]} { return 0 } }
    return [expr {[dict get $wa ucas_mode] eq [dict get $wb ucas_mode] \
        && abs([dict get $wa ucas] - [dict get $wb ucas]) <= $arr_ucas_tol}]
}

proc agree::arr_wtext {w} {
    set out {}
    foreach k {corner temp vdd ucas_mode ucas unit bit side} {
        if {[dict exists $w $k]} { lappend out $k [dict get $w $k] }
    }
    return $out
}

# The where's UCAS mode against its own read-back v(ucas) and the result's window.
proc agree::arr_mode_ok {res w} {
    variable arr_ucas_tol
    if {![dict exists $w ucas_mode] || ![dict exists $w ucas]} { return 0 }
    lassign [dict get $res conditions ucas_window] lo hi
    set u [dict get $w ucas]
    set atlo [expr {abs($u - $lo) <= $arr_ucas_tol}]
    set athi [expr {abs($u - $hi) <= $arr_ucas_tol}]
    switch -- [dict get $w ucas_mode] {
        lo { return $atlo }
        hi { return $athi }
        replica {
            lassign [dict get $res conditions ucas_replica_v] rlo rhi
            return [expr {$u >= $rlo - $arr_ucas_tol && $u <= $rhi + $arr_ucas_tol}]
        }
    }
    return 0
}

# The where comparisons of one figure: condition, label, and each route's mode against
# its read-back. -> list of {name ok why}
proc agree::arr_where {a b fig an bn {label 1}} {
    set wa [dict get $a where $fig]; set wb [dict get $b where $fig]
    set out {}
    set ok [arr_samecond $wa $wb]
    if {$label} { set ok [expr {$ok && [arr_label $wa] eq [arr_label $wb] && [arr_label $wa] ne ""}] }
    lappend out [list agree_array_where_$fig $ok \
        "worst case: $an at {[arr_wtext $wa]}, $bn at {[arr_wtext $wb]}"]
    set ma [arr_mode_ok $a $wa]; set mb [arr_mode_ok $b $wb]
    lappend out [list agree_array_where_mode_$fig [expr {$ma && $mb}] \
        "UCAS mode against the read-back v(ucas) (window {[dict get $a conditions ucas_window]}): $an {[arr_wtext $wa]} [expr {$ma ? "ok" : "wrong"}], $bn {[arr_wtext $wb]} [expr {$mb ? "ok" : "wrong"}]"]
    return $out
}

# Conditions both ran (read back). keys: the condition keys to compare numerically.
proc agree::arr_conditions {a b an bn keys} {
    set ca [dict get $a conditions]; set cb [dict get $b conditions]
    set bad {}
    foreach k {corners temps supplies} {
        if {[lsort [dict get $ca $k]] ne [lsort [dict get $cb $k]]} { lappend bad $k }
    }
    foreach k {ucas_modes} {
        if {![dict exists $ca $k] || ![dict exists $cb $k] || [dict get $ca $k] ne [dict get $cb $k]} { lappend bad $k }
    }
    foreach k $keys {
        if {![dict exists $ca $k] || ![dict exists $cb $k]
                || [llength [dict get $ca $k]] != [llength [dict get $cb $k]]} { lappend bad $k; continue }
        foreach x [dict get $ca $k] y [dict get $cb $k] {
            if {abs($x - $y) > 1e-9 * max(abs($x), abs($y))} { lappend bad $k; break }
        }
    }
    return [list agree_array_conditions [expr {[llength $bad] == 0}] \
        "$an and $bn ran different {$bad}: $an {$ca}, $bn {$cb}"]
}

# A detail table as a dict "corner temp vdd mode" -> row dict (numbers normalised).
proc agree::arr_rows {res {extra {}}} {
    set cols [detail $res columns]
    set out {}
    foreach row [detail $res table] {
        set d {}
        foreach c $cols x $row { dict set d $c $x }
        set key [list [dict get $d corner] [expr {double([dict get $d temp])}] \
            [expr {double([dict get $d vdd])}] [dict get $d ucas_mode]]
        foreach e $extra { lappend key [dict get $d $e] }
        if {[dict exists $out $key]} { error "[dict get $res step]: two rows for {$key}" }
        dict set out $key $d
    }
    return $out
}

# Every condition's unit and bit currents.
proc agree::arr_units_each {dc chk} {
    variable arr_tol_unit
    set ra [arr_rows $dc]; set rb [arr_rows $chk]
    set cols {}
    for {set k 1} {$k <= 15} {incr k} { lappend cols U$k }
    lappend cols B0 B1 B2 B3
    set worst 0.0; set at ""; set bad 0; set missing {}
    dict for {key db} $rb {
        if {![dict exists $ra $key]} { lappend missing $key; continue }
        set da [dict get $ra $key]
        foreach c $cols {
            set x [dict get $da $c]; set y [dict get $db $c]
            set d [expr {abs($x - $y) / max(abs($x), abs($y))}]
            if {$d > $arr_tol_unit} { incr bad }
            if {$d > $worst} { set worst $d; set at "$key $c: dc $x, dc_check $y" }
        }
    }
    set n [dict size $rb]
    return [list agree_array_units_each \
        [expr {$bad == 0 && ![llength $missing] && $n > 0 && [dict size $ra] == $n}] \
        "$bad unit or bit currents differ by more than $arr_tol_unit relative; largest [format %.3g $worst] at $at; conditions dc did not run: {[lrange $missing 0 3]}; dc ran [dict size $ra], dc_check $n"]
}

# The raw off-side currents per condition, mode and side. -> list of {name ok why}
proc agree::arr_offside {dc chk} {
    variable arr_tol_off; variable arr_off_floor_x
    # dc records the abstol of the deck that ran (detail abstol); dc_check's deck has the
    # same .options line but its result does not record it: used when it does
    set abst [detail $dc abstol]
    if {[dict exists $chk detail abstol]} { set abst [expr {max($abst, [dict get $chk detail abstol])}] }
    set arr_off_floor [expr {$arr_off_floor_x * $abst}]
    # dc_check offers a side at several walk points (DN at points 0 and 5..15): all count
    set rb {}
    foreach r [detail $chk offside] {
        lassign $r c t v m u side i n
        dict lappend rb [list $c [expr {double($t)}] [expr {double($v)}] $m $side] [list $i $n]
    }
    set n 0; set worst 0.0; set at ""; set bad {}; set missing {}
    foreach r [detail $dc offside] {
        lassign $r c t v m u side ia na
        set key [list $c [expr {double($t)}] [expr {double($v)}] $m $side]
        if {![dict exists $rb $key]} { lappend missing $key; continue }
        foreach pb [dict get $rb $key] {
            lassign $pb ib nb
            if {$na != $nb} { lappend bad "$key: dc counts $na off switches, dc_check $nb"; continue }
            if {max(abs($ia), abs($ib)) < $arr_off_floor} continue
            incr n
            set d [expr {abs($ia - $ib) / max(abs($ia), abs($ib))}]
            if {$d > $worst} { set worst $d; set at "$key: dc $ia, dc_check $ib" }
            if {$d > $arr_tol_off} { lappend bad "$key: dc $ia A, dc_check $ib A" }
        }
    }
    set out {}
    lappend out [list agree_array_offside_conditions [expr {![llength $missing] && [llength [detail $dc offside]] > 0}] \
        "dc_check has no off-side current at: [join [lrange $missing 0 5] {; }]"]
    lappend out [list agree_array_offside_resolved [expr {$n > 0}] \
        "no off-side current above $arr_off_floor A (100 x abstol): the leakage is not verified"]
    lappend out [list agree_array_offside [expr {![llength $bad]}] \
        "[llength $bad] of $n off-side currents above $arr_off_floor A differ by more than [expr {100 * $arr_tol_off}] % (largest [format %.3g $worst] at $at): [join [lrange $bad 0 3] {; }]"]
    return $out
}

# The per-switch off-side currents of a result at one condition: dict side -> max.
proc agree::arr_sides_at {res w} {
    set out {}
    foreach r [detail $res offside] {
        lassign $r c t v m u side i n
        if {![arr_samecond $w [dict create corner $c temp $t vdd $v ucas_mode $m ucas $u]]} continue
        set x [expr {abs($i) / $n}]
        if {![dict exists $out $side] || $x > [dict get $out $side]} { dict set out $side $x }
    }
    return $out
}

# Is the side of i_leak_max resolved in this result (its side above every other side of
# that condition by more than margin relative)?
proc agree::arr_side_resolved {res margin} {
    set w [dict get $res where i_leak_max]
    set s [arr_sides_at $res $w]
    set side [dict get $w side]
    if {![dict exists $s $side]} { return 0 }
    set top [dict get $s $side]
    dict for {k x} $s {
        if {$k ne $side && $x >= (1.0 - $margin) * $top} { return 0 }
    }
    return 1
}

proc agree::array_leak {dc chk} {
    variable arr_tol_off
    set out [arr_offside $dc $chk]
    set a [fig $dc i_leak_max]; set b [fig $chk i_leak_max]
    lappend out [list agree_array_i_leak_max [expr {$a > 0 && $b > 0 && [arr_relclose $a $b $arr_tol_off]}] \
        "dc $a A, dc_check $b A per off switch (limit [expr {100 * $arr_tol_off}] % relative)"]
    set wa [dict get $dc where i_leak_max]; set wb [dict get $chk where i_leak_max]
    lappend out {*}[arr_where $dc $chk i_leak_max dc dc_check 0]
    set ra [arr_side_resolved $dc [expr {2 * $arr_tol_off}]]
    set rb [arr_side_resolved $chk [expr {2 * $arr_tol_off}]]
    set sa [expr {[dict exists $wa side] ? [dict get $wa side] : "?"}]
    set sb [expr {[dict exists $wb side] ? [dict get $wb side] : "?"}]
    # resolved in one route only: the routes disagree on whether one side leaks most
    lappend out [list agree_array_side_i_leak_max [expr {$ra == $rb && (!$ra || $sa eq $sb)}] \
        "worst leaking side: dc $sa (resolved $ra), dc_check $sb (resolved $rb)"]
    return $out
}

proc agree::array_dc {dc chk} {
    variable arr_tol_unit; variable arr_tol_wt
    set out {}
    lappend out [arr_conditions $dc $chk dc dc_check {v_sum i_ref ucas_window ucas_replica ucas_replica_v}]
    foreach k {i_unit_min i_unit_max i_unit_typ} {
        set a [fig $dc $k]; set b [fig $chk $k]
        lappend out [list agree_array_$k [arr_relclose $a $b $arr_tol_unit] \
            "dc $a A, dc_check $b A (limit $arr_tol_unit relative)"]
        lappend out {*}[arr_where $dc $chk $k dc dc_check]
    }
    lappend out [arr_units_each $dc $chk]
    set a [fig $dc wt_sys_max]; set b [fig $chk wt_sys_max]
    lappend out [list agree_array_wt_sys_max [expr {abs($a - $b) <= $arr_tol_wt}] \
        "dc $a, dc_check $b (limit $arr_tol_wt absolute)"]
    lappend out {*}[arr_where $dc $chk wt_sys_max dc dc_check]
    lappend out {*}[array_leak $dc $chk]
    lappend out [list array_state_sense [expr {[fig $chk state_sense] == 1}] "dc_check state_sense [fig $chk state_sense]"]
    set typ [fig $dc i_unit_typ]
    lappend out [list array_i_unit_typ [expr {abs($typ / 8e-6 - 1) < 0.01}] "i_unit_typ $typ, expected 8 uA within 1 %"]
    foreach r [list $dc $chk] {
        set s [dict get $r step]
        lappend out [list array_min_le_max_$s [expr {[fig $r i_unit_min] <= [fig $r i_unit_max]}] \
            "$s: i_unit_min [fig $r i_unit_min] > i_unit_max [fig $r i_unit_max]"]
    }
    return $out
}

proc agree::array_rout {rout chk} {
    variable arr_tol_rout; variable arr_tol_comp
    set out {}
    lappend out [arr_conditions $rout $chk rout rout_check {v_sum i_ref ucas_window ucas_replica ucas_replica_v comp_vref comp_drop}]
    set a [fig $rout rout_min]; set b [fig $chk rout_min]
    lappend out [list agree_array_rout_min [arr_relclose $a $b $arr_tol_rout] \
        "rout (DC difference) $a Ohm, rout_check (AC) $b Ohm per unit (limit [expr {100 * $arr_tol_rout}] %)"]
    lappend out {*}[arr_where $rout $chk rout_min rout rout_check]
    set a [fig $rout comp_max]; set b [fig $chk comp_max]
    lappend out [list agree_array_comp_max [expr {abs($a - $b) <= $arr_tol_comp}] \
        "rout (sweep) $a V, rout_check (bisection) $b V, differ by [format %.3g [expr {abs($a - $b)}]] V (limit $arr_tol_comp V)"]
    lappend out {*}[arr_where $rout $chk comp_max rout rout_check]
    # every condition, unit and bit
    set ra [arr_rows $rout unit]; set rb [arr_rows $chk unit]
    set wr 0.0; set atr ""; set wc 0.0; set atc ""; set badr 0; set badc 0; set missing {}
    dict for {key db} $rb {
        if {![dict exists $ra $key]} { lappend missing $key; continue }
        set da [dict get $ra $key]
        set x [dict get $da rout]; set y [dict get $db rout_ac]
        if {$x eq "Inf" || $y eq "Inf"} {
            set d [expr {$x eq $y ? 0.0 : 1.0}]
        } else {
            set d [expr {abs($x - $y) / max(abs($x), abs($y))}]
        }
        if {$d > $arr_tol_rout} { incr badr }
        if {$d > $wr} { set wr $d; set atr "$key: rout $x, rout_check $y" }
        set d [expr {abs([dict get $da comp] - [dict get $db comp])}]
        if {$d > $arr_tol_comp} { incr badc }
        if {$d > $wc} { set wc $d; set atc "$key: rout [dict get $da comp], rout_check [dict get $db comp]" }
    }
    set n [dict size $rb]
    set full [expr {![llength $missing] && $n > 0 && [dict size $ra] == $n}]
    lappend out [list agree_array_rout_each [expr {$badr == 0 && $full}] \
        "$badr of $n Rout values differ by more than [expr {100 * $arr_tol_rout}] %; largest [format %.3g $wr] at $atr; rows rout did not run: {[lrange $missing 0 3]}; rout ran [dict size $ra], rout_check $n"]
    lappend out [list agree_array_comp_each [expr {$badc == 0 && $full}] \
        "$badc of $n compliance values differ by more than $arr_tol_comp V; largest [format %.3g $wc] V at $atc; rows rout did not run: {[lrange $missing 0 3]}"]
    return $out
}
