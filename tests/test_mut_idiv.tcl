# cells: idiv
# test_mut_idiv.tcl: the idiv benches against their checks on the flow's own results, and
# the mutation proofs of every comparison (tests/agree_idiv.tcl) and of the conditions'
# read-back (tests/consist.tcl).
#
#   tclsh tests/test_mut_idiv.tcl ?-mode ci|full?
#
# 1. The flow's results: build/idiv/sim/<mode>/{dc,dc_check,mc,mc_check}-<netlist>/
#    result.tcl for every netlist the cell's benches declare (schematic rc) must exist,
#    carry figures and agree (agree::idiv_flow): a missing one FAILS, it is not skipped
#    (the rc ones need the R+C netlist build/idiv/extract/idiv.rc.spice).
# 2. Control: an unmutated copy of the benches re-reduces the flow's ngspice runs
#    (flow/sim.tcl -benchdir -runs: nothing simulated again); it must reproduce the flow's
#    figures, be consistent with the spec table and agree, else the proofs prove nothing.
# 3. Planted netlists (written here into tests/cases/ from the simulation form of
#    cells/idiv/idiv.sp and the sizing, so a resize moves them along), dc and dc_check run
#    on each (schematic kind, 0.3 s and 0.8 s) and must agree:
#    pskew      XRPO15, the last unit of divider P's R_o, drawn 1 % longer: eps_P ~ -0.06 %,
#               N exact. P and N differ and every condition's worst case is resolved,
#               which the schematic (P = N, all errors below the rows' res) cannot show; in
#               both routes P must be the worse side, and AGND above OUTP (which drives eps_P
#               further negative) the worse sign.
#    agndwire   the AGND line the two dividers' R_a share (every R_a string's last unit
#               ends on a node AGNDW) led to the pin AGND through one resistor of 0.25 ohm
#               (RWAGND: a stand-in for the extracted wiring; on the R+C netlist the
#               both-driven state moves eps by +7e-4 as well): the DAC's ratio (15 units
#               moved between DN and DP) stays exact, because the wire carries the same
#               15/16 x 15 units in both codes, while a state with both inputs full puts
#               the other divider's 15/16 x 15 units through it into eps (+7.4e-4): the
#               coupling the both-driven state would report.
# 4. Mutations: a copy of the benches with one change (tests/mutlib.tcl); the runs of the
#    mutated bench (the flow's, or a planted netlist's) are reduced again by it and judged
#    against the unmutated other bench of the pair: some comparison must fail. For mc,
#    mc_check's runs are reduced again (unmutated) beside the mutated mc, so it reads the
#    mutated samples.tcl. Each proof names its targets: flow (the flow's runs of every
#    netlist that agreed in 2.), rc (the R+C netlist's alone), pskew, agndwire. A P/N swap
#    and a min-for-max of the ratio error are invisible on the schematic (P = N; all ratio
#    errors tie within the rows' res), so they run on the skew and the R+C netlist.
# 4b. Mutations of what the decks run (simulated again, mutated, into this test's folder):
#    the both-driven state in place of the complementary one, in dc (15 units on DP and
#    on DN against none), in dc_check (the plateaus n15 {0 0} and p15 {15 15}) and in mc
#    (state a {15 15}, state b {0 0}): dc on agndwire and on the R+C netlist, dc_check on
#    agndwire, each must be caught by a FIGURE comparison of agree::idiv_dc (the ratio
#    errors: the coupling shows there), besides the states' check against the spec;
#    mc on the schematic and the R+C netlist, caught by mc_check's state_err_max.
# 5. Conditions: mutated benches run in full (a simulation each, 0.3 s) and
#    tests/consist.tcl must name what they ran off the table: dc at twice agnd_step, dc's
#    unit current 1 % high (i_ref read back), dc with twice the budget ratio_sys_max, mc
#    on res_typ without mismatch.
# 5b. The statistical comparisons (hand_err, mean_ratio_z) proved on the flow's mc_check
#    result with the recomputed sigma scaled or the mean shifted.
# 6. Repeatability: mc's sample K re-run alone (-sample K) gives the same line of
#    samples.tcl, byte for byte (K = mc's worst and 1).
# Prints `PASS name` / `FAIL name: why`.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] mutlib.tcl]
source [file join [file dirname [info script]] agree_idiv.tcl]
source [file join [file dirname [info script]] consist.tcl]

