# cells: idiv
# test_idiv_faults.tcl: the planted netlist faults of the divider pair idiv, each caught by
# the spec row named for it (hovrat::verdict on the bench's figure, the gate the flow
# applies), each just-inside twin passing; and the two routes (dc / dc_check) agreeing on
# every planted netlist (tests/agree_idiv.tcl).
#
#   tclsh tests/test_idiv_faults.tcl ?-mode ci|full?
#
# The planted netlists are the simulation form of cells/idiv/idiv.sp (hovrat::netlist, the
# sizing of cells/idiv/sizing.tcl) with one change, written here at run time into
# tests/cases/idiv_<name>.sim.spice (test inputs: the divider netlist only, kit devices
# only); every length is computed from the sizing and the kit's rppd model (the hand
# model idiv::r_unit of sizing.tcl, which the dc bench matches to 1e-6), so a resize
# moves them along. The specification's fault and its twins (kept under these names: the current
# path's benches ipath use idiv_ratio14 and idiv_ratio_in too):
#   ratio14     R_o of each divider 14 units (XR<d>O15 removed, XR<d>O14 ends on the
#               summing node): eps = 16/15 - 1 = +6.7 %: rows div_ratio_typ, div_ratio_max fail
#   ratio_past  XR<d>O15 of each divider longer so that eps ~ -(L + 0.02 %) = -0.14 %: fail
#   ratio_in    the same for eps ~ -(L - 0.02 %) = -0.10 %: the ratio rows pass
#   ratio_past_pos, ratio_in_pos   XR<d>O15 shorter: eps ~ +0.14 % / +0.10 % (the other
#               side of the ideal ratio: the rows gate |eps|)
# and the other gates of bench dc and mc, each with a just-past and a just-inside case:
#   pn_past, pn_in        XRPO15 longer and XRNO15 shorter: |r_P / r_N - 1| ~ L +- 0.02 %
#                         with each ratio inside (eps -+ 0.07 / 0.05 %): div_pn;
#                         pn_past_neg, pn_in_neg the other way round (P shorter)
#   vdp_past, vdp_in      every unit longer: V(DP) at wcs 125 C with the largest binary
#                         current 2 mV below / above the limit 0.60 V: div_vdp
#   agnd_past, agnd_in    every unit shorter: the AGND tolerance (B R_tot I_out at bcs
#                         -40 C, B the budget condition ratio_sys_max, I_out the 15-unit
#                         swing / 16; the netlist's own eps0 is 1e-8) 1 % below / above the
#                         limit 0.08 mV (79.2 / 80.8 uV): div_agnd
#   sigma_past, sigma_in  every unit smaller (W and L scaled alike): the Monte Carlo sigma
#                         6 % above / below the limit 0.34 % (bench mc): div_sigma. The
#                         sample sigma of these seeds is the hand sigma times a factor q
#                         (0.90 in ci); q is measured here by bench mc on the cell's own
#                         netlist, and the size set by the hand formula for (1 +- 0.06) / q
#                         times the limit (measured 0.354 % and 0.315 %).
# Every row of bench dc is checked on every dc case with the verdict it must give (a
# planted fault moves more than one figure: the expectations below say which), and the
# figure the case is about must land within twice its intended margin of the limit.
# Runs (schematic, mode ci): dc and dc_check on 13 netlists, mc on 3, 0.3 - 0.9 s each (15 s in all),
# into build/tests/idiv_faults/<case>/<bench>-schematic/.
# Prints `PASS name` / `FAIL name: why`.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] mutlib.tcl]
source [file join [file dirname [info script]] agree_idiv.tcl]

