# Bench dc: unit currents, A/B systematic error, off-switch leakage and current
# conservation of usrc_mini in the four switch states, over corners x temps x supplies.
# Deck: dc.sp (one ngspice process per corner; temps and supplies looped in .control).

namespace eval usrc_bench::dc {}

proc usrc_bench::dc::jobs {ctx} {
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        lappend jobs [dict create name $c deck [usrc_sim::deck $ctx dc.sp [dict create CORNER $c]]]
    }
    return $jobs
}

# Per condition: on-currents A and B in S1 and S2, off-side currents in S3 and S4.
proc usrc_bench::dc::reduce {ctx runs} {
    set cond [dict get $ctx cond]
    set acc {}
    set typ {}
    set table {}
    foreach c [dict get $cond corners] {
        set run [dict get $runs $c]
        usrc_sim::rec $run end {}
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                foreach s {S1 S2 S3 S4} {
                    set r [usrc_sim::rec $run "$c $t $v $s" {ip in}]
                    set ip($s) [dict get $r ip]
                    set in($s) [dict get $r in]
                }
                set where [list corner $c temp $t vdd $v]
                # on-currents: S1 OUTP = A, OUTN = B; S2 OUTP = B, OUTN = A
                set on [list [list $ip(S1) A S1] [list $in(S1) B S1] \
                             [list $ip(S2) B S2] [list $in(S2) A S2]]
                foreach o $on {
                    lassign $o i u s
                    usrc_sim::worst acc i_unit_min $i [concat $where state $s unit $u] min
                    usrc_sim::worst acc i_unit_max $i [concat $where state $s unit $u] max
                }
                # per off switch: the off side holds two off switches in parallel
                set lk3 [expr {abs($in(S3)) / 2.0}]
                set lk4 [expr {abs($ip(S4)) / 2.0}]
                usrc_sim::worst acc i_leak_max $lk3 [concat $where state S3 side OUTN] max
                usrc_sim::worst acc i_leak_max $lk4 [concat $where state S4 side OUTP] max
                # A/B systematic difference, relative to the mean, in both states
                set ab1 [expr {abs($ip(S1) - $in(S1)) / (($ip(S1) + $in(S1)) / 2.0)}]
                set ab2 [expr {abs($in(S2) - $ip(S2)) / (($ip(S2) + $in(S2)) / 2.0)}]
                usrc_sim::worst acc ab_sys_max $ab1 [concat $where state S1] max
                usrc_sim::worst acc ab_sys_max $ab2 [concat $where state S2] max
                # current conservation: every state's total against I_A + I_B of S1
                set ref [expr {$ip(S1) + $in(S1)}]
                foreach s {S2 S3 S4} {
                    set e [expr {abs($ip($s) + $in($s) - $ref) / $ref}]
                    usrc_sim::worst acc sum_err_max $e [concat $where state $s] max
                }
                if {$c eq "tt" && [usrc_sim::same $t 27] && [usrc_sim::same $v 3.3]} {
                    set typ [expr {($ip(S1) + $in(S1) + $ip(S2) + $in(S2)) / 4.0}]
                }
                lappend table [list $c $t $v $ip(S1) $in(S1) $ip(S2) $in(S2) $in(S3) $ip(S4)]
            }
        }
    }
    set figures {}
    set where {}
    foreach k {i_unit_min i_unit_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures i_unit_typ $typ
        dict set where i_unit_typ {corner tt temp 27 vdd 3.3 state {S1 S2}}
    }
    foreach k {i_leak_max ab_sys_max sum_err_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    return [dict create \
        conditions [dict create corners [dict get $cond corners] temps [dict get $cond temps] \
            supplies [dict get $cond supplies] seed_base {} samples 0] \
        figures $figures where $where \
        detail [dict create columns {corner temp vdd ipS1 inS1 ipS2 inS2 inS3 ipS4} table $table]]
}
