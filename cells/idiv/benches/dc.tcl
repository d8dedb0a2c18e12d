# Bench dc: the ratio error, P/N match, input compliance and AGND tolerance of the divider
# pair idiv through its pins, over the resistor corners x temperatures, with the ratio as
# the DAC sees it (spec rows div_ratio_*; common.tcl): in the DAC I(DP) + I(DN) is always
# the binary half's 15 units, only their split changes with the code.
# Deck: dc.sp, one ngspice process per resistor corner of condition res_corners (.lib
# cornerRES.lib res_<corner>); temperatures looped in .control (option temp); no supply
# (cell.tcl runs: supply 0). OUTP, OUTN, AGND held by ideal sources, the input sunk from DP
# and DN by ideal current sources through 0 V ammeters. States per (corner, temperature),
# set by alter, one operating point each (I(DP), I(DN) in units of I_UNIT = i_ref / 2;
# levels: common.tcl div::levels):
#   zero    0, 0     (what still flows into OUTP, OUTN: the R+C netlist's rshunt leak)
#   p15     15, 0    n15     0, 15      the two end codes of the binary half
#   p1      1, 14    n1      14, 1      one unit moved from the end code
#   pmax    M, 0     nmax    0, M       M = 15 units at the limit of row arr_i_max (div_vdp)
#   p15ah, p15al     state p15 with AGND at v_sum + / - agnd_step (condition agnd_step)
#   n15ah, n15al     state n15 likewise
#
# Per divider (P: OUTP, DP; N: OUTN, DN; X the divider, Y the other), between a state a with
# more input on X and a state b, from the records:
#   r = (I(OUT_X)[a] - I(OUT_X)[b]) / (I(D_X)[a] - I(D_X)[b])     eps = 16 r - 1
# (I(OUT_X) the current into the cell, I(D_X) the sunk input, ammeters) for the swings
#   full   a = X15, b = Y15        (15 units moved: P: p15 against n15; N: n15 against p15)
#   one    a = X1,  b = Y15        (1 unit moved:   P: p1 against n15;  N: n1 against p15)
# The shared AGND wiring's drop (the current of both R_a) is the same in a and b and
# cancels; a state with both inputs full would keep it in r.
# AGND: dV = the change of V(AGND) - V(OUT_X) between a and b, added at the divider's own
# full code (X15ah, X15al as a against b = Y15: the change the op-amp's AGND follower makes
# between the two codes). For each sign g (high: AGND above OUT_X, X15ah; low: X15al),
# around eps0 (= eps of swing full):
#   s_g = (eps_g - eps0) / dV_g;  eps moves up in direction g when s_g dV_g > 0
#   tolerance of sign g: the largest |dV| of that sign with |eps0 + s_g dV| <= B, B the
#   systematic budget (condition ratio_sys_max, read from the spec conditions; recorded in
#   the result's conditions under that name): (B - eps0) / |s_g| when eps moves up, else
#   (B + eps0) / |s_g|; negative when |eps0| is already above B
#   R_tot = (dV_high - dV_low) / (I(OUT_X)[X15al] - I(OUT_X)[X15ah])   (the string AGND -> OUT_X)
# Figures (SI, relative numbers plain):
#   ratio_err_typ   largest |eps| of P and N, swing full, res typ at 27 C (read back)
#   ratio_err_max   largest |eps|: every corner, temperature, swings full and one, P and N
#   pn_err_max      largest |r_P / r_N - 1|: every corner, temperature, swings full and one
#   vdp_min         smallest of V(DP) in state pmax and V(DN) in state nmax
#   dv_agnd_tol     smallest tolerance over corners, temperatures, P and N, both signs
#   dv_agnd_high, dv_agnd_low   the same for one sign each (AGND above / below OUT_X)
#   ratio_p_typ, ratio_n_typ    r of P and N, swing full, typ 27 C
#   r_tot           R_tot of P at typ 27 C (ohm); r_tot_min the smallest of P and N anywhere
# where: {corner c temp t vdd none ...} read back, plus state (the swing full|one, or max),
# side (P|N), agnd (high|low) as they apply. Ties (hsim::worst res) keep the first in the
# fixed loop order: corner (as condition res_corners lists them), temperature (as condition
# temps), swing full then one, side P then N, sign high then low; resolutions: ratio errors
# the rows' res (1e-6), dv_agnd the row's res (1e-6 V), voltages res_v, resistances res_r.
# Detail: the table of every condition (columns), the budget, the resolutions, the largest
# KCL error of the records (|I(OUTP) + I(OUTN) + I(AGND) - I(DP) - I(DN)| / (I(DP) + I(DN)),
# the bench's own sanity check), leak_max (the largest |I(OUTP)|, |I(OUTN)| of state zero,
# compared with dc_check's), the deck's abstol.
#
# Conditions read back from what ran: corner and section (the deck's .lib line),
# temperature (sensor), supplies none; i_states: every state's {I(DP) I(DN)} (ammeters, to
# 1 pA, one value each over the conditions, else an error); i_in {one full max} (the input of X in
# X1, X15, Xmax); i_ref = i_in one / (I_UNIT / I_REF of the array's sizing); agnd_step as
# |dV| of the agnd states (one value, else an error); ratio_sys_max (the budget the
# tolerances used); v_sum from the deck (VOUTP, cell.tcl).