set mut::cell idiv
set mode [mut::mode $argv test_idiv_faults.tcl]
set root [hovrat::root]
set out [file join [hovrat::build_dir] tests idiv_faults]
set sz [hovrat::cell_sizing idiv]
set kr [dict get $sz kit_rppd]
set W [dict get $sz w_r]; set L [dict get $sz l_r]
set src [file join $root cells idiv idiv.sp]
set spec [hovrat::spec_load]
proc lim {row} {
    global spec
    set r [dict get $spec rows $row]
    return [expr {double([dict get $r limit]) / [dict get $hovrat::units [dict get $r unit]]}]
}
set Lr [lim div_ratio_max]
# the systematic budget the AGND tolerance of bench dc is taken against (spec conditions)
set B [dict get [hovrat::spec_conditions $mode] ratio_sys_max]
set Lpn [lim div_pn]
set Lvdp [lim div_vdp]
set Lagnd [lim div_agnd]
set Lsig [lim div_sigma]
set vsum [dict get $spec conditions v_sum]
set imax [expr {15.0 * [lim arr_i_max]}]
set ifull [expr {15.0 * [dict get $sz I_UNIT]}]

# R of a unit (hand model, sizing.tcl section 3) at a corner's sheet and a temperature
proc ru {w l corner temp} {
    global kr
    return [idiv::r_unit $kr [dict get $kr rsh $corner] $w $l $temp]
}
# the length of a unit W x L whose R (typ 27 C) is (1 + x) times that of the unit W x L
proc longer {x} {
    global W L
    set a [expr {[ru $W [expr {$L + 1.0}] typ 27] - [ru $W $L typ 27]}]
    return [expr {$L + $x * [ru $W $L typ 27] / $a}]
}
# the length of every unit so that R(corner, temp) = r (R is linear in L)
proc length_for {r corner temp} {
    global W L
    set a [expr {[ru $W [expr {$L + 1.0}] $corner $temp] - [ru $W $L $corner $temp]}]
    return [expr {$L + ($r - [ru $W $L $corner $temp]) / $a}]
}
# the sim netlist with overrides (instance -> {w .. l ..}), what was changed in its first
# lines (the current path's benches use ratio14 and ratio_in too)
set users {ratio14 test_ipath_faults.tcl ratio_in test_ipath_faults.tcl}
proc planted {name what overrides} {
    global src sz
    return [mut::plant idiv $name $what [hovrat::netlist $src $sz sim $overrides] [expr {[dict exists $::users $name] ? [dict get $::users $name] : {}}]]
}
# every resistor of the cell (the sizing's unit list: the netlist's instances)
proc every {w l} {
    global sz
    set o {}
    foreach u [dict get $sz units] { dict set o [lindex $u 0] [dict create w $w l $l] }
    return $o
}
set lastP [lindex [lsearch -all -inline -index 4 [dict get $sz units] PO] end]
set lastN [lindex [lsearch -all -inline -index 4 [dict get $sz units] NO] end]
lassign $lastP iP pP -
lassign $lastN iN pN -

# The div_agnd verdict the hand model predicts for R_o of divider P and N made of n - 1
# units of length L and one of length l (R_a one unit, R: the hand model idiv::r_unit):
# bench dc's tolerance is (B - |eps0|) / |s| with 1 / |s| = R_tot I_full / 16, the smallest
# over the resistor corners and temperatures and the two dividers. Returns {verdict tol};
# an error when tol lands within 2 % of the limit (the verdict would hang on the model;
# the hand model matches bench dc to 1e-6).
proc agnd_pred {np lp nn ln} {
    global W L B ifull Lagnd spec
    set tol ""
    foreach c [dict get [hovrat::spec_conditions $::mode] res_corners] {
        foreach temp [dict get $spec conditions temps] {
            set ru [ru $W $L $c $temp]
            foreach n [list $np $nn] l [list $lp $ln] {
                set ro [expr {($n - 1) * $ru + [ru $W $l $c $temp]}]
                set eps [expr {16.0 * $ru / ($ru + $ro) - 1.0}]
                set t [expr {($B - abs($eps)) * ($ru + $ro) * $ifull / 16.0}]
                if {$tol eq "" || $t < $tol} { set tol $t }
            }
        }
    }
    if {abs($tol - $Lagnd) < 0.02 * $Lagnd} { error "agnd_pred: the predicted AGND tolerance $tol V is within 2 % of the limit $Lagnd V" }
    return [list [expr {$tol >= $Lagnd ? "pass" : "fail"}] $tol]
}

