# Check dc_check: the dc bench's figures by another deck and another measurement route.
# A transient walks the switch gates through S1..S4; the outputs are loaded by 1 kOhm
# resistors from 0.708 V (OUTP, OUTN near v_sum); the currents are read as the voltage
# across each resistor at the end of each state. Figures i_unit_min, i_unit_max,
# i_leak_max, ab_sys_max (same definitions as bench dc) and state_sense: +1 when, at every
# condition, raising DA (DAB low) adds one unit to OUTP (S1 vs S4, S3 vs S2) and raising
# DB adds one (S3 vs S1, S2 vs S4); else -1. Deck: dc_check.sp.

namespace eval usrc_bench::dc_check {
    variable w 2e-6        ;# s per state
    variable tr 10e-9      ;# s per edge
    variable tstep 10e-9
    variable rl 1000.0
    variable vl 0.708
    variable tsample 20e-9 ;# read each state this long before its end
    # gate levels (0/1) of DA DAB DB DBB per state
    variable states {S1 {1 0 0 1} S2 {0 1 1 0} S3 {1 0 1 0} S4 {0 1 0 1}}
}

proc usrc_bench::dc_check::pwl {col} {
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

proc usrc_bench::dc_check::jobs {ctx} {
    variable w; variable tr; variable tstep; variable rl; variable vl; variable states
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        set map [dict create CORNER $c W $w TR $tr RL $rl VL $vl TSTEP $tstep \
            TSTOP [format %.9g [expr {[dict size $states] * $w}]] \
            PWL_DA [pwl 0] PWL_DAB [pwl 1] PWL_DB [pwl 2] PWL_DBB [pwl 3]]
        lappend jobs [dict create name $c deck [usrc_sim::deck $ctx dc_check.sp $map]]
    }
    return $jobs
}

# Linear interpolation of column col of rows {t a b} at time t.
proc usrc_bench::dc_check::at {rows t col} {
    set prev ""
    foreach r $rows {
        if {[lindex $r 0] >= $t} {
            if {$prev eq ""} { return [lindex $r $col] }
            set t0 [lindex $prev 0]; set t1 [lindex $r 0]
            set y0 [lindex $prev $col]; set y1 [lindex $r $col]
            if {$t1 == $t0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set prev $r
    }
    error "time $t beyond the transient"
}

proc usrc_bench::dc_check::reduce {ctx runs} {
    variable w; variable rl; variable vl; variable tsample; variable states
    set cond [dict get $ctx cond]
    set acc {}
    set table {}
    set sense 1
    set typ ""
    foreach c [dict get $cond corners] {
        set run [dict get $runs $c]
        usrc_sim::rec $run end {}
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                usrc_sim::rec $run "$c $t $v done" {}
                set f [file join [dict get $run dir] tran_${t}_${v}.dat]
                set rows [usrc_sim::wrdata $f]
                set i 0
                foreach {s lv} $states {
                    set ts [expr {($i + 1) * $w - $tsample}]
                    set ip($s) [expr {[at $rows $ts 1] / $rl}]
                    set in($s) [expr {[at $rows $ts 2] / $rl}]
                    incr i
                }
                set where [list corner $c temp $t vdd $v]
                foreach o [list [list $ip(S1) A S1] [list $in(S1) B S1] \
                                [list $ip(S2) B S2] [list $in(S2) A S2]] {
                    lassign $o i u s
                    usrc_sim::worst acc i_unit_min $i [concat $where state $s unit $u] min
                    usrc_sim::worst acc i_unit_max $i [concat $where state $s unit $u] max
                }
                usrc_sim::worst acc i_leak_max [expr {abs($in(S3)) / 2.0}] [concat $where state S3 side OUTN] max
                usrc_sim::worst acc i_leak_max [expr {abs($ip(S4)) / 2.0}] [concat $where state S4 side OUTP] max
                set ab1 [expr {abs($ip(S1) - $in(S1)) / (($ip(S1) + $in(S1)) / 2.0)}]
                set ab2 [expr {abs($in(S2) - $ip(S2)) / (($ip(S2) + $in(S2)) / 2.0)}]
                usrc_sim::worst acc ab_sys_max $ab1 [concat $where state S1] max
                usrc_sim::worst acc ab_sys_max $ab2 [concat $where state S2] max
                # state sense: DA toggled alone (S4 -> S1, S2 -> S3) must add one unit to
                # OUTP; DB toggled alone (S1 -> S3, S4 -> S2) likewise
                set half [expr {0.5 * ($ip(S1) + $in(S1)) / 2.0}]
                set steps [list [expr {$ip(S1) - $ip(S4)}] [expr {$ip(S3) - $ip(S2)}] \
                                [expr {$ip(S3) - $ip(S1)}] [expr {$ip(S2) - $ip(S4)}]]
                foreach d $steps {
                    if {!($d > $half)} { set sense -1 }
                }
                if {$c eq "tt" && $t == 27 && $v == 3.3} {
                    set typ [expr {($ip(S1) + $in(S1) + $ip(S2) + $in(S2)) / 4.0}]
                }
                lappend table [list $c $t $v $ip(S1) $in(S1) $ip(S2) $in(S2) $ip(S3) $in(S3) $ip(S4) $in(S4)]
            }
        }
    }
    set figures {}
    set where {}
    foreach k {i_unit_min i_unit_max i_leak_max ab_sys_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures i_unit_typ $typ
        dict set where i_unit_typ {corner tt temp 27 vdd 3.3 state {S1 S2}}
    }
    dict set figures state_sense $sense
    dict set where state_sense {corner all temp all vdd all}
    return [dict create \
        conditions [dict create corners [dict get $cond corners] temps [dict get $cond temps] \
            supplies [dict get $cond supplies] seed_base {} samples 0] \
        figures $figures where $where \
        detail [dict create columns {corner temp vdd ipS1 inS1 ipS2 inS2 ipS3 inS3 ipS4 inS4} \
            table $table load_ohm $rl load_v $vl state_s $w]]
}