namespace eval hbench::dc {
    variable states {zero p15 n15 p1 n1 pmax nmax p15ah p15al n15ah n15al}
    # the spread the ammeter read-back of one input current may show between operating
    # points beside 1e-9 of it: ngspice's readings of the same source move in fA steps
    # (3.55 fA measured on the R+C netlist, its wire piece at the DP pin): 30 x abstol
    variable i_noise 3e-14
    variable res_v 1e-7
    variable res_r 1e-3
    variable need {ip in ia iinp iinn vdp vdn vag vop von its}
    variable cols {corner temp eps_p_full eps_n_full eps_p_one eps_n_one vdp_max vdn_max
        r_tot_p r_tot_n sens_p_high sens_p_low sens_n_high sens_n_low
        dv_p_high dv_p_low dv_n_high dv_n_low}
    # per side: summing-node current, input current, input node, summing-node voltage, and
    # the states: full {a b}, one {a b}, max, agnd high, agnd low
    variable sides {
        P {out ip inp iinp node vdp vout vop full {p15 n15} one {p1 n15} max pmax high p15ah low p15al}
        N {out in inp iinn node vdn vout von full {n15 p15} one {n1 p15} max nmax high n15ah low n15al}
    }
}
source [file join [hsim::benchdir] common.tcl]

# state -> {I(DP), I(DN), V(AGND)}
proc hbench::dc::state_levels {ctx} {
    set lv [::hbench::div::levels $ctx]
    set vs [dict get $ctx cond v_sum]
    set st [dict get $ctx cond agnd_step]
    set f [dict get $lv full]; set o [dict get $lv one]; set r [dict get $lv rest]; set m [dict get $lv max]
    set hi [expr {$vs + $st}]; set lo [expr {$vs - $st}]
    return [dict create \
        zero  [list 0.0 0.0 $vs] \
        p15   [list $f 0.0 $vs]   n15   [list 0.0 $f $vs] \
        p1    [list $o $r $vs]    n1    [list $r $o $vs] \
        pmax  [list $m 0.0 $vs]   nmax  [list 0.0 $m $vs] \
        p15ah [list $f 0.0 $hi]   p15al [list $f 0.0 $lo] \
        n15ah [list 0.0 $f $hi]   n15al [list 0.0 $f $lo]]
}

# The .control text of one temperature: every state.
proc hbench::dc::states_text {ctx corner} {
    variable states
    set lv [state_levels $ctx]
    set out {}
    foreach s $states {
        lassign [dict get $lv $s] ip in v
        set ip [::hbench::div::fmt $ip]; set in [::hbench::div::fmt $in]; set v [::hbench::div::fmt $v]
        lappend out "  alter idp dc=$ip" "  alter idn dc=$in" "  alter vagnd dc=$v" "  op" \
            "  let ip = -i(voutp)" "  let in = -i(voutn)" "  let ia = -i(vagnd)" \
            "  let iinp = i(vidp)" "  let iinn = i(vidn)" \
            "  let vdp = v(dp)" "  let vdn = v(dn)" "  let vag = v(agnd)" "  let vop = v(outp)" "  let von = v(outn)" \
            "  let its = -i(vtsens)" \
            "  echo \"@ $corner \$t $s\"" \
            "  print ip in ia iinp iinn vdp vdn vag vop von its" \
            "  destroy all"
    }
    return [join $out \n]
}

proc hbench::dc::jobs {ctx} {
    set jobs {}
    foreach c [dict get $ctx cond res_corners] {
        set map [dict create CORNER $c STATES [states_text $ctx $c]]
        lappend jobs [dict create name $c deck [hsim::deck $ctx dc.sp $map]]
    }
    return $jobs
}

