# Check dc_check: the figures of bench dc by another analysis and another walk, sharing
# with bench dc nothing but the netlist, bias.sp and the spec table (it does not source
# common.tcl: its input currents, the budget and every formula are its own).
#
# The ratio is the DAC's (spec rows div_ratio_*): the change of a divider's summing-node
# current per input current moved onto its input from the other one, I(DP) + I(DN) held.
# Analyses (dc_check.sp, one ngspice process per resistor corner, temperatures looped):
#   - a transient through plateaus {I(DP) I(DN)} in units of I_UNIT (M: 15 units at row
#     arr_i_max's limit):
#        zero {0 0} -> n15 {0 15} -> p1 {1 14} -> n1 {14 1} -> p15 {15 0} -> pmax {M 0}
#        -> nmax {0 M}
#     from n15 to p15 I(DP) ramps from 0 to 15 units while I(DN) ramps from 15 to 0 (the
#     sum held, as the DAC's codes hold it), and from pmax to nmax the largest current
#     moves from DP to DN. Each plateau is read at its last time point at least one step
#     before its end (the point on the breakpoint itself carried a numerical step of 2e-8
#     on the R+C netlist). Per divider X (P: DP, OUTP; N: DN, OUTN; Y the other) the ratio
#     between two plateaus a, b: r = (I(OUT_X)_a - I(OUT_X)_b) / (I(D_X)_a - I(D_X)_b),
#     eps = 16 r - 1, for the swings full (a = X15, b = Y15) and one (a = X1, b = Y15)
#     (bench dc: one operating point per state, set by alter). V(DP) at the end of plateau
#     pmax, V(DN) at the end of nmax.
#   - a DC sweep of V(AGND) around v_sum with no input (sweep_half, sweep_step: 9 points),
#     OUTP and OUTN at v_sum: R_tot = -1 / (least-squares slope of I(OUT_X) over
#     dV = V(AGND) - V(OUT_X)); the sensitivity of eps to a dV added at the full code of X
#     is then s = 16 slope / (the full swing's change of I(D_X)) (bench dc: one-sided
#     differences at +-agnd_step added in the state X15).
# The AGND tolerance recomputed from those: for each sign g of dV (high: AGND above OUT_X,
# low: below), eps moves up when s g > 0, and |eps| reaches the budget B (condition
# ratio_sys_max of the spec conditions, recorded in the result's conditions) at
#   (B - eps0) / |s|  (moving up)  or  (B + eps0) / |s|  (moving down),
# i.e. (B -+ eps0) R_tot I_out with I_out = the full swing / 16.
# Leak: the largest |I(OUTP)|, |I(OUTN)| on the no-input plateau (the R+C netlist's rshunt;
# both routes' ratios are of changes between two inputs, so it cancels): detail leak_max.
# Settling: each plateau's end against the time point half a plateau earlier; the
# largest change of I(OUTP), I(OUTN) relative to the plateau's output (|I(DP)| + |I(DN)|) / 16
# is detail settle_max (an error above settle_tol; plateaus without input are skipped).
#
# Figures (the names of bench dc, SI): ratio_err_typ, ratio_err_max, pn_err_max,
# vdp_min, dv_agnd_tol, dv_agnd_high, dv_agnd_low, ratio_p_typ, ratio_n_typ, r_tot,
# r_tot_min; where as bench dc's ({corner temp vdd none} read back, plus state, side,
# agnd). The reduction walks corner (condition res_corners), temperature (the deck's
# order), swing full then one, side P then N, sign high then low, with the resolutions
# of bench dc (the spec rows' res; 1e-7 V; 1e-3 ohm): ties keep the same condition.
# Conditions read back: corner and section of the deck, temperature (sensor), supplies
# none, v_sum (V(OUTP) on the no-input plateau, to 1 nV), i_states (every plateau's
# {I(DP) I(DN)}, to 1 pA), i_in {one full max} (I(DP) on p1, p15, pmax) and i_ref (= the
# one-unit input / the array's I_UNIT / I_REF) from the ammeters, agnd_sweep {lo hi
# points} (V(AGND) of the sweep, read back), ratio_sys_max (the budget used).