set mut::cell idiv
set mode [mut::mode $argv test_mut_idiv.tcl]
set root [hovrat::root]
set out [file join [hovrat::build_dir] tests mut_idiv]
set want [hovrat::spec_conditions $mode]
set decl [hovrat::cell idiv]
set t_start [clock milliseconds]

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- 1. the flow's results
foreach c [agree::idiv_flow $mode] {
    lassign $c name ok why
    check $name {$ok} $why
}

set kinds schematic
if {[file exists [file join [hovrat::build_dir] idiv extract idiv.rc.spice]]} {
    lappend kinds rc
} else {
    puts "  (idiv has no R+C netlist yet: the proofs run on the schematic only; the rc results FAIL above)"
}

# Re-reduce the runs in runsdir by the benches of bd into dir (nl: the netlist the runs
# were made with, for a planted one). Returns the result or raises.
proc rered {bench kind bd runsdir dir {nl ""}} {
    global mode
    set args [list $bench $kind $mode -benchdir $bd -runs $runsdir -out $dir]
    if {$nl ne ""} { lappend args -netlist $nl }
    lassign [mut::sim {*}$args] rc msg
    if {$rc != 0} { error "re-reduction of $bench failed (exit $rc): [string range $msg 0 400]" }
    return [hovrat::read_result [file join $dir result.tcl]]
}

# Run a bench (benches of bd, "" for the cell's own) on a netlist (rc, schematic: the flow's
# R+C or schematic netlist; a file: a planted one, schematic kind) into dir. Returns the
# result or raises.
proc runmut {bench target bd dir} {
    global mode
    if {$target in {rc schematic}} {
        set args [list $bench $target $mode -out $dir]
    } else {
        set args [list $bench schematic $mode -netlist $target -out $dir]
    }
    if {$bd ne ""} { lappend args -benchdir $bd }
    lassign [mut::sim {*}$args] rc msg
    if {$rc != 0} { error "$bench on [file tail $target] failed (exit $rc): [string range $msg 0 400]" }
    return [hovrat::read_result [file join $dir result.tcl]]
}

# ---------------------------------------------------------------- 2. control
set ctl [mut::copy_benches idiv_control {}]
set base {}
set ok_kinds {}
foreach kind $kinds {
    set ok 1
    foreach b {dc dc_check mc mc_check} {
        set sd [mut::simdir $b $kind $mode]
        if {![file isdirectory [file join $sd run]]} {
            check mut_idiv_flow_runs_$b-$kind 0 "no flow runs in $sd (run flow/sim.tcl idiv $b $kind $mode)"
            set ok 0; continue
        }
        # mc_check reads the mc result beside its own output: both into control/
        if {[catch {rered $b $kind $ctl $sd [file join $out control $b-$kind]} res]} {
            check mut_idiv_control_$b-$kind 0 $res
            set ok 0; continue
        }
        dict set base $kind $b $res
        set flow [hovrat::read_result [file join $sd result.tcl]]
        check mut_idiv_control_same_$b-$kind {[dict get $flow figures] eq [dict get $res figures] \
            && [dict get $flow where] eq [dict get $res where]} \
            "re-reduced {[dict get $res figures]}, the flow's {[dict get $flow figures]}: re-run flow/sim.tcl idiv $b $kind $mode"
        set bad [consist::result $b $res $want $decl]
        check mut_idiv_control_consist_$b-$kind {[llength $bad] == 0} [join $bad {; }]
    }
    if {!$ok} continue
    set f [mut::failing [concat [agree::idiv_dc [dict get $base $kind dc] [dict get $base $kind dc_check]] \
        [agree::each agree::idiv_mc [dict get $base $kind mc] [dict get $base $kind mc_check]]]]
    check mut_idiv_control_agree_$kind {[llength $f] == 0} "the unmutated re-reduction disagrees: $f"
    if {![llength $f]} { lappend ok_kinds $kind }
}