# The tolerance of one sign: the budget B, eps0, the sensitivity s and the step dV of that sign.
proc hbench::dc::tol {lim eps0 s dv} {
    if {$s == 0} { error "bench dc: no sensitivity to AGND measured (eps did not move with dV = $dv)" }
    if {$s * $dv > 0} { return [expr {($lim - $eps0) / abs($s)}] }
    return [expr {($lim + $eps0) / abs($s)}]
}

# The changes of a side's summing-node current and input current from state b to state a
# (v: state -> record; sd: the side's dict).
proc hbench::dc::delta {vname sd a b} {
    upvar 1 $vname v
    set ok [dict get $sd out]; set ik [dict get $sd inp]
    return [list [expr {[dict get $v($a) $ok] - [dict get $v($b) $ok]}] \
                 [expr {[dict get $v($a) $ik] - [dict get $v($b) $ik]}]]
}

proc hbench::dc::reduce {ctx runs} {
    variable states; variable res_v; variable res_r; variable need; variable cols; variable sides
    set lim [::hbench::div::sys_budget $ctx]
    set res_eps [hsim::row_res $ctx ratio_err_max 1e-6]
    set res_dv [hsim::row_res $ctx dv_agnd_tol 1e-6]
    set uratio [::hbench::div::unit_ratio $ctx]
    set acc {}
    set ran {}
    set table {}
    set typ ""
    set kcl 0.0
    set leak 0.0
    set inputs {}
    set ist {}
    set steps {}
    set n 0
    set abstols {}
    foreach c [dict get $ctx cond res_corners] {
        if {![dict exists $runs $c]} { error "bench dc: no run of corner $c" }
        set run [dict get $runs $c]
        hsim::rec $run end {}
        lappend abstols [hsim::deck_abstol $run]
        foreach grp [hsim::state_groups $run [join $states |]] {
            lassign $grp label sts
            if {[llength $label] != 2 || [lindex $label 0] ne $c} {
                error "[dict get $run log]: record '$label': not '$c <temp>'"
            }
            set rb ""
            foreach s $states {
                if {![dict exists $sts $s]} { error "[dict get $run log]: condition '$label' has no record $s" }
                set r [hsim::rec $run "$label $s" $need]
                set w [hsim::ran ran $run $r "$label $s"]
                if {$rb eq ""} {
                    set rb $w
                } elseif {$w ne $rb} {
                    error "[dict get $run log]: condition '$label' changed within its states: {$rb} then {$w} ($s)"
                }
                set v($s) $r
                dict lappend ist $s [list [dict get $r iinp] [dict get $r iinn]]
                if {$s eq "zero"} {
                    # no input: what still flows into OUTP, OUTN (the R+C netlist's rshunt)
                    set leak [expr {max($leak, abs([dict get $r ip]), abs([dict get $r in]))}]
                    continue
                }
                set tot [expr {[dict get $r iinp] + [dict get $r iinn]}]
                set e [expr {abs([dict get $r ip] + [dict get $r in] + [dict get $r ia] - $tot) / $tot}]
                set kcl [expr {max($kcl, $e)}]
            }
            incr n
            set row [dict create corner [dict get $rb corner] temp [dict get $rb temp]]
            # ratio errors and P/N match, swings full and one
            foreach sw {full one} {
                set rr {}
                foreach {side sd} $sides {
                    set sl [string tolower $side]
                    lassign [dict get $sd $sw] a b
                    lassign [delta v $sd $a $b] dout din
                    dict lappend inputs $sw [dict get $v($a) [dict get $sd inp]]
                    set e [::hbench::div::eps $dout $din]
                    dict set row eps_${sl}_$sw $e
                    hsim::worst acc ratio_err_max [expr {abs($e)}] [concat $rb state $sw side $side] max $res_eps
                    dict set rr $side [::hbench::div::ratio $dout $din]
                    if {$sw eq "full"} { set r0($side) [dict get $rr $side]; set e0($side) $e }
                }
                hsim::worst acc pn_err_max [expr {abs([dict get $rr P] / [dict get $rr N] - 1.0)}] [concat $rb state $sw] max $res_eps
            }
            # compliance: the largest current on one input, none on the other
            foreach {side sd} $sides {
                set r $v([dict get $sd max])
                set key [dict get $sd node]
                dict lappend inputs max [dict get $r [dict get $sd inp]]
                dict set row ${key}_max [dict get $r $key]
                hsim::worst acc vdp_min [dict get $r $key] [concat $rb state max side $side] min $res_v
            }
            # AGND: sensitivity and tolerance per side and sign, dV at the side's own full code
            foreach {side sd} $sides {
                set sl [string tolower $side]
                set ok [dict get $sd out]; set vk [dict get $sd vout]
                lassign [dict get $sd full] - b
                set eps0 $e0($side)
                set dvs {}
                foreach g {high low} {
                    set a [dict get $sd $g]
                    set r $v($a)
                    set dv [expr {([dict get $r vag] - [dict get $r $vk]) - ([dict get $v($b) vag] - [dict get $v($b) $vk])}]
                    if {($g eq "high") != ($dv > 0)} {
                        error "[dict get $run log]: record '$label $a' ran a change of V(AGND) - V([string toupper [string range $vk 1 end]]) of $dv V: not the $g side"
                    }
                    lassign [delta v $sd $a $b] dout din
                    set eg [::hbench::div::eps $dout $din]
                    set sens [expr {($eg - $eps0) / $dv}]
                    set t [tol $lim $eps0 $sens $dv]
                    dict set row sens_${sl}_$g $sens
                    dict set row dv_${sl}_$g $t
                    dict set dvs $g [list $dv [dict get $r $ok]]
                    lappend steps [expr {abs($dv)}]
                    set wg [concat $rb side $side agnd $g]
                    hsim::worst acc dv_agnd_tol $t $wg min $res_dv
                    hsim::worst acc dv_agnd_$g $t $wg min $res_dv
                }
                lassign [dict get $dvs high] dvh ih
                lassign [dict get $dvs low] dvl il
                set rt [expr {($dvh - $dvl) / ($il - $ih)}]
                dict set row r_tot_$sl $rt
                hsim::worst acc r_tot_min $rt [concat $rb side $side] min $res_r
            }
            # typical: res typ, 27 C (read back)
            if {[dict get $rb corner] eq "typ" && [hsim::same [dict get $rb temp] 27]} {
                # the larger |eps| of P and N, ties (within res) to P: hsim::worst's rule
                set tacc {}
                foreach side {P N} sl {p n} {
                    hsim::worst tacc e [expr {abs([dict get $row eps_${sl}_full])}] $side max $res_eps
                }
                lassign [dict get $tacc e] err side
                set typ [dict create where $rb err $err side $side rp $r0(P) rn $r0(N) \
                    rtot [dict get $row r_tot_p]]
            }
            lappend table [lmap k $cols { dict get $row $k }]
        }
    }
    if {$n == 0} { error "bench dc: the logs hold no condition" }
    set figures {}
    set where {}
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

    # conditions: what ran, read back
    set conditions [hsim::ran_conditions $ran]
    set ref [dict get [::hbench::div::levels $ctx] full]
    set is {}
    foreach s $states {
        set row {}
        foreach k {0 1} {
            set xs [lsort -real [lmap p [dict get $ist $s] { lindex $p $k }]]
            if {[lindex $xs end] - [lindex $xs 0] > 1e-9 * $ref + [set [namespace current]::i_noise]} {
                error "bench dc: state $s ran [lindex {I(DP) I(DN)} $k] from [lindex $xs 0] to [lindex $xs end] A"
            }
            lappend row [format %.6g [expr {round([lindex $xs 0] * 1e12) / 1e12}]]
        }
        dict set is $s $row
    }
    dict set conditions i_states $is
    set iin {}
    foreach s {one full max} {
        set xs [lsort -unique -real [dict get $inputs $s]]
        if {[lindex $xs end] - [lindex $xs 0] > 1e-9 * [lindex $xs end] + [set [namespace current]::i_noise]} {
            error "bench dc: swing $s ran input currents {$xs} A"
        }
        dict set iin $s [format %.6g [lindex $xs 0]]
    }
    dict set conditions i_in $iin
    dict set conditions i_ref [format %.6g [expr {[dict get $iin one] / $uratio}]]
    set st [lsort -real $steps]
    if {[lindex $st end] - [lindex $st 0] > 1e-9} { error "bench dc: the agnd states ran |dV| from [lindex $st 0] to [lindex $st end] V" }
    dict set conditions agnd_step [format %.6g [expr {round([lindex $st 0] * 1e9) / 1e9}]]
    dict set conditions ratio_sys_max $lim
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create columns $cols table $table budget $lim \
            res [dict create eps $res_eps dv $res_dv v $res_v r $res_r] \
            kcl_err_max [format %.3g $kcl] leak_max $leak abstol [tcl::mathfunc::max {*}$abstols] \
            states $states \
            route {one operating point per state (alter); r = the change of I(OUT) over the change of I(IN) between the two codes (ammeters); AGND sensitivity by one-sided differences at +-agnd_step added at the divider's own full code}]]
}