namespace eval hbench::dc_check {
    # plateau and ramp (s), transient step and its bound
    variable thold 200e-9
    variable tramp 100e-9
    variable tstep 1e-9
    variable tmax 5e-9
    # the AGND sweep: v_sum +- sweep_half in sweep_step steps
    variable sweep_half 2e-3
    variable sweep_step 5e-4
    # plateau ends settled: change over the last half plateau relative to the plateau's
    # output (the R+C netlist's capacitor-only nodes drift through rshunt 1e15: measured
    # 3.6e-12 there, 9e-13 on the schematic; 1.2e-9 on the R+C netlist of the layout with
    # the star AGND). 3e-9 of the output moves a 1-unit swing's eps by 5e-8 at most,
    # inside the agreement's 6e-8 for that swing (tests/agree_idiv.tcl)
    variable settle_tol 3e-9
    # tie resolutions (bench dc's: the spec rows' res; voltages; resistances)
    variable res_v 1e-7
    variable res_r 1e-3
    # the plateaus in time order: name {I(DP) I(DN)} in units (M: the arr_i_max level)
    variable plateaus {zero {0 0} n15 {0 15} p1 {1 14} n1 {14 1} p15 {15 0} pmax {M 0} nmax {0 M}}
    # per side: the plateaus of its swings {a b}, its largest-current plateau, and the
    # columns of the transient data (0 time, 1 I(OUTP), 2 I(OUTN), 3 I(DP), 4 I(DN), 5 V(DP),
    # 6 V(DN))
    variable sides {P {full {p15 n15} one {p1 n15} max pmax io ip ii iip v vdp}
                    N {full {n15 p15} one {n1 p15} max nmax io in ii iin v vdn}}
}

# The spec table's limit of a row in SI.
proc hbench::dc_check::limit_si {id} {
    set s [hovrat::spec_load]
    set r [dict get $s rows $id]
    return [expr {double([dict get $r limit]) / [dict get $hovrat::units [dict get $r unit]]}]
}

# Input currents {I(DP) I(DN)} (A) of each plateau: a unit is i_ref x I_UNIT / I_REF (the
# array's sizing), M 15 x arr_i_max's limit.
proc hbench::dc_check::inputs {ctx} {
    variable plateaus
    set sz [dict get $ctx sizing]
    set unit [expr {[dict get $ctx cond i_ref] * [dict get $sz I_UNIT] / double([dict get $sz I_REF])}]
    set big [expr {[limit_si arr_i_max] * 15}]
    set out {}
    foreach {name lv} $plateaus {
        dict set out $name [lmap x $lv { expr {$x eq "M" ? $big : $x * $unit} }]
    }
    return $out
}

# The read times: the end of each plateau.
proc hbench::dc_check::read_times {} {
    variable thold; variable tramp; variable plateaus
    set ts {}
    for {set i 0} {$i < [llength $plateaus] / 2} {incr i} { lappend ts [expr {($i + 1) * $thold + $i * $tramp}] }
    return $ts
}

proc hbench::dc_check::jobs {ctx} {
    variable thold; variable tramp; variable tstep; variable tmax; variable sweep_half; variable sweep_step
    variable plateaus
    set lv [inputs $ctx]
    set pwlp {}; set pwln {}
    set t 0.0
    set k 0
    foreach {name -} $plateaus {
        lassign [dict get $lv $name] ip in
        if {$k > 0} { set t [expr {$t + $tramp}] }
        lappend pwlp [format %.6g $t] [format %.9g $ip]; lappend pwln [format %.6g $t] [format %.9g $in]
        set t [expr {$t + $thold}]
        lappend pwlp [format %.6g $t] [format %.9g $ip]; lappend pwln [format %.6g $t] [format %.9g $in]
        incr k
    }
    set ts [read_times]
    set vs [dict get $ctx cond v_sum]
    set desc {}
    foreach {name -} $plateaus tt $ts {
        lassign [dict get $lv $name] ip in
        lappend desc [format "*   %-5s ends %.6g s   I(DP) %.9g A, I(DN) %.9g A" $name $tt $ip $in]
    }
    set jobs {}
    foreach c [dict get $ctx cond res_corners] {
        set map [dict create CORNER $c PWLP [join $pwlp " "] PWLN [join $pwln " "] \
            PLATEAUS [join $desc \n] \
            TRAMP $tramp THOLD $thold TSTEP $tstep TMAX $tmax TSTOP [format %.6g $t] \
            SWLO [format %.9g [expr {$vs - $sweep_half}]] SWHI [format %.9g [expr {$vs + $sweep_half}]] \
            SWSTEP $sweep_step]
        lappend jobs [dict create name chk-$c deck [hsim::deck $ctx dc_check.sp $map]]
    }
    return $jobs
}