# ---------------------------------------------------------------- 3. planted netlists
set sz [hovrat::cell_sizing idiv]
set src [file join $root cells idiv idiv.sp]
set planted {}
# pskew: the last unit of divider P's R_o 1 % longer
set lastP [lindex [lsearch -all -inline -index 4 [dict get $sz units] PO] end 0]
set lskew [format %.4f [expr {1.01 * [dict get $sz l_r]}]]
dict set planted pskew [mut::plant idiv pskew "$lastP (the last unit of divider P's R_o) drawn l = $lskew um (1 % longer); divider N exact" \
    [hovrat::netlist $src $sz sim [dict create $lastP [dict create l $lskew]]]]
# agndwire: the AGND line both dividers' R_a share through one resistor
set rw 0.25
set t [hovrat::netlist $src $sz sim]
set nra [llength [lsearch -all -index 4 [dict get $sz units] ?A]]
set n [regsub -all -line {^(XR[PN]A\d+_\d+ \S+) AGND } $t {\1 AGNDW } t]
set t [mut::before_ends idiv $t [list "* the AGND wire both dividers' R_a share (planted)" "RWAGND AGNDW AGND $rw"]]
if {$n != $nra / 4 || $t eq ""} {
    check mut_idiv_plant_agndwire 0 "could not plant the AGND wire ($n R_a string ends of [expr {$nra / 4}] moved to AGNDW)"
} else {
    dict set planted agndwire [mut::plant idiv agndwire "every R_a string of both dividers ends on AGNDW, joined to the pin AGND by RWAGND ($rw ohm, a stand-in for the extracted AGND wire the two dividers share)" $t]
}
set pl {}
dict for {name nl} $planted {
    set r2 {}
    foreach b {dc dc_check} {
        set r [mut::runbench $b $nl [file join $out $name $b-schematic] mut_idiv_run_${name}_]
        if {$r ne ""} { dict set r2 $b $r }
    }
    if {[dict size $r2] != 2} continue
    set f [mut::failing [agree::idiv_dc [dict get $r2 dc] [dict get $r2 dc_check]]]
    check mut_idiv_${name}_agree {[llength $f] == 0} "dc and dc_check disagree on the planted $name: $f"
    if {![llength $f]} { dict set pl $name $r2 }
}
if {[dict exists $pl pskew]} {
    foreach b {dc dc_check} {
        set r [dict get $pl pskew $b]
        check mut_idiv_pskew_side_$b {[dict get $r where ratio_err_max side] eq "P" \
            && [dict get $r figures ratio_p_typ] < [dict get $r figures ratio_n_typ] \
            && [dict get $r figures pn_err_max] > 4e-4 && [dict get $r figures dv_agnd_low] > 1.2 * [dict get $r figures dv_agnd_high] \
            && [dict get $r where dv_agnd_tol agnd] eq "high"} \
            "$b: worst side [dict get $r where ratio_err_max side], r_P [dict get $r figures ratio_p_typ], r_N [dict get $r figures ratio_n_typ], pn_err_max [dict get $r figures pn_err_max], dv high/low [dict get $r figures dv_agnd_high] / [dict get $r figures dv_agnd_low]"
    }
}
if {[dict exists $pl agndwire]} {
    # the DAC's ratio does not see a wire both codes carry alike: exact as the schematic's
    foreach b {dc dc_check} {
        set r [dict get $pl agndwire $b]
        check mut_idiv_agndwire_exact_$b {[dict get $r figures ratio_err_max] < 1e-6} \
            "$b: ratio_err_max [dict get $r figures ratio_err_max] with a wire both codes carry alike"
    }
}

