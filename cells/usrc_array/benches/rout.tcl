# Bench rout: output resistance at v_sum and compliance voltage of usrc_array's units on
# OUTP and bits on DP, over corners x temps x supplies x cascode bias modes.
# Deck: rout.sp (one ngspice process per corner; temperatures, supplies, UCAS modes
# (common.tcl arr::ucas_switched / arr::ucas_select) and the pairs below looped in .control).
#
# Pairs: in each, one unary unit is steered to OUTP and one bit to DP, every other unit to
# OUTN and every other bit to DN (held at v_sum); DP follows V(OUTP) (a VCVS copy), so one
# sweep and one operating point serve a unit and a bit. The units U1, U8, U15 (first,
# middle, last of the switching order) and U12 cover the unary wiring; the bits B0..B3 go
# through DP. (In the schematic every unit is alike; in the R+C netlist the wiring differs.)
#
# One DC sweep of V(OUTP) per pair and condition on a grid anchored at v_sum: from
# v_sum - nbelow vstep to v_sum + nabove vstep (0.30..0.90 V in 10 mV for v_sum 0.70);
# every point continues from the last, so the sweep costs a few Newton iterations a point
# where an operating point from scratch costs about 35 (the R+C netlist: 3.8 ms each).
#   rout   central difference of the grid points v_sum -/+ vstep: 2 vstep / (I+ - I-);
#          a bit's per unit: 2^j x that of the bit (2^j units in parallel)
#   comp   the lowest V(OUTP) at which I >= (1 - comp_drop) I(comp_vref) (comp_vref from
#          the operating point after the sweep, comp_drop from spec/spec.tcl), interpolated
#          linearly between grid points (agrees with rout_check's bisection within 0.3 mV
#          at every condition, measured); already reached at the grid's first point:
#          comp = that point (an upper bound, inside any limit); not reached on the grid:
#          comp = its last point (a lower bound, outside the 0.60 V limit); either way the
#          pair is listed in detail comp_bounds
# Figures (SI): rout_min (Ohm, per unit), comp_max (V); where {corner temp vdd ucas_mode
# ucas unit|bit ..} read back (ucas = v(ucas) to 0.1 mV). Ties: rout within res_rout Ohm,
# comp within 0.1 mV keep the first in loop order (corner, temperature, supply, mode
# replica lo hi, pairs in the order below, unit before bit).
# Conditions read back: the corner of the deck, temperature and supply of every record and
# sweep (sensor), comp_vref as the V(OUTP), V(DP) the reference points ran at, ucas_window
# as the v(ucas) of the lo / hi modes; comp_drop is this reduction's threshold.

namespace eval hbench::rout {
    variable vstep 0.01
    variable nbelow 40
    variable nabove 20
    variable pairs {{1 0} {8 1} {15 2} {12 3}}
    variable res_rout 1e4
    variable res_comp 1e-4
}
source [file join [hsim::benchdir] common.tcl]

# The sweep grid {vlo vhi npts} anchored at v_sum.
proc hbench::rout::grid {ctx} {
    variable vstep; variable nbelow; variable nabove
    set vs [dict get $ctx cond v_sum]
    return [list [format %.6g [expr {$vs - $nbelow * $vstep}]] \
                 [format %.6g [expr {$vs + $nabove * $vstep}]] [expr {$nbelow + $nabove + 1}]]
}

proc hbench::rout::pairs_text {corner ctx} {
    variable pairs; variable vstep
    lassign [grid $ctx] vlo vhi
    set vs [dict get $ctx cond v_sum]
    set vref [dict get $ctx cond comp_vref]
    set out {}
    set rd [list "    let ip = -i(voutp)" "    let idp = i(vdpm)" "    let its = -i(vtsens)" \
                 "    let vdd = v(vdd)" "    let ucas = v(ucas)"]
    foreach mode [::hbench::arr::ucas_modes] {
        foreach l [::hbench::arr::ucas_select $mode] { lappend out "    $l" }
        set prev ""
        foreach pr $pairs {
            lassign $pr u b
            set lv [::hbench::arr::state [list $u] [list $b]]
            foreach l [::hbench::arr::alters $prev $lv {$v}] { lappend out "    $l" }
            set prev $lv
            lappend out "    dc voutp $vlo $vhi $vstep" {*}$rd \
                "    wrdata sweep_{\$t}_{\$v}_${mode}_U$u.dat ip idp its vdd ucas" \
                "    destroy all" \
                "    alter voutp dc=$vref" "    op" {*}$rd \
                "    let vref = v(outp)" "    let vrefd = v(dp)" \
                "    echo \"@ $corner \$t \$v $mode U$u ref\"" \
                "    print ip idp vref vrefd its vdd ucas" "    destroy all" \
                "    alter voutp dc=$vs"
        }
    }
    return [join $out \n]
}

proc hbench::rout::jobs {ctx} {
    variable vstep
    lassign [grid $ctx] vlo vhi
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        set map [dict create CORNER $c PAIRS [pairs_text $c $ctx] \
            VLO $vlo VHI $vhi VSTEP $vstep VREF [dict get $ctx cond comp_vref] \
            UCASBIAS [::hbench::arr::ucas_switched] \
            GATES [::hbench::arr::gates [::hbench::arr::state {} {}] 0] \
            GATENODES [::hbench::arr::gatenodes] SOLVER [::hbench::arr::solver $ctx]]
        lappend jobs [dict create name $c deck [hsim::deck $ctx rout.sp $map]]
    }
    return $jobs
}

