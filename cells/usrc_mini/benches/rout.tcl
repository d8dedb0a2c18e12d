# Bench rout: output resistance at v_sum (central difference of two operating points,
# +-10 mV) and compliance voltage (lowest V(OUTP) where I(OUTP) >= (1 - comp_drop)
# I(comp_vref), both from spec/spec.tcl, interpolated on a 5 mV sweep 0.1..2.0 V), unit A
# in S1, over corners x temps x supplies.
# Deck: rout.sp. Conditions are read back from what ran (hsim::ran): the corner of the
# deck, the temperature and supply of every record and sweep (sensor), comp_vref as the
# V(OUTP) the reference operating point ran at; comp_drop is this reduction's threshold.

namespace eval hbench::rout {
    variable vlo 0.1
    variable vhi 2.0
    variable vstep 0.005
    variable dv 0.010
}

proc hbench::rout::jobs {ctx} {
    variable vlo; variable vhi; variable vstep; variable dv
    set vref [dict get $ctx cond comp_vref]
    set vs [dict get $ctx cond v_sum]
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        set map [dict create CORNER $c VLO $vlo VHI $vhi VSTEP $vstep DV $dv VREF $vref \
            VM [format %.6g [expr {$vs - $dv}]] VP [format %.6g [expr {$vs + $dv}]]]
        lappend jobs [dict create name $c deck [hsim::deck $ctx rout.sp $map]]
    }
    return $jobs
}

# Compliance from sweep rows {v i ...}: the lowest v where i >= thr, interpolated linearly
# between the last point below and the first at or above. Returns "" if never reached.
proc hbench::rout::compliance {rows thr} {
    set pv ""; set pi ""
    foreach row $rows {
        lassign $row v i
        if {$i >= $thr} {
            if {$pv eq ""} { return $v }
            return [expr {$pv + ($thr - $pi) * ($v - $pv) / ($i - $pi)}]
        }
        set pv $v; set pi $i
    }
    return ""
}

proc hbench::rout::reduce {ctx runs} {
    variable dv; variable vstep; variable vlo; variable vhi
    # this reduction's own threshold (reported as the condition comp_drop)
    set tol [dict get $ctx cond comp_drop]
    set cond [dict get $ctx cond]
    set acc {}
    set ranacc {}
    set vrefs {}
    set table {}
    foreach c [dict get $cond corners] {
        set run [dict get $runs $c]
        hsim::rec $run end {}
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                set rlo [hsim::rec $run "$c $t $v lo" {ip its vdd}]
                set rhi [hsim::rec $run "$c $t $v hi" {ip its vdd}]
                set rref [hsim::rec $run "$c $t $v ref" {ip vref its vdd}]
                # the where-dict holds what ran: every record of the condition must agree
                set w [hsim::ran ranacc $run $rref "$c $t $v ref"]
                foreach {tag r} [list lo $rlo hi $rhi] {
                    set w2 [hsim::ran ranacc $run $r "$c $t $v $tag"]
                    if {$w2 ne $w} { error "[dict get $run log]: record '$c $t $v $tag' ran at {$w2}, the reference at {$w}" }
                }
                set where [dict merge $w {state S1}]
                set ilo [dict get $rlo ip]
                set ihi [dict get $rhi ip]
                set iref [dict get $rref ip]
                lappend vrefs [dict get $rref vref]
                if {$ihi <= $ilo} {
                    set rout Inf
                } else {
                    set rout [expr {2.0 * $dv / ($ihi - $ilo)}]
                }
                set f [file join [dict get $run dir] sweep_${t}_${v}.dat]
                set rows [hsim::wrdata $f]
                set npts [expr {int(round(($vhi - $vlo) / $vstep)) + 1}]
                if {[llength $rows] != $npts} {
                    error "$f: [llength $rows] sweep points, expected $npts"
                }
                # the sweep ran at the condition of the records (sensor in every row)
                foreach row [list [lindex $rows 0] [lindex $rows end]] {
                    lassign $row - - its vdd
                    set w2 [hsim::ran ranacc $run [dict create its $its vdd $vdd] "sweep $f"]
                    if {$w2 ne $w} { error "$f: the sweep ran at {$w2}, the operating points at {$w}" }
                }
                set thr [expr {(1.0 - $tol) * $iref}]
                set comp [compliance $rows $thr]
                if {$comp eq ""} {
                    error "$f: I(OUTP) never reaches (1 - $tol) I(comp_vref) = $thr A"
                }
                if {$rout ne "Inf"} { hsim::worst acc rout_min $rout $where min }
                # ties: conditions within 0.1 mV keep the first in loop order (rout_check's
                # own search agrees per condition within 0.08 mV, measured: same rule there)
                hsim::worst acc comp_max $comp $where max 1e-4
                lappend table [list [dict get $w corner] [dict get $w temp] [dict get $w vdd] \
                    $rout $comp $iref]
            }
        }
    }
    if {![dict exists $acc rout_min]} { error "rout: no condition with a positive output conductance" }
    set vrefs [lsort -unique -real $vrefs]
    if {[llength $vrefs] != 1} { error "rout: the reference operating points ran at V(OUTP) = {$vrefs}" }
    set figures [dict create rout_min [lindex [dict get $acc rout_min] 0] \
                             comp_max [lindex [dict get $acc comp_max] 0]]
    set where [dict create rout_min [lindex [dict get $acc rout_min] 1] \
                           comp_max [lindex [dict get $acc comp_max] 1]]
    set conditions [hsim::ran_conditions $ranacc {} 0]
    dict set conditions comp_vref [format %.6g [lindex $vrefs 0]]
    dict set conditions comp_drop $tol
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create columns {corner temp vdd rout comp i_ref165} table $table \
            sweep [list $vlo $vhi $vstep] dv $dv tol $tol]]
}