# ---------------------------------------------------------------- 4. mutation proofs
# name bench targets what {file regexp replacement ...}; targets: flow (the flow's runs of
# every netlist kind that agreed), rc (the R+C netlist's alone), pskew, agndwire.
set mutations {
    dc_pn_swap dc {pskew rc} {dc reports divider N's figures as P's and P's as N's (the sides' labels exchanged)} {
        dc.tcl {P(?= \{out ip inp iinp)} {N}
        dc.tcl {N(?= \{out in inp iinn)} {P}
    }
    dc_eps_x2 dc {flow pskew} {dc's ratio error twice (common.tcl div::eps)} {
        common.tcl {return \[expr \{16\.0 \* \$dout / \$din - 1\.0\}\]} {return [expr {2.0 * (16.0 * $dout / $din - 1.0)}]}
    }
    dc_min_for_max dc {pskew rc} {dc keeps the smallest |eps| as ratio_err_max} {
        dc.tcl {(hsim::worst acc ratio_err_max \[expr \{abs\(\$e\)\}\] \[concat \$rb state \$sw side \$side\]) max} {\1 min}
    }
    dc_one_from_zero dc {rc} {dc's one-unit swing against no input (1 unit on DP, none on DN) instead of the end code 15 units on DN} {
        dc.tcl {one \{p1 n15\}} {one {p1 zero}}
        dc.tcl {one \{n1 p15\}} {one {n1 zero}}
    }
    dc_vdp_max_for_min dc {flow pskew} {dc reports the largest V(DP) (the best corner) as vdp_min} {
        dc.tcl {(hsim::worst acc vdp_min \[dict get \$r \$key\] \[concat \$rb state max side \$side\]) min} {\1 max}
    }
    dc_vdp_state_full dc {flow pskew} {dc reads V(DP) in the 15-unit state instead of the largest current's} {
        dc.tcl {set r \$v\(\[dict get \$sd max\]\)} {set r $v([lindex [dict get $sd full] 0])}
    }
    dc_agnd_best dc {flow pskew} {dc reports the largest AGND tolerance (the best corner) as the worst} {
        dc.tcl {hsim::worst acc dv_agnd_tol \$t \$wg min} {hsim::worst acc dv_agnd_tol $t $wg max}
    }
    dc_sens_sign dc {flow pskew} {a sign slip in dc's AGND sensitivity (d eps / d dV)} {
        dc.tcl {set sens \[expr \{\(\$eg - \$eps0\) / \$dv\}\]} {set sens [expr {($eg - $eps0) / -$dv}]}
    }
    dc_no_eps0 dc {pskew rc} {dc's AGND tolerance without eps at dV = 0 (B / |s|)} {
        dc.tcl {return \[expr \{\(\$lim \+ \$eps0\) / abs\(\$s\)\}\]} {return [expr {$lim / abs($s)}]}
        dc.tcl {return \[expr \{\(\$lim - \$eps0\) / abs\(\$s\)\}\]} {return [expr {$lim / abs($s)}]}
    }
    dc_eps0_one dc {pskew rc} {dc takes eps at dV = 0 from the one-unit swing instead of the full one} {
        dc.tcl {set eps0 \$e0\(\$side\)} {set eps0 [dict get $row eps_${sl}_one]}
    }
    dc_budget_row dc {flow pskew} {dc's AGND budget the limit of row div_ratio_max instead of condition ratio_sys_max} {
        dc.tcl {set lim \[::hbench::div::sys_budget \$ctx\]} {set lim [::hbench::div::row_si div_ratio_max]}
    }
    dc_rtot_x2 dc {flow pskew} {dc's R_tot twice} {
        dc.tcl {set rt \[expr \{\(\$dvh - \$dvl\) / \(\$il - \$ih\)\}\]} {set rt [expr {2.0 * ($dvh - $dvl) / ($il - $ih)}]}
    }
    dc_leak_x1e6 dc {flow pskew} {dc records a million times its no-input current (the routes' no-input currents must agree)} {
        dc.tcl {leak_max \$leak abstol} {leak_max [expr {1e6 * $leak}] abstol}
    }
    chk_pn_swap dc_check {pskew rc} {dc_check reads OUTN as P and OUTP as N} {
        dc_check.tcl {lassign \$best - ip in iip iin vdp vdn} {lassign $best - in ip iin iip vdn vdp}
    }
    chk_eps_x2 dc_check {flow pskew} {dc_check's ratio error twice} {
        dc_check.tcl {set e \[expr \{16\.0 \* \$rr\(\$p,\$side\) - 1\.0\}\]} {set e [expr {2.0 * (16.0 * $rr($p,$side) - 1.0)}]}
    }
    chk_rtot_sign dc_check {flow pskew} {dc_check's R_tot from the slope without its sign (negative)} {
        dc_check.tcl {set rt \[expr \{-1\.0 / \$slope\}\]} {set rt [expr {1.0 / $slope}]}
    }
    chk_sens_sign dc_check {flow pskew} {a sign slip in dc_check's sensitivity} {
        dc_check.tcl {set s \[expr \{16\.0 \* \$slope / \$iinc\(full,\$side\)\}\]} {set s [expr {-16.0 * $slope / $iinc(full,$side)}]}
    }
    chk_budget_row dc_check {flow pskew} {dc_check's AGND budget the limit of row div_ratio_max instead of condition ratio_sys_max} {
        dc_check.tcl {set lim \[dict get \$ctx cond ratio_sys_max\]} {set lim [limit_si div_ratio_max]}
    }
    chk_vdp_max_for_min dc_check {flow pskew} {dc_check reports the largest V(DP) as vdp_min} {
        dc_check.tcl {(keep acc vdp_min \[dict get \$x \$key\] \[concat \$rb state max side \$side\]) min} {\1 max}
    }
    mc_pn_swap mc {flow} {mc writes r_N in the r_P column and r_P in r_N} {
        mc.tcl {\[format %\.15e \$rp\] \[format %\.15e \$rn\]} {[format %.15e $rn] [format %.15e $rp]}
    }
    mc_pn_for_ratio mc {flow} {sqrt 2: mc reports the sigma of eps_P - eps_N as sigma_ratio} {
        mc.tcl {sigma_ratio \$s mean_ratio} {sigma_ratio $spn mean_ratio}
    }
    mc_sigma_x2 mc {flow} {factor 2 on mc's sigma_ratio} {
        mc.tcl {sigma_ratio \$s mean_ratio} {sigma_ratio [expr {2.0 * $s}] mean_ratio}
    }
    mc_p_only mc {flow} {mc's sigma_ratio of divider P alone (not pooled)} {
        mc.tcl {sigma_ratio \$s mean_ratio} {sigma_ratio $sp mean_ratio}
    }
    mc_best_for_worst mc {flow} {mc reports its best sample (smallest |eps|) as the worst} {
        mc.tcl {if \{abs\(\$e\) > \$wv\}} {if {$wv < 0 || abs($e) < $wv}}
    }
    mc_eps_bias mc {flow} {mc's eps offset by 1e-4 (a mean shift)} {
        mc.tcl {set a \[expr \{16\.0 \* \[lindex \$line 2\] - 1\.0\}\]} {set a [expr {16.0 * [lindex $line 2] - 1.0 + 1e-4}]}
        mc.tcl {set b \[expr \{16\.0 \* \[lindex \$line 3\] - 1\.0\}\]} {set b [expr {16.0 * [lindex $line 3] - 1.0 + 1e-4}]}
    }
    mc_ratio_a_only mc {rc} {mc's ratio from one state alone (I(OUTP)_a / I(DP)_a, I(OUTN)_b / I(DN)_b: the complementary state not subtracted)} {
        mc.tcl {set rp \[::hbench::div::ratio \[expr \{\$ipa - \$ipb\}\] \[expr \{\$iinpa - \$iinpb\}\]\]} {set rp [::hbench::div::ratio $ipa $iinpa]}
        mc.tcl {set rn \[::hbench::div::ratio \[expr \{\$inb - \$ina\}\] \[expr \{\$iinnb - \$iinna\}\]\]} {set rn [::hbench::div::ratio $inb $iinnb]}
    }
    mcchk_n_as_p mc_check {flow} {mc_check compares its eps_P with mc's r_N} {
        mc_check.tcl {rmc \[list \$rp \$rn\]} {rmc [list $rn $rp]}
    }
}
set bds {}
foreach {name bench targets what muts} $mutations {
    if {[catch {mut::copy_benches idiv_$name $muts} bd]} { check mut_idiv_$name 0 $bd; continue }
    dict set bds $name $bd
    set tl {}
    foreach t $targets {
        switch -- $t {
            flow    { lappend tl {*}$ok_kinds }
            rc      { if {"rc" in $ok_kinds} { lappend tl rc } else { check mut_idiv_${name}_rc 0 "$what: no agreeing R+C results to prove it on" } }
            default { lappend tl $t }
        }
    }
    foreach t [lsort -unique $tl] {
        set tag mut_idiv_${name}_$t
        if {[catch {
            if {$t in {pskew agndwire}} {
                if {![dict exists $pl $t]} { error "the planted $t's runs are missing or disagree" }
                set nl [dict get $planted $t]
                set m [rered $bench schematic $bd [file join $out $t $bench-schematic] \
                    [file join $out $name $t $bench-schematic] $nl]
                set pair [dict get $pl $t]
                dict set pair $bench $m
                set checks [agree::idiv_dc [dict get $pair dc] [dict get $pair dc_check]]
            } elseif {$bench in {dc dc_check}} {
                set m [rered $bench $t $bd [mut::simdir $bench $t $mode] [file join $out $name $bench-$t]]
                set pair [dict get $base $t]
                dict set pair $bench $m
                set checks [agree::idiv_dc [dict get $pair dc] [dict get $pair dc_check]]
            } elseif {$bench eq "mc"} {
                set m [rered mc $t $bd [mut::simdir mc $t $mode] [file join $out $name mc-$t]]
                set c [rered mc_check $t $ctl [mut::simdir mc_check $t $mode] [file join $out $name mc_check-$t]]
                set checks [agree::each agree::idiv_mc $m $c]
            } else {
                set c [rered mc_check $t $bd [mut::simdir mc_check $t $mode] [file join $out control mc_check-$name-$t]]
                # (beside control/mc-<kind>: the unmutated mc)
                set checks [agree::each agree::idiv_mc [dict get $base $t mc] $c]
            }
            set f [mut::failing $checks]
        } err]} {
            check $tag 0 "$what: $err"
            continue
        }
        if {[llength $f]} { puts "  $name ($t) caught by: $f" }
        check $tag {[llength $f] > 0} "$what: the agreement accepts the mutated $bench"
    }
}

# ---------------------------------------------------------------- 4b. both-driven decks
# name bench targets what {file regexp replacement ...}: the mutated bench simulated on each
# target (rc: the flow's R+C netlist; agndwire, schematic: netlists of the schematic kind),
# judged against the unmutated other route on the same netlist. need: a comparison that
# must be among the failures (a regexp of names): the coupling must show in the figures,
# not only in the states' check against the spec.
set dmuts {
    dc_both_driven dc {agndwire rc} {agree_idiv_(ratio_err|pn_err|each|ratio_[pn]_typ)}
        {dc's end codes both-driven: 15 units on DP and on DN against none (the old single state with both inputs full)} {
        dc.tcl {p15   \[list \$f 0\.0 \$vs\]} {p15   [list $f $f $vs]}
        dc.tcl {P (\{out ip .*?) full \{p15 n15\}} {P \1 full {p15 zero}}
        dc.tcl {N (\{out in .*?) full \{n15 p15\}} {N \1 full {p15 zero}}
    }
    chk_both_driven dc_check {agndwire} {agree_idiv_(ratio_err|pn_err|each|ratio_[pn]_typ)}
        {dc_check's end-code plateaus both-driven: n15 {0 0}, p15 {15 15}} {
        dc_check.tcl {\{0 0\} n15 \{0 15\}} {{0 0} n15 {0 0}}
        dc_check.tcl {n1 \{14 1\} p15 \{15 0\}} {n1 {14 1} p15 {15 15}}
    }
    mc_both_driven mc {schematic rc} {agree_idiv_state_err_max}
        {mc's two states both-driven and none: a {15 15}, b {0 0} (the old single state with both inputs full)} {
        mc_sample.sp {alter idn dc=0\n} "alter idn dc=\{\{IFULL\}\}\n"
        mc_sample.sp {alter idp dc=0\nalter idn dc=\{\{IFULL\}\}\n} "alter idp dc=0\nalter idn dc=0\n"
    }
}
foreach {name bench targets need what muts} $dmuts {
    if {[catch {mut::copy_benches idiv_$name $muts} bd]} { check mut_idiv_$name 0 $bd; continue }
    foreach t $targets {
        set tag mut_idiv_${name}_$t
        if {$t eq "rc" && "rc" ni $ok_kinds} { check $tag 0 "$what: no agreeing R+C results to prove it on"; continue }
        if {$t eq "agndwire" && ![dict exists $pl agndwire]} { check $tag 0 "$what: the planted agndwire's runs are missing or disagree"; continue }
        set target [expr {$t eq "agndwire" ? [dict get $planted agndwire] : $t}]
        set kind [expr {$t eq "rc" ? "rc" : "schematic"}]
        if {[catch {
            set d [file join $out $name $t]
            if {$bench eq "mc"} {
                set m [runmut mc $target $bd [file join $d mc-$kind]]
                # the unmutated check, simulated again beside it (it reads the sibling
                # mc-<kind> and re-runs mc's samples)
                set c [runmut mc_check $target "" [file join $d mc_check-$kind]]
                set checks [agree::each agree::idiv_mc $m $c]
            } else {
                set m [runmut $bench $target $bd [file join $d $bench-$kind]]
                set pair [expr {$t eq "agndwire" ? [dict get $pl agndwire] : [dict get $base $t]}]
                dict set pair $bench $m
                set checks [agree::idiv_dc [dict get $pair dc] [dict get $pair dc_check]]
            }
            set f [mut::failing $checks]
        } err]} {
            check $tag 0 "$what: $err"
            continue
        }
        if {[llength $f]} { puts "  $name ($t) caught by: $f" }
        set hit [lsearch -all -inline -regexp $f "^$need"]
        check $tag {[llength $hit] > 0} "$what: the agreement [expr {[llength $f] ? "fails only {$f}, not $need" : "accepts it"}]"
    }
}

# ---------------------------------------------------------------- 5. conditions read back
set cmuts {
    agnd_step_x2 dc {dc runs the AGND states at twice agnd_step} {agnd_step} {
        dc.tcl {set st \[dict get \$ctx cond agnd_step\]} {set st [expr {2.0 * [dict get $ctx cond agnd_step]}]}
    }
    unit_high dc {dc's unit current 1 % high (read back as i_ref)} {i_ref} {
        common.tcl {set iu \[expr \{\[dict get \$ctx cond i_ref\] \* \[unit_ratio \$ctx\]\}\]} {set iu [expr {1.01 * [dict get $ctx cond i_ref] * [unit_ratio $ctx]}]}
    }
    budget_x2 dc {dc's AGND tolerances against twice the budget ratio_sys_max} {ratio_sys_max} {
        common.tcl {    return \$b\n} "    return \[expr \{2.0 * \$b\}\]\n"
    }
    mc_nominal mc {mc runs res_typ without mismatch} {model sections} {
        mc.sp {\.lib \{\{RESLIB\}\} res_\{\{MCRES\}\}_mismatch} {.lib {{RESLIB}} res_{{MCRES}}}
    }
}
foreach {name bench what names muts} $cmuts {
    set tag mut_idiv_consist_$name
    if {[catch {mut::copy_benches idiv_consist_$name $muts} bd]} { check $tag 0 $bd; continue }
    set d [file join $out consist_$name $bench-schematic]
    lassign [mut::sim $bench schematic $mode -benchdir $bd -out $d] rc msg
    if {$rc != 0} { check $tag 0 "$what: the run failed (exit $rc): [string range $msg 0 300]"; continue }
    set bad [consist::result $bench [hovrat::read_result [file join $d result.tcl]] $want $decl]
    if {[llength $bad]} { puts "  $name caught by: [join $bad {; }]" }
    check $tag {[string match "*[lindex $names 0]*" [join $bad]]} "$what: consist reports {[join $bad {; }]}"
}

# ---------------------------------------------------------------- 5b. hand and mean checks
# The two statistical comparisons of agree::idiv_mc judge mc_check's own recomputation
# (mc's figures are held to it exactly: section 4 proves that), so they are proved on it:
# the flow's mc_check result with its recomputed sigma off by a factor (hand_err) or its
# mean shifted (mean_ratio_z) must fail, the unchanged one pass. Their power is that of
# 2 n sample values: hand_err rejects x 2, x 3 and / 2 in either mode, sqrt 2 only in full
# mode (ci's limit 29 % is three standard errors of 80 values; the schematic's ci sigma
# sits 10 % low, so x sqrt 2 lands at +28 %: in ci the exact recomputation is what
# catches a sqrt 2); mean_ratio_z rejects a shift of the whole ratio budget (1.5e-3; ci
# resolves about 1e-3, full 3e-4).
# (on the typical condition's pair: the first Monte Carlo condition)
foreach kind $ok_kinds {
    set m [lindex [hovrat::mc_results [dict get $base $kind mc]] 0 1]
    set c [lindex [hovrat::mc_results [dict get $base $kind mc_check]] 0 1]
    set s [dict get $c detail recomputed sigma_ratio]; set pred [dict get $c figures sigma_hand]
    set n2 [expr {2 * [dict get $m conditions samples]}]
    set cases {x1 1.0 1 x2 2.0 0 unit_x3 3.0 0 half 0.5 0}
    if {$mode eq "full"} { lappend cases sqrt2 1.4142135623730951 0 }
    foreach {tag f want} $cases {
        set cc $c
        dict set cc figures hand_err [expr {$f * $s / $pred - 1.0}]
        set ok [expr {"agree_idiv_hand_err" ni [mut::failing [agree::idiv_mc $m $cc]]}]
        check mut_idiv_hand_${tag}_$kind {$ok == $want} \
            "sigma_ratio x $f against the hand [format %.4g $pred]: agree::idiv_mc [expr {$ok ? "accepts" : "rejects"}] it"
    }
    set z0 [dict get $c figures mean_ratio_z]
    foreach {tag shift want} {none 0.0 1 shift 1.5e-3 0 shift_neg -1.5e-3 0} {
        set cc $c
        dict set cc figures mean_ratio_z [expr {$z0 + $shift / ($s / sqrt($n2))}]
        set ok [expr {"agree_idiv_mean_ratio_z" ni [mut::failing [agree::idiv_mc $m $cc]]}]
        check mut_idiv_mean_${tag}_$kind {$ok == $want} \
            "mean of eps shifted by $shift: z [format %.3g [dict get $cc figures mean_ratio_z]]: agree::idiv_mc [expr {$ok ? "accepts" : "rejects"}] it"
    }
}

# ---------------------------------------------------------------- 6. repeatability
# (at the worst condition: the result's detail)
foreach kind $ok_kinds {
    set sd [mut::simdir mc $kind $mode]
    set flow [hovrat::read_result [file join $sd result.tcl]]
    set label [dict get $flow detail detail_condition]
    set lines [split [string trim [readf [dict get $flow detail samples_file]]] \n]
    check mut_idiv_samples_differ_$kind {[lrange [lindex $lines 0] 2 3] ne [lrange [lindex $lines 1] 2 3]} \
        "samples 0 and 1 have the same ratios (the seed is not used)"
    foreach K [lsort -unique -integer [list 1 [dict get $flow detail worst_sample]]] {
        set d [file join $out repeat mc-$kind-k$K]
        lassign [mut::sim mc $kind $mode -sample $K -out $d -mc $label] rc msg
        if {$rc != 0} { check mut_idiv_repeat_${kind}_k$K 0 "exit $rc: [string range $msg 0 300]"; continue }
        set alone [string trim [readf [file join [file dirname $d] $label [file tail $d] samples.tcl]]]
        check mut_idiv_repeat_${kind}_k$K {$alone eq [lindex $lines $K]} \
            "sample $K alone '$alone', in the full run '[lindex $lines $K]'"
    }
}
puts "  ([format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]] s)"
done