# ---------------------------------------------------------------- the planted netlists
set cases {}
# the specification's fault: 14:1
set t [hovrat::netlist $src $sz sim {}]
set n0 [regsub -all -line "^$iP .*\n" $t "" t]
set n1 [regsub -all -line "^$iN .*\n" $t "" t]
lassign [lindex [lsearch -all -inline -index 2 [dict get $sz units] $pP] 0] iP14
lassign [lindex [lsearch -all -inline -index 2 [dict get $sz units] $pN] 0] iN14
set n2 [regsub -line "^($iP14 \\S+) $pP " $t "\\1 OUTP " t]
set n3 [regsub -line "^($iN14 \\S+) $pN " $t "\\1 OUTN " t]
if {$n0 + $n1 + $n2 + $n3 != 4} {
    check fault_idiv_plant_ratio14 0 "could not plant 14:1 ($n0 $n1 $n2 $n3 of 1 1 1 1 edits)"
} else {
    dict set cases ratio14 [list nl [mut::plant idiv ratio14 "R_o of each divider 14 units ($iP and $iN removed, $iP14 and $iN14 end on OUTP and OUTN)" $t [dict get $users ratio14]] \
        benches {dc dc_check} \
        want [list div_ratio_typ fail div_ratio_max fail div_pn pass div_vdp pass div_agnd [lindex [agnd_pred 14 $L 14 $L] 0]] \
        about {ratio_err_typ 0.0666666666667 0.002}]
}
# ratio past / in: the last R_o unit of each divider longer by x, eps = -x / (16 + x);
# ratio_past_pos / ratio_in_pos: shorter, eps = +e (x = -16 e / (1 + e)): the rows hold
# |eps| on both sides of the ideal ratio
foreach {name e sg} [list ratio_past [expr {$Lr + 2e-4}] 1 ratio_in [expr {$Lr - 2e-4}] 1 \
                          ratio_past_pos [expr {$Lr + 2e-4}] -1 ratio_in_pos [expr {$Lr - 2e-4}] -1] {
    set x [expr {$sg > 0 ? 16.0 * $e / (1.0 - $e) : -16.0 * $e / (1.0 + $e)}]
    set l [format %.4f [longer $x]]
    set ov [dict create $iP [dict create l $l] $iN [dict create l $l]]
    set verdict [expr {$e > $Lr ? "fail" : "pass"}]
    dict set cases $name [list nl [planted $name "$iP and $iN drawn l = $l um (R [format %+.3f [expr {100 * $x}]] %): eps ~ [format %+.3f [expr {-$sg * 100 * $e}]] %" $ov] \
        benches {dc dc_check} \
        want [list div_ratio_typ $verdict div_ratio_max $verdict div_pn pass div_vdp pass div_agnd [lindex [agnd_pred 15 $l 15 $l] 0]] \
        about [list ratio_err_typ $e 1e-4 edge $Lr]]
}
# pn past / in: P's last R_o unit longer, N's shorter: r_P / r_N - 1 = -2x / (16 + x);
# pn_past_neg / pn_in_neg the other way round (P shorter, N longer): both signs
foreach {name p sg} [list pn_past [expr {$Lpn + 2e-4}] 1 pn_in [expr {$Lpn - 2e-4}] 1 \
                          pn_past_neg [expr {$Lpn + 2e-4}] -1 pn_in_neg [expr {$Lpn - 2e-4}] -1] {
    set x [expr {$sg * 16.0 * $p / (2.0 - $p)}]
    set lp [format %.4f [longer $x]]; set ln [format %.4f [longer [expr {-$x}]]]
    set ov [dict create $iP [dict create l $lp] $iN [dict create l $ln]]
    set verdict [expr {$p > $Lpn ? "fail" : "pass"}]
    dict set cases $name [list nl [planted $name "$iP drawn l = $lp um, $iN l = $ln um: |r_P / r_N - 1| ~ [format %.3f [expr {100 * $p}]] %" $ov] \
        benches {dc dc_check} \
        want [list div_ratio_typ pass div_ratio_max pass div_pn $verdict div_vdp pass div_agnd [lindex [agnd_pred 15 $lp 15 $ln] 0]] \
        about [list pn_err_max $p 1e-4 edge $Lpn]]
}
# vdp past / in: every unit's L so that V(DP) at wcs 125 C, state max, is the target
foreach {name v} [list vdp_past [expr {$Lvdp - 2e-3}] vdp_in [expr {$Lvdp + 2e-3}]] {
    set r [expr {($vsum - $v) / ($imax * 15.0 / 16.0)}]
    set l [format %.4f [length_for $r wcs 125.0]]
    set verdict [expr {$v < $Lvdp ? "fail" : "pass"}]
    dict set cases $name [list nl [planted $name "every unit l = $l um: V(DP) ~ [format %.4f $v] V at wcs 125 C with 15 x arr_i_max" [every $W $l]] \
        benches {dc dc_check} \
        want [list div_ratio_typ pass div_ratio_max pass div_pn pass div_vdp $verdict div_agnd pass] \
        about [list vdp_min $v 2e-3 edge $Lvdp]]
}
# agnd past / in: every unit's L so that B R_tot I_out (bcs, -40 C) is the target
foreach {name v} [list agnd_past [expr {0.99 * $Lagnd}] agnd_in [expr {1.01 * $Lagnd}]] {
    set r [expr {$v / ($B * 16.0 * $ifull / 16.0)}]
    set l [format %.4f [length_for $r bcs -40.0]]
    set verdict [expr {$v < $Lagnd ? "fail" : "pass"}]
    dict set cases $name [list nl [planted $name "every unit l = $l um: AGND tolerance ~ [format %.2f [expr {1e6 * $v}]] uV at bcs -40 C" [every $W $l]] \
        benches {dc dc_check} \
        want [list div_ratio_typ pass div_ratio_max pass div_pn pass div_vdp pass div_agnd $verdict] \
        about [list dv_agnd_tol $v [expr {0.01 * $Lagnd}] edge $Lagnd]]
}
# sigma past / in: W and L scaled by s so that the Monte Carlo sigma of these seeds lands
# 6 % past / inside the limit. The sample sigma of 2 n values is the hand sigma times a
# factor q that depends on the seeds (every unit's draws are the same normal numbers
# whatever its size): q from bench mc on the cell's own netlist (the same seeds and mode),
# run here; the hand target is then (1 +- 0.06) / q x the limit.
set q ""
set cellnl [file join $out cell idiv.sim.spice]
hovrat::write_file $cellnl "[hovrat::netlist $src $sz sim]\n"
set r [mut::runbench mc $cellnl [file join $out cell mc-schematic] fault_idiv_run_]
if {$r ne ""} {
    set q [expr {[dict get $r figures sigma_ratio] / [dict get $sz hand_sigma pred]}]
    check fault_idiv_sigma_seed_factor {$q > 0.8 && $q < 1.2} "sample / hand sigma of the cell $q (the seeds' factor)"
}
foreach {name f} [list sigma_past [expr {$q eq "" ? 1.2 : 1.06 / $q}] sigma_in [expr {$q eq "" ? 0.85 : 0.94 / $q}]] {
    set lo 0.05; set hi 1.0
    for {set i 0} {$i < 60} {incr i} {
        set s [expr {($lo + $hi) / 2.0}]
        set sig [expr {[dict get $sz k_net] * [idiv::sigma_unit $kr [expr {$s * $W}] [expr {$s * $L}]]}]
        if {$sig > $f * $Lsig} { set lo $s } else { set hi $s }
    }
    set w [format %.3f [expr {$s * $W}]]; set l [format %.3f [expr {$s * $L}]]
    dict set cases $name [list nl [planted $name "every unit w = $w um l = $l um: hand sigma of eps [format %.3f $f] x the limit" [every $w $l]] \
        benches {mc} \
        want [list div_sigma [expr {$name eq "sigma_past" ? "fail" : "pass"}]] \
        about [expr {$q eq "" ? {} : [list sigma_ratio [expr {($name eq "sigma_past" ? 1.06 : 0.94) * $Lsig}] \
            [expr {0.04 * $Lsig}] edge $Lsig]}]]
}