# One transient file -> per plateau a dict {ip in iip iin vdp vdn vop von vag its}, and the
# largest change of ip, in over the last half plateau relative to (|iip| + |iin|) / 16.
proc hbench::dc_check::plateaus {f} {
    variable thold; variable tstep; variable plateaus
    set rows [hsim::wrdata $f]
    if {[llength $rows] < 10} { error "$f: [llength $rows] time points" }
    set ts [read_times]
    set out {}
    set settle 0.0
    foreach {name -} $plateaus t $ts {
        # the last time point before the plateau's end (at least one tstep before it: the
        # point ngspice lands on the breakpoint itself carried a step of 2e-8 relative on
        # the R+C netlist), and one half a plateau earlier
        set best ""; set early ""
        foreach r $rows {
            if {[llength $r] != 11} { error "$f: expected 11 columns (time ip in iip iin dp dn outp outn agnd its), got [llength $r]" }
            set tr [lindex $r 0]
            if {$tr <= $t - $tstep && $tr > $t - $thold / 4.0} { set best $r }
            if {$tr <= $t - $thold / 2.0} { set early $r }
        }
        if {$best eq ""} { error "$f: no time point in the last quarter of plateau $name (before $t s)" }
        if {$early eq ""} { error "$f: no time point in the second half of plateau $name" }
        lassign $best - ip in iip iin vdp vdn vop von vag its
        dict set out $name [dict create ip $ip in $in iip $iip iin $iin vdp $vdp vdn $vdn \
            vop $vop von $von vag $vag its $its]
        # relative to the plateau's output, (|I(DP)| + |I(DN)|) / 16 (none without input)
        set scale [expr {(abs($iip) + abs($iin)) / 16.0}]
        if {$name ne "zero" && $scale > 1e-12} {
            foreach k {1 2} {
                set a [lindex $best $k]; set b [lindex $early $k]
                set settle [expr {max($settle, abs($a - $b) / $scale)}]
            }
        }
    }
    return [list $out $settle]
}

# One sweep file -> {slope_p slope_n lo hi n iip_max} (slope: dI/d(V(AGND) - V(OUT))).
proc hbench::dc_check::sweep {f} {
    set rows [hsim::wrdata $f]
    if {[llength $rows] < 3} { error "$f: [llength $rows] sweep points" }
    set out {}
    set iimax 0.0
    foreach side {p n} ik {1 2} vk {5 6} {
        set xs {}; set ys {}
        foreach r $rows {
            if {[llength $r] != 9} { error "$f: expected 9 columns (sweep ip in iip iin outp outn agnd its), got [llength $r]" }
            lappend xs [expr {[lindex $r 7] - [lindex $r $vk]}]
            lappend ys [lindex $r $ik]
            set iimax [expr {max($iimax, abs([lindex $r 3]), abs([lindex $r 4]))}]
        }
        set n [llength $xs]
        set mx [expr {[tcl::mathop::+ 0.0 {*}$xs] / $n}]
        set my [expr {[tcl::mathop::+ 0.0 {*}$ys] / $n}]
        set sxy 0.0; set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        }
        lappend out [expr {$sxy / $sxx}]
    }
    set vag [lmap r $rows { lindex $r 7 }]
    lappend out [tcl::mathfunc::min {*}$vag] [tcl::mathfunc::max {*}$vag] [llength $rows] $iimax
    return $out
}

# Keep the worst of a figure: a later value replaces the kept one only when worse by more
# than res (plus 1e-9 of its size): the same rule as bench dc's, written here again.
proc hbench::dc_check::keep {accv name v where kind res} {
    upvar 1 $accv acc
    if {![dict exists $acc $name]} { dict set acc $name [list $v $where]; return }
    set old [lindex [dict get $acc $name] 0]
    set tie [expr {$res + 1e-9 * max(abs($v), abs($old))}]
    if {($kind eq "max" && $v > $old + $tie) || ($kind eq "min" && $v < $old - $tie)} {
        dict set acc $name [list $v $where]
    }
}

