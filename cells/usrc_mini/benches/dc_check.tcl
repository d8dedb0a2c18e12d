# Check dc_check: the dc bench's figures by another deck, another analysis and another
# measurement route, sharing with bench dc nothing but the netlist and bias.sp.
#
# Analysis: one transient per temperature and supply walks the switch gates through the
# states of the gate table below (a Gray walk: each step toggles exactly one switch pair).
# Measurement: OUTP and OUTN are held at v_sum by ideal transimpedance stages (VCVS of gain
# `gain` driving a feedback resistor `rf` into the node); the current the cell sinks at a
# node is (V(tia) - V(node)) / rf, sampled `tsample` before the end of each state.
#   R_F = 10 GOhm, gain 1e9 (input resistance R_F / (1 + gain) = 10 Ohm):
#   - 8 uA gives 80 kV across R_F: the solver's node tolerance reltol * |V| makes that 1e-6
#     relative; the node sits 80 uV per on unit below v_sum, so a step's difference moves by
#     up to 3 x 80 uV / R_out (R_out >= 126 MOhm): 2.4e-7 relative at most (measured 1.9e-7).
#   - 0.2 pA (two off switches at 125 C) gives 2 mV across R_F. The VCVS stamp rounds
#     gain * 0.7 V to one ulp (1.2e-7 V): 1.2e-17 A; the node tolerance reltol * 0.7 V on
#     V(tia) is 7e-17 A: 0.04 % of 0.2 pA. (Gain = R_F, i.e. 1 Ohm, measured 10x coarser off
#     currents; gain 1e12 quantised them to 1.2e-14 A.)
#
# Derived here, not taken from bench dc:
#   - which unit a current belongs to: from the step of the gate table, the pair that
#     toggled (pair A = DA/DAB, pair B = DB/DBB; DA or DB gates the switch to OUTP, as the
#     cell's pins say). The unit's current at the side it moves to is that side's increase,
#     at the side it leaves that side's decrease (so each unit is measured at both sides).
#   - the per-switch leakage: in a state where no switch of a side is on (counted from the
#     gate table), that side's current divided by the number of its off switches.
#   - state_sense: +1 when every step moves more than half a unit to the side the gate
#     table predicts (and takes it from the other side); else -1.
#   - the conditions: corner from the deck that ran, temperature and supply read back from
#     the sensor current and v(vdd) written beside the currents (hsim::ran), v_sum the
#     voltage the stages actually held the outputs at, read back from the nodes in the
#     states where no switch of that side is on (mean, to 1 uV; the largest departure of
#     any sample from it, the on-currents through the stages' 10 Ohm, is detail
#     v_node_dev_max).
# Figures: i_unit_min, i_unit_max, i_unit_typ (tt 27 C 3.3 V), i_leak_max, ab_sys_max
# (|A - B| / mean at one side), state_sense. Detail: the raw off-side currents per
# condition (offside) for tests/agree_dc.tcl. Deck: dc_check.sp.

namespace eval hbench::dc_check {
    variable w 0.5e-6      ;# s per state
    variable tr 10e-9      ;# s per edge
    variable tstep 10e-9
    variable rf 1e10       ;# Ohm, feedback resistor of the transimpedance stages
    variable gain 1e9      ;# V/V
    variable tsample 20e-9 ;# read each state this long before its end
    # gate levels (0/1) of DA DAB DB DBB per state: a Gray walk from both units at OUTN
    variable states {W0 {0 1 0 1} W1 {1 0 0 1} W2 {1 0 1 0} W3 {0 1 1 0}}
    # the switch pairs: unit -> columns of the gates of its switch to OUTP and to OUTN
    variable pairs {A {0 1} B {2 3}}
    # worst-case ties (hsim::worst res), as bench dc (its own constants): i_unit
    # 1e-13 A (real differences here are >= 1.2e-12 A), i_leak 10 x abstol, ab_sys reltol
    variable res_unit 1e-13
    variable res_leak 1e-14
    variable res_ab   1e-6
}

proc hbench::dc_check::pwl {col} {
    variable w; variable tr; variable states
    set pts {}
    set i 0
    foreach {s lv} $states {
        set x [lindex $lv $col]
        set t0 [expr {$i * $w}]
        if {$i == 0} {
            lappend pts 0 $x
        } else {
            lappend pts [format %.9g [expr {$t0 + $tr}]] $x
        }
        lappend pts [format %.9g [expr {($i + 1) * $w}]] $x
        incr i
    }
    return [join $pts " "]
}