# ---------------------------------------------------------------- run and judge
proc runbench {bench nl dir} { return [mut::runbench $bench $nl $dir fault_idiv_run_] }
dict for {name c} $cases {
    set nl [dict get $c nl]
    set res {}
    foreach b [dict get $c benches] {
        set r [runbench $b $nl [file join $out $name $b-schematic]]
        if {$r ne ""} { dict set res $b $r }
    }
    if {![dict exists $res [lindex [dict get $c benches] 0]]} continue
    set r [dict get $res [lindex [dict get $c benches] 0]]
    check fault_idiv_variant_$name {[dict get $r variant] eq "idiv_$name"} "variant [dict get $r variant]"
    dict for {row want} [dict get $c want] {
        set fig [dict get $spec rows $row figure]
        set bench [dict get $spec rows $row bench]
        if {![dict exists $res $bench] || ![dict exists [dict get $res $bench] figures $fig]} {
            check fault_idiv_${name}_$row 0 "bench $bench gave no figure $fig"; continue
        }
        set v [dict get $res $bench figures $fig]
        set got [mut::gate $row $v]
        check fault_idiv_${name}_$row {$got eq $want} \
            "$fig = $v gives $got on $row (limit [dict get $spec rows $row limit] [dict get $spec rows $row unit]), expected $want"
    }
    # the figure the case is about: near its target (and, for a just-past / just-inside
    # case, within twice its intended margin of the limit)
    set ab [dict get $c about]
    if {[llength $ab]} {
        lassign $ab fig target tol - edge
        set v [dict get $r figures $fig]
        check fault_idiv_${name}_near_target {abs($v - $target) <= $tol} \
            "$fig = $v, planted for [format %.6g $target] (within $tol)"
        if {$edge ne ""} {
            check fault_idiv_${name}_near_edge {abs($v - $edge) <= 2.0 * abs($target - $edge)} \
                "$fig = $v, the limit $edge, intended margin [format %.3g [expr {abs($target - $edge)}]]"
        }
    }
    # the routes agree on the planted netlist too
    if {[dict exists $res dc] && [dict exists $res dc_check]} {
        set f [mut::failing [agree::idiv_dc [dict get $res dc] [dict get $res dc_check]]]
        check fault_idiv_${name}_agree {![llength $f]} "dc and dc_check disagree on the planted netlist: $f"
    }
}
# the P / N side of the pn cases: the longer unit's divider has the smaller ratio (P in
# pn_past, pn_in; N in the _neg cases); the ratio cases' sign likewise
foreach {name pl} {pn_past 1 pn_in 1 pn_past_neg 0 pn_in_neg 0} {
    set f [file join $out $name dc-schematic result.tcl]
    if {![file exists $f]} continue
    set r [hovrat::read_result $f]
    set rp [dict get $r figures ratio_p_typ]; set rn [dict get $r figures ratio_n_typ]
    check fault_idiv_${name}_sides {($pl ? $rp < 0.0625 && $rn > 0.0625 : $rp > 0.0625 && $rn < 0.0625)
        && [dict get $r where ratio_err_max side] in {P N}} \
        "ratio_p_typ $rp, ratio_n_typ $rn: [expr {$pl ? {P drawn longer, N shorter} : {P drawn shorter, N longer}}]"
}
foreach {name hi} {ratio_past 0 ratio_in 0 ratio_past_pos 1 ratio_in_pos 1} {
    set f [file join $out $name dc-schematic result.tcl]
    if {![file exists $f]} continue
    set r [hovrat::read_result $f]
    set rp [dict get $r figures ratio_p_typ]
    check fault_idiv_${name}_sign {$hi ? $rp > 0.0625 : $rp < 0.0625} "ratio_p_typ $rp (planted [expr {$hi ? {above} : {below}}] 1/16)"
}
done
