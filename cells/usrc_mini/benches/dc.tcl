# Bench dc: unit currents, A/B systematic error, off-switch leakage and current
# conservation of usrc_mini in the four switch states, over corners x temps x supplies.
# Deck: dc.sp (one ngspice process per corner; temps and supplies looped in .control;
# every record prints its and vdd). The currents are the branch currents of the ideal
# sources VOUTP/VOUTN that hold the outputs at v_sum (operating points).
#
# Conditions are read back (hsim::ran): the corner from the deck's .lib section, the
# temperature and supply from the sensor current and v(vdd) printed with each record. The
# reduction walks the records the log holds, in log order; the loop's nominal text in a
# record's tag only groups the four states of one condition.
#
# Worst cases keep ties deterministic (hsim::worst res): i_unit 1e-13 A (1.2e-8: A and
# B, equal to 1e-13 relative in the schematic, keep the first offered, unit A of S1; the smallest
# real differences, A/B on the rc netlist and supply steps, are 2.7e-12 A), i_leak
# 10 x abstol = 1e-14 A (leakage differences the operating point does not resolve),
# ab_sys the resolution of its spec row (res 0.0001 % = 1e-6, reltol: the A/B difference
# is noise; the datasheet rounds to the same).

namespace eval hbench::dc {
    variable res_unit 1e-13
    variable res_leak 1e-14
}

proc hbench::dc::jobs {ctx} {
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        lappend jobs [dict create name $c deck [hsim::deck $ctx dc.sp [dict create CORNER $c]]]
    }
    return $jobs
}


# Per condition: on-currents A and B in S1 and S2, off-side currents in S3 and S4.
proc hbench::dc::reduce {ctx runs} {
    variable res_unit; variable res_leak
    set res_ab [hsim::row_res $ctx ab_sys_max 1e-6]
    set acc {}
    set ran {}
    set abstols {}
    set typ {}
    set typwhere {}
    set table {}
    set offside {}
    set n 0
    # jobs in their fixed order (the job names), so that ties keep the same first condition
    foreach job [dict get $ctx cond corners] {
        set run [dict get $runs $job]
        hsim::rec $run end {}
        lappend abstols [hsim::deck_abstol $run]
        foreach grp [hsim::state_groups $run {S[1-4]}] {
            lassign $grp label states
            set rb {}
            foreach s {S1 S2 S3 S4} {
                if {![dict exists $states $s]} {
                    error "[dict get $run log]: condition '$label' has no record $s"
                }
                set r [hsim::rec $run "$label $s" {ip in its vdd}]
                set ip($s) [dict get $r ip]
                set in($s) [dict get $r in]
                set w [hsim::ran ran $run $r "$label $s"]
                if {$rb eq ""} {
                    set rb $w
                } elseif {$w ne $rb} {
                    error "[dict get $run log]: condition '$label' changed within its states: {$rb} then {$w} ($s)"
                }
            }
            incr n
            set where $rb
            lassign [list [dict get $rb corner] [dict get $rb temp] [dict get $rb vdd]] c t v
            # on-currents: S1 OUTP = A, OUTN = B; S2 OUTP = B, OUTN = A
            set on [list [list $ip(S1) A S1] [list $in(S1) B S1] \
                         [list $ip(S2) B S2] [list $in(S2) A S2]]
            foreach o $on {
                lassign $o i u s
                hsim::worst acc i_unit_min $i [concat $where state $s unit $u] min $res_unit
                hsim::worst acc i_unit_max $i [concat $where state $s unit $u] max $res_unit
            }
            # per off switch: the off side holds two off switches in parallel
            set lk3 [expr {abs($in(S3)) / 2.0}]
            set lk4 [expr {abs($ip(S4)) / 2.0}]
            hsim::worst acc i_leak_max $lk3 [concat $where state S3 side OUTN] max $res_leak
            hsim::worst acc i_leak_max $lk4 [concat $where state S4 side OUTP] max $res_leak
            lappend offside [list $c $t $v OUTN $in(S3)] [list $c $t $v OUTP $ip(S4)]
            # A/B systematic difference, relative to the mean, in both states
            set ab1 [expr {abs($ip(S1) - $in(S1)) / (($ip(S1) + $in(S1)) / 2.0)}]
            set ab2 [expr {abs($in(S2) - $ip(S2)) / (($ip(S2) + $in(S2)) / 2.0)}]
            hsim::worst acc ab_sys_max $ab1 [concat $where state S1] max $res_ab
            hsim::worst acc ab_sys_max $ab2 [concat $where state S2] max $res_ab
            # current conservation: every state's total against I_A + I_B of S1
            set ref [expr {$ip(S1) + $in(S1)}]
            foreach s {S2 S3 S4} {
                set e [expr {abs($ip($s) + $in($s) - $ref) / $ref}]
                hsim::worst acc sum_err_max $e [concat $where state $s] max
            }
            # typical: the condition that ran at tt, 27 C, 3.3 V (read back)
            if {$c eq "tt" && [hsim::same $t 27] && [hsim::same $v 3.3]} {
                set typ [expr {($ip(S1) + $in(S1) + $ip(S2) + $in(S2)) / 4.0}]
                set typwhere [concat $where state {{S1 S2}}]
            }
            lappend table [list $c $t $v $ip(S1) $in(S1) $ip(S2) $in(S2) $in(S3) $ip(S4)]
        }
    }
    if {$n == 0} { error "bench dc: the logs hold no condition" }
    set figures {}
    set where {}
    foreach k {i_unit_min i_unit_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures i_unit_typ $typ
        dict set where i_unit_typ $typwhere
    }
    foreach k {i_leak_max ab_sys_max sum_err_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    return [dict create \
        conditions [hsim::ran_conditions $ran] \
        figures $figures where $where \
        detail [dict create columns {corner temp vdd ipS1 inS1 ipS2 inS2 inS3 ipS4} table $table \
            offside_columns {corner temp vdd side current} offside $offside \
            res [dict create i_unit $res_unit i_leak $res_leak ab_sys $res_ab] \
            abstol [tcl::mathfunc::max {*}$abstols]]]
}