proc hbench::dc_check::jobs {ctx} {
    variable w; variable tr; variable tstep; variable rf; variable gain; variable states
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        set map [dict create CORNER $c W $w TR $tr RF $rf GAIN $gain TSTEP $tstep \
            TSTOP [format %.9g [expr {[dict size $states] * $w}]] \
            PWL_DA [pwl 0] PWL_DAB [pwl 1] PWL_DB [pwl 2] PWL_DBB [pwl 3]]
        lappend jobs [dict create name $c deck [hsim::deck $ctx dc_check.sp $map]]
    }
    return $jobs
}

# The rows {t c1 c2 ...} interpolated linearly at each time of ts (ascending).
proc hbench::dc_check::sample {rows ts path} {
    set out {}
    set prev ""
    set k 0
    set n [llength $ts]
    foreach r $rows {
        while {$k < $n && [lindex $r 0] >= [lindex $ts $k]} {
            set t [lindex $ts $k]
            if {$prev eq "" || [lindex $r 0] == [lindex $prev 0]} {
                lappend out $r
            } else {
                set t0 [lindex $prev 0]; set t1 [lindex $r 0]
                set f [expr {($t - $t0) / ($t1 - $t0)}]
                set row {}
                foreach y0 $prev y1 $r { lappend row [expr {$y0 + ($y1 - $y0) * $f}] }
                lappend out $row
            }
            incr k
        }
        set prev $r
    }
    if {$k < $n} { error "$path: the transient ends before [lindex $ts $k] s" }
    return $out
}

