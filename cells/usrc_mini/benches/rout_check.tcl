# Check rout_check: the figures of bench rout by other routes, at every condition
# (corner x temp x supply), sharing nothing with bench rout but the spec table (it does not
# read bench rout's result):
#  - output resistance: AC small signal at 1 kHz (bench rout: DC central difference);
#  - compliance comp_max: the lowest V(OUTP) where the unit stays within comp_drop of its
#    current at comp_vref, found by this check's own search at every condition: bisection on
#    operating points inside the deck (bench rout: interpolation on a 5 mV DC sweep).
#    16 halvings of 0.1..2.0 V leave a 29 uV bracket; its ends are simulated again, the
#    reduction checks that the lower end sits below and the upper end at or above its own
#    threshold (from the reference current printed at full precision; a deck run at
#    another threshold is refused) and interpolates linearly inside the bracket. Worst
#    case (max over the conditions) and its location are this check's own.
# Deck: rout_check.sp (one ngspice process per corner; temperatures and supplies looped
# in .control). Conditions are read back (hsim::ran); comp_vref is the V(OUTP) the
# reference operating point ran at, comp_drop this reduction's threshold.

namespace eval hbench::rout_check {
    variable blo 0.1
    variable bhi 2.0
    variable nhalf 16
}

proc hbench::rout_check::jobs {ctx} {
    variable blo; variable bhi; variable nhalf
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        set map [dict create CORNER $c VREF [dict get $ctx cond comp_vref] \
            DROP [dict get $ctx cond comp_drop] BLO $blo BHI $bhi NHALF $nhalf]
        lappend jobs [dict create name $c deck [hsim::deck $ctx rout_check.sp $map]]
    }
    return $jobs
}

# The compliance of one condition from its records: reference current, threshold, final
# bracket (checked), interpolation inside the bracket. Returns {comp thr iref vref v_lo v_hi}.
proc hbench::rout_check::bisected {run tag drop} {
    variable blo; variable bhi; variable nhalf
    set ref [hsim::rec $run "$tag ref" {iref vref its vdd}]
    set lo [hsim::rec $run "$tag blo" {ip vo its vdd}]
    set hi [hsim::rec $run "$tag bhi" {ip vo its vdd}]
    set iref [dict get $ref iref]
    set thr [expr {(1.0 - $drop) * $iref}]
    set vl [dict get $lo vo]; set il [dict get $lo ip]
    set vh [dict get $hi vo]; set ih [dict get $hi ip]
    set log [dict get $run log]
    if {!($il < $thr)} {
        error "$log: '$tag': I(OUTP) = $il A at the lower end $vl V is not below the threshold $thr A (no compliance point in $blo..$bhi V?)"
    }
    if {!($ih >= $thr)} {
        error "$log: '$tag': I(OUTP) = $ih A at the upper end $vh V is below the threshold $thr A (no compliance point in $blo..$bhi V?)"
    }
    set width [expr {($bhi - $blo) / 2.0 ** $nhalf}]
    if {!($vh > $vl) || $vh - $vl > 1.01 * $width} {
        error "$log: '$tag': final bracket $vl..$vh V is not the $nhalf-halving bracket (width $width V)"
    }
    set comp [expr {$vl + ($vh - $vl) * ($thr - $il) / ($ih - $il)}]
    return [list $comp $thr $iref [dict get $ref vref] $vl $vh]
}

proc hbench::rout_check::reduce {ctx runs} {
    variable blo; variable bhi; variable nhalf
    # this reduction's own threshold (reported as the condition comp_drop)
    set drop [dict get $ctx cond comp_drop]
    set cond [dict get $ctx cond]
    set acc {}
    set ranacc {}
    set vrefs {}
    set table {}
    set width [expr {($bhi - $blo) / 2.0 ** $nhalf}]
    foreach c [dict get $cond corners] {
        set run [dict get $runs $c]
        hsim::rec $run end {}
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                set tag "$c $t $v"
                set ac [hsim::rec $run "$tag ac" {yac its vdd}]
                set w [hsim::ran ranacc $run $ac "$tag ac"]
                foreach k {ref blo bhi} {
                    set w2 [hsim::ran ranacc $run [hsim::rec $run "$tag $k" {its vdd}] "$tag $k"]
                    if {$w2 ne $w} { error "[dict get $run log]: record '$tag $k' ran at {$w2}, the ac record at {$w}" }
                }
                set where [dict merge $w {state S1}]
                set y [dict get $ac yac]
                set rout [expr {$y > 0 ? 1.0 / $y : Inf}]
                hsim::worst acc rout_min $rout $where min
                lassign [bisected $run $tag $drop] comp thr iref vref vl vh
                lappend vrefs $vref
                # ties: conditions within 0.1 mV keep the first in loop order (bench rout
                # agrees per condition within 0.08 mV, measured: same rule there)
                hsim::worst acc comp_max $comp $where max 1e-4
                lappend table [list [dict get $w corner] [dict get $w temp] [dict get $w vdd] \
                    $rout $comp $iref $vl $vh]
            }
        }
    }
    set vrefs [lsort -unique -real $vrefs]
    if {[llength $vrefs] != 1} { error "rout_check: the reference operating points ran at V(OUTP) = {$vrefs}" }
    set conditions [hsim::ran_conditions $ranacc {} 0]
    dict set conditions comp_vref [format %.6g [lindex $vrefs 0]]
    dict set conditions comp_drop $drop
    set figures {}; set where {}
    foreach k {rout_min comp_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create columns {corner temp vdd rout_ac comp i_vref v_lo v_hi} table $table \
            bisection [dict create range [list $blo $bhi] halvings $nhalf width $width]]]
}