# Compliance from sweep rows: the lowest v (column 0) where column col >= thr, interpolated
# between the last point below and the first at or above: {v how} with how = interp,
# first (reached at the first point) or none (never reached: v = the last point).
proc hbench::rout::compliance {rows col thr} {
    set pv ""; set pi ""
    foreach row $rows {
        set v [lindex $row 0]; set i [lindex $row $col]
        if {$i >= $thr} {
            if {$pv eq ""} { return [list $v first] }
            return [list [expr {$pv + ($thr - $pi) * ($v - $pv) / ($i - $pi)}] interp]
        }
        set pv $v; set pi $i
    }
    return [list $pv none]
}

proc hbench::rout::reduce {ctx runs} {
    variable vstep; variable nbelow; variable pairs
    variable res_rout; variable res_comp
    lassign [grid $ctx] vlo vhi npts
    set vs [dict get $ctx cond v_sum]
    set tol [dict get $ctx cond comp_drop]
    set cond [dict get $ctx cond]
    set acc {}
    set ranacc {}
    set vrefs {}
    set table {}
    set bounds {}
    set ucas_rb {}
    foreach c [dict get $cond corners] {
        set run [dict get $runs $c]
        hsim::rec $run end {}
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                foreach mode [::hbench::arr::ucas_modes] {
                    set w ""
                    foreach pr $pairs {
                        lassign $pr u b
                        set tag "$c $t $v $mode U$u"
                        set ref [hsim::rec $run "$tag ref" {ip idp vref vrefd its vdd ucas}]
                        set w2 [hsim::ran ranacc $run $ref "$tag ref"]
                        dict set w2 ucas_mode $mode
                        dict set w2 ucas [::hbench::arr::ucas_rb [dict get $ref ucas]]
                        if {$w eq ""} { set w $w2 } elseif {$w2 ne $w} {
                            error "[dict get $run log]: record '$tag ref' ran at {$w2}, the condition's first at {$w}"
                        }
                        lappend vrefs [dict get $ref vref] [dict get $ref vrefd]
                        set f [file join [dict get $run dir] sweep_${t}_${v}_${mode}_U$u.dat]
                        set rows [hsim::wrdata $f]
                        if {[llength $rows] != $npts} { error "$f: [llength $rows] sweep points, expected $npts" }
                        foreach row [list [lindex $rows 0] [lindex $rows end]] {
                            lassign $row - - - its vdd uc
                            set w2 [hsim::ran ranacc $run [dict create its $its vdd $vdd] "sweep $f"]
                            dict set w2 ucas_mode $mode
                            dict set w2 ucas [::hbench::arr::ucas_rb $uc]
                            if {$w2 ne $w} { error "$f: the sweep ran at {$w2}, the operating point at {$w}" }
                        }
                        # the grid points around v_sum
                        set rm [lindex $rows [expr {$nbelow - 1}]]
                        set r0 [lindex $rows $nbelow]
                        set rp [lindex $rows [expr {$nbelow + 1}]]
                        foreach {row want} [list $rm [expr {$vs - $vstep}] $r0 $vs $rp [expr {$vs + $vstep}]] {
                            if {abs([lindex $row 0] - $want) > 1e-9} {
                                error "$f: grid point [lindex $row 0] V where $want V was expected"
                            }
                        }
                        # unit on OUTP (column 1), bit on DP (column 2, 2^b units)
                        foreach {kind name key col m} [list unit U$u ip 1 1 bit B$b idp 2 [expr {1 << $b}]] {
                            set ilo [lindex $rm $col]
                            set ihi [lindex $rp $col]
                            set iref [dict get $ref $key]
                            set rout [expr {$ihi > $ilo ? $m * 2.0 * $vstep / ($ihi - $ilo) : Inf}]
                            set thr [expr {(1.0 - $tol) * $iref}]
                            lassign [compliance $rows $col $thr] comp how
                            set where [concat $w $kind $name]
                            if {$how ne "interp"} { lappend bounds [concat $where how $how] }
                            if {$rout ne "Inf"} { hsim::worst acc rout_min $rout $where min $res_rout }
                            hsim::worst acc comp_max $comp $where max $res_comp
                            lappend table [list {*}[dict values $w] $name $rout $comp $iref [lindex $r0 $col]]
                        }
                    }
                    dict lappend ucas_rb $mode [dict get $w ucas]
                }
            }
        }
    }
    if {![dict exists $acc rout_min]} { error "rout: no condition with a positive output conductance" }
    set vrefs [lsort -unique -real $vrefs]
    if {[llength $vrefs] != 1} { error "rout: the reference operating points ran at V(OUTP), V(DP) = {$vrefs}" }
    set figures [dict create rout_min [lindex [dict get $acc rout_min] 0] \
                             comp_max [lindex [dict get $acc comp_max] 0]]
    set where [dict create rout_min [lindex [dict get $acc rout_min] 1] \
                           comp_max [lindex [dict get $acc comp_max] 1]]
    set conditions [hsim::ran_conditions $ranacc {} 0]
    dict set conditions comp_vref [format %.6g [lindex $vrefs 0]]
    dict set conditions comp_drop $tol
    foreach m {lo hi} {
        set us [lsort -unique -real [dict get $ucas_rb $m]]
        if {[llength $us] != 1} { error "rout: UCAS mode $m ran at v(ucas) = {$us}" }
        lappend win [lindex $us 0]
    }
    dict set conditions ucas_window $win
    set rr [lsort -real [dict get $ucas_rb replica]]
    dict set conditions ucas_replica_v [list [lindex $rr 0] [lindex $rr end]]
    dict set conditions ucas_modes [::hbench::arr::ucas_modes]
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create columns {corner temp vdd ucas_mode ucas unit rout comp i_vref i_vsum} \
            table $table comp_bounds $bounds pairs $pairs \
            sweep [list $vlo $vhi $vstep] tol $tol \
            res [dict create rout $res_rout comp $res_comp]]]
}