proc hbench::dc_check::reduce {ctx runs} {
    variable w; variable rf; variable tsample; variable states; variable pairs
    variable gain
    variable res_unit; variable res_leak; variable res_ab
    set acc {}
    set ran {}
    set abstols {}
    set table {}
    set offside {}
    set sense 1
    set typ ""
    set typwhere {}
    set vsum {}
    set vall {}
    set names [dict keys $states]
    set ts {}
    for {set i 0} {$i < [llength $names]} {incr i} { lappend ts [expr {($i + 1) * $w - $tsample}] }
    set ncond 0
    # jobs in their fixed order (the job names), so that ties keep the same first condition
    foreach job [dict get $ctx cond corners] {
        set run [dict get $runs $job]
        hsim::rec $run end {}
        lappend abstols [hsim::deck_abstol $run]
        foreach r [dict get $run records] {
            if {![regexp {^(\S+) (\S+) (\S+) done$} [lindex $r 0] -> - tt vv]} continue
            set f [file join [dict get $run dir] tran_${tt}_${vv}.dat]
            set smp [sample [hsim::wrdata $f] $ts $f]
            if {[llength [lindex $smp 0]] != 7} {
                error "$f: expected 7 columns (time dp dn outp outn its vdd)"
            }
            set rb ""
            foreach s $names row $smp {
                lassign $row - dp dn vop von its vdd
                set ip($s) [expr {$dp / $rf}]
                set in($s) [expr {$dn / $rf}]
                set vnode(OUTP,$s) $vop
                set vnode(OUTN,$s) $von
                lappend vall $vop $von
                set wh [hsim::ran ran $run [dict create its $its vdd $vdd] "[lindex $r 0] $s"]
                if {$rb eq ""} {
                    set rb $wh
                } elseif {$wh ne $rb} {
                    error "$f: the condition changed within the walk: {$rb} then {$wh} ($s)"
                }
            }
            incr ncond
            lassign [list [dict get $rb corner] [dict get $rb temp] [dict get $rb vdd]] c t v
            # off sides: no switch of the side on (gate table); per switch = current / count
            foreach s $names {
                set lv [dict get $states $s]
                foreach side {OUTP OUTN} col {0 1} {
                    set non 0; set noff 0
                    dict for {u cols} $pairs {
                        if {[lindex $lv [lindex $cols $col]]} { incr non } else { incr noff }
                    }
                    if {$non > 0} continue
                    set raw [expr {$side eq "OUTP" ? $ip($s) : $in($s)}]
                    lappend vsum $vnode($side,$s)
                    lappend offside [list $c $t $v $side $raw]
                    hsim::worst acc i_leak_max [expr {abs($raw) / $noff}] \
                        [concat $rb state $s side $side] max $res_leak
                }
            }
            # units from the steps: the pair that toggled, the side it moved to
            set units {}
            for {set i 1} {$i < [llength $names]} {incr i} {
                set s0 [lindex $names $i-1]; set s1 [lindex $names $i]
                set l0 [dict get $states $s0]; set l1 [dict get $states $s1]
                set moved {}
                dict for {u cols} $pairs {
                    lassign $cols cp cn
                    if {[lindex $l0 $cp] != [lindex $l1 $cp] || [lindex $l0 $cn] != [lindex $l1 $cn]} {
                        lappend moved $u
                    }
                }
                if {[llength $moved] != 1} {
                    error "dc_check gate table: step $s0 -> $s1 toggles {$moved}, not one pair"
                }
                set u [lindex $moved 0]
                lassign [dict get $pairs $u] cp cn
                if {[lindex $l1 $cp] && ![lindex $l1 $cn]} {
                    set to OUTP; set from OUTN
                    set up [expr {$ip($s1) - $ip($s0)}]; set down [expr {$in($s0) - $in($s1)}]
                } elseif {![lindex $l1 $cp] && [lindex $l1 $cn]} {
                    set to OUTN; set from OUTP
                    set up [expr {$in($s1) - $in($s0)}]; set down [expr {$ip($s0) - $ip($s1)}]
                } else {
                    error "dc_check gate table: state $s1 has both or neither gate of pair $u high"
                }
                lappend units [list $up $u $to "$s0-$s1"] [list $down $u $from "$s0-$s1"]
                # sense: more than half a unit moved the predicted way
                set half [expr {0.25 * ($ip($s0) + $in($s0))}]
                if {!($up > $half && $down > $half)} { set sense -1 }
            }
            set sum {}
            foreach o $units {
                lassign $o i u side step
                set wh [concat $rb step $step side $side unit $u]
                hsim::worst acc i_unit_min $i $wh min $res_unit
                hsim::worst acc i_unit_max $i $wh max $res_unit
                dict lappend sum "$u $side" $i
            }
            # A/B systematic difference at each side (units averaged over their steps)
            foreach side {OUTP OUTN} {
                set a [mean [dict get $sum "A $side"]]
                set b [mean [dict get $sum "B $side"]]
                hsim::worst acc ab_sys_max [expr {abs($a - $b) / (($a + $b) / 2.0)}] \
                    [concat $rb side $side] max $res_ab
            }
            if {$c eq "tt" && [hsim::same $t 27] && [hsim::same $v 3.3]} {
                set all {}
                foreach o $units { lappend all [lindex $o 0] }
                set typ [mean $all]
                set typwhere [concat $rb step all]
            }
            set trow [list $c $t $v]
            foreach s $names { lappend trow $ip($s) $in($s) }
            lappend table $trow
        }
    }
    if {$ncond == 0} { error "check dc_check: the logs hold no condition" }
    # v_sum held: the node voltage at no on-current (to 1 uV); the largest departure of any
    # sample from it (on-currents through the stages' input resistance)
    if {![llength $vsum]} { error "check dc_check: the gate table has no state with a side all off" }
    set m [mean $vsum]
    set vs [format %.6g [expr {round($m * 1e6) / 1e6}]]
    set dev 0.0
    foreach x $vall { set dev [expr {max($dev, abs($x - $vs))}] }
    if {$dev > 1e-3} {
        error "check dc_check: the transimpedance stages let the outputs move $dev V off $vs V"
    }
    set figures {}
    set where {}
    foreach k {i_unit_min i_unit_max i_leak_max ab_sys_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures i_unit_typ $typ
        dict set where i_unit_typ $typwhere
    }
    dict set figures state_sense $sense
    dict set where state_sense {corner all temp all vdd all}
    set cols {corner temp vdd}
    foreach s $names { lappend cols ip$s in$s }
    return [dict create \
        conditions [dict merge [hsim::ran_conditions $ran] [dict create v_sum $vs]] \
        figures $figures where $where \
        detail [dict create columns $cols table $table \
            offside_columns {corner temp vdd side current} offside $offside \
            states $states v_node_dev_max $dev rf_ohm $rf tia_gain $gain state_s $w \
            res [dict create i_unit $res_unit i_leak $res_leak ab_sys $res_ab] \
            abstol [tcl::mathfunc::max {*}$abstols]]]
}

proc hbench::dc_check::mean {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