proc hbench::dc_check::reduce {ctx runs} {
    variable res_v; variable res_r; variable settle_tol; variable sweep_half; variable sides; variable plateaus
    set lim [dict get $ctx cond ratio_sys_max]
    if {![string is double -strict $lim] || $lim <= 0} { error "check dc_check: condition ratio_sys_max '$lim' is not a positive number" }
    set res_eps [hsim::row_res $ctx ratio_err_max 1e-6]
    set res_dv [hsim::row_res $ctx dv_agnd_tol 1e-6]
    set sz [dict get $ctx sizing]
    set per_unit [expr {[dict get $sz I_UNIT] / double([dict get $sz I_REF])}]
    set acc {}
    set ran {}
    set table {}
    set typ ""
    set settle 0.0
    set leak 0.0
    set vsums {}
    set ist {}
    set sw {}
    set n 0
    set cols {corner temp eps_p_full eps_n_full eps_p_one eps_n_one vdp_max vdn_max
        r_tot_p r_tot_n sens_p_high sens_p_low sens_n_high sens_n_low
        dv_p_high dv_p_low dv_n_high dv_n_low}
    foreach c [dict get $ctx cond res_corners] {
        if {![dict exists $runs chk-$c]} { error "check dc_check: no run of corner $c" }
        set run [dict get $runs chk-$c]
        hsim::rec $run end {}
        foreach r [dict get $run records] {
            if {![regexp {^(\S+) (\S+) done$} [lindex $r 0] -> rc t]} continue
            if {$rc ne $c} { error "[dict get $run log]: record '[lindex $r 0]' in the run of corner $c" }
            set ft [file join [dict get $run dir] tran_$t.dat]
            set fs [file join [dict get $run dir] sweep_$t.dat]
            lassign [plateaus $ft] pl st
            set settle [expr {max($settle, $st)}]
            lassign [sweep $fs] slp sln swlo swhi swn iimax
            dict set sw lo [format %.6g [expr {round($swlo * 1e9) / 1e9}]]
            dict set sw hi [format %.6g [expr {round($swhi * 1e9) / 1e9}]]
            dict set sw points $swn
            if {$iimax > 1e-12} { error "$fs: the sweep ran with an input current ($iimax A)" }
            # what ran: one read-back for the whole transient
            set rb ""
            foreach p [dict keys $pl] {
                set w [hsim::ran ran $run [dict create its [dict get $pl $p its]] $ft]
                if {$rb eq ""} { set rb $w } elseif {$w ne $rb} { error "$ft: the condition changed within the transient: {$rb} then {$w}" }
                dict lappend ist $p [list [dict get $pl $p iip] [dict get $pl $p iin]]
            }
            incr n
            set z [dict get $pl zero]
            lappend vsums [dict get $z vop]
            set leak [expr {max($leak, abs([dict get $z ip]), abs([dict get $z in]))}]
            set row [dict create corner [dict get $rb corner] temp [dict get $rb temp]]
            # incremental ratios between the plateaus of each swing
            foreach p {full one} {
                foreach {side sd} $sides {
                    lassign [dict get $sd $p] a b
                    set io [dict get $sd io]; set ii [dict get $sd ii]
                    set di [expr {[dict get $pl $a $ii] - [dict get $pl $b $ii]}]
                    set rr($p,$side) [expr {([dict get $pl $a $io] - [dict get $pl $b $io]) / $di}]
                    set iinc($p,$side) $di
                    set e [expr {16.0 * $rr($p,$side) - 1.0}]
                    dict set row eps_[string tolower $side]_$p $e
                    keep acc ratio_err_max [expr {abs($e)}] [concat $rb state $p side $side] max $res_eps
                }
                keep acc pn_err_max [expr {abs($rr($p,P) / $rr($p,N) - 1.0)}] [concat $rb state $p] max $res_eps
            }
            foreach {side sd} $sides {
                set key [dict get $sd v]
                set x [dict get $pl [dict get $sd max]]
                dict set row ${key}_max [dict get $x $key]
                keep acc vdp_min [dict get $x $key] [concat $rb state max side $side] min $res_v
            }
            # R_tot and the AGND tolerance
            foreach side {P N} slope [list $slp $sln] {
                set sl [string tolower $side]
                if {$slope == 0} { error "$fs: I(OUT$side) does not move with V(AGND)" }
                set rt [expr {-1.0 / $slope}]
                dict set row r_tot_$sl $rt
                keep acc r_tot_min $rt [concat $rb side $side] min $res_r
                set s [expr {16.0 * $slope / $iinc(full,$side)}]
                set e0 [dict get $row eps_${sl}_full]
                foreach g {high low} sg {1.0 -1.0} {
                    dict set row sens_${sl}_$g $s
                    if {$s * $sg > 0} {
                        set tol [expr {($lim - $e0) / abs($s)}]
                    } else {
                        set tol [expr {($lim + $e0) / abs($s)}]
                    }
                    dict set row dv_${sl}_$g $tol
                    keep acc dv_agnd_tol $tol [concat $rb side $side agnd $g] min $res_dv
                    keep acc dv_agnd_$g $tol [concat $rb side $side agnd $g] min $res_dv
                }
            }
            if {[dict get $rb corner] eq "typ" && [hsim::same [dict get $rb temp] 27]} {
                set tacc {}
                foreach side {P N} { keep tacc e [expr {abs([dict get $row eps_[string tolower $side]_full])}] $side max $res_eps }
                set typ [dict create where $rb err [lindex [dict get $tacc e] 0] side [lindex [dict get $tacc e] 1] \
                    rp $rr(full,P) rn $rr(full,N) rtot [dict get $row r_tot_p]]
            }
            lappend table [lmap k $cols { dict get $row $k }]
        }
    }
    if {$n == 0} { error "check dc_check: the logs hold no condition" }
    if {$settle > $settle_tol} { error "check dc_check: the plateaus did not settle (change $settle of the outputs over the last half plateau, limit $settle_tol)" }
    set figures {}; set where {}
    if {$typ ne ""} {
        set wt [dict get $typ where]
        dict set figures ratio_err_typ [dict get $typ err]
        dict set where ratio_err_typ [concat $wt state full side [dict get $typ side]]
    }
    foreach k {ratio_err_max pn_err_max vdp_min dv_agnd_tol dv_agnd_high dv_agnd_low} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures ratio_p_typ [dict get $typ rp]
        dict set where ratio_p_typ [concat $wt state full side P]
        dict set figures ratio_n_typ [dict get $typ rn]
        dict set where ratio_n_typ [concat $wt state full side N]
        dict set figures r_tot [dict get $typ rtot]
        dict set where r_tot [concat $wt side P]
    }
    dict set figures r_tot_min [lindex [dict get $acc r_tot_min] 0]
    dict set where r_tot_min [lindex [dict get $acc r_tot_min] 1]

    set conditions [hsim::ran_conditions $ran]
    set vs [lsort -real $vsums]
    dict set conditions v_sum [format %.6g [expr {round([lindex $vs 0] * 1e9) / 1e9}]]
    if {[lindex $vs end] - [lindex $vs 0] > 1e-9} { error "check dc_check: V(OUTP) ran from [lindex $vs 0] to [lindex $vs end] V" }
    # every plateau's inputs, one value over the conditions (within 1e-9 of the largest)
    set big 0.0
    dict for {p l} $ist { foreach pr $l { foreach x $pr { set big [expr {max($big, abs($x))}] } } }
    set is {}
    foreach {p -} $plateaus {
        set pr {}
        foreach k {0 1} what {I(DP) I(DN)} {
            set xs [lsort -real [lmap q [dict get $ist $p] { lindex $q $k }]]
            if {[lindex $xs end] - [lindex $xs 0] > 1e-9 * $big + 3e-14} { error "check dc_check: plateau $p ran $what from [lindex $xs 0] to [lindex $xs end] A" }
            lappend pr [format %.6g [expr {round([lindex $xs 0] * 1e12) / 1e12}]]
        }
        dict set is $p $pr
    }
    dict set conditions i_states $is
    set iin [dict create one [lindex [dict get $is p1] 0] full [lindex [dict get $is p15] 0] max [lindex [dict get $is pmax] 0]]
    dict set conditions i_in $iin
    dict set conditions i_ref [format %.6g [expr {[dict get $iin one] / $per_unit}]]
    dict set conditions agnd_sweep [list [dict get $sw lo] [dict get $sw hi] [dict get $sw points]]
    dict set conditions ratio_sys_max $lim
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create columns $cols table $table budget $lim settle_max [format %.3g $settle] leak_max $leak \
            res [dict create eps $res_eps dv $res_dv v $res_v r $res_r] \
            route {transient plateaus, I(DP) ramped from 0 to 15 units while I(DN) ramps from 15 to 0 (ratio of the changes between plateaus); R_tot from a DC sweep of V(AGND) with no input} \
            abstol [tcl::mathfunc::max {*}[lmap r [dict values $runs] {hsim::deck_abstol $r}]]]]
}
