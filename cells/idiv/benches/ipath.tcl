# Bench ipath: the DNL and INL of the DAC core's whole current path, the unit-source array
# (cells/usrc_array) and the 15:1 divider pair (this cell) in one netlist, by Monte Carlo
# (rows ipath_dnl, ipath_inl).
#
# Until this bench the array's mc (cells/usrc_array/benches/mc.tcl) assembled the 256-code
# transfer with an IDEAL /16 for the binary half. Here the binary half reaches the summing
# nodes only through the two rppd dividers: bit j's current reaches OUTP as r_P times it
# (DP side) or OUTN as r_N times it (DN side), with r_P, r_N the divider ratios of the
# same sample (1/16 nominal; eps = 16 r - 1).
#
# The two dividers share AGND. In the schematic it is one ideal node, but in the R+C
# netlist the AGND wiring has resistance: the 15/16 of the P divider's input that returns
# through AGND pulls the N divider's AGND taps below v_sum, so a current into DP also
# draws current from OUTN (and one into DN from OUTP). Measured on the R+C extractions
# under way (December 2026): 7.6 nA, then 2.7 nA after a rewiring, from OUTN for the full
# 120 uA into DP: x = 6.4e-5, 2.3e-5, which lowers the differential binary half by 16 x =
# 0.10 %, 0.036 % (0.015, 0.005 LSB at the major carries; the first left the specification's
# assembly 0.0153 LSB from the transistor-level steps, against a check limit of 0.02).
# The divider pair is linear, so two operating points give its whole 2 x 2 transfer:
# besides r_P, r_N the cross terms x_PN = I(OUTN) / I(DP) (at code 255, DN carrying
# leakage only) and x_NP = I(OUTP) / I(DN) (at code 0). The specification's assembly (r_P, r_N
# alone) is this one with x = 0, which the schematic gives (|x| below 1e-10: the solver's
# abstol of 1e-15 A against 120 uA).
#
# Condition (cell.tcl runs: set mc, models {mos res}, supply): mos_<mc_corner>_mismatch and
# res_<mc_res_corner>_mismatch in one deck, mc_temp, mc_supply (one Monte Carlo condition
# of the spec's; flow/sim.tcl runs each); the array's bench bias as its own benches write it (its template
# cells/usrc_array/benches/bias.sp filled with common.tcl's helpers: VDD, I_REF ideal into
# UMIRR, UCAS from the replica, one ideal source per switch gate at mc_supply, the
# temperature sensor); the array's DP, DN wired to the divider's DP, DN through 0 V
# sources VLP, VLN (they read the binary current); array OUTP, OUTN (VOUTPA, VOUTNA),
# divider OUTP, OUTN (VOUTP, VOUTN) and AGND (VAGND) each held at v_sum by its own source
# (decks ipath.sp, ipath_sample.sp). The netlists: this cell's (ctx netlist: the schematic,
# the R+C extraction or a planted one by -netlist) and the array's of the same kind (ctx
# uses usrc_array: cell.tcl uses). KLU on the R+C netlists (common.tcl arr::solver).
#
# Sample k: `setseed seed_base+k; reset` draws every kit device of the deck once, the
# array's transistors (X1, parsed first) and the divider's resistors (X2) with the same
# seed: ONE draw per sample for both cells. Then
#   op at code 255 (every unary unit to OUTP, every bit to DP): the 19 group currents as
#      the array's mc reads them, the PSP channel current `ids` of the OUTP/DP switch
#      devices of each group, found by gate pin in the array's netlist by the array's
#      own helpers (cells/usrc_array/benches/common.tcl arr::switches, arr::devlets;
#      T<k>: unit U<k>, drain or source on OUTP; B<j>: the 2^j switches of bit j, on
#      DP); the unary sum must equal I(VOUTPA) and the bit sum I(VLP) within sum_tol of
#      the array's total current, else an error (a device missed, doubled or misread).
#      r_P = I(VOUTP) / I(VLP), x_PN = I(VOUTN) / I(VLP).
#   `alter` of the gates to code 0 (every unit to OUTN, every bit to DN; common.tcl
#      arr::alters), op: r_N = I(VOUTN) / I(VLN), x_NP = I(VOUTP) / I(VLN); the N-side
#      switch currents, checked against I(VOUTNA) and I(VLN) likewise, are kept as
#      evidence only (side_diff_max).
# The next sample's `reset` re-parses the deck, so it starts from the deck's gates (code
# 255) again; each op's state is checked (the off side of the array carries leakage only:
# below state_tol of the on side, else an error naming the log).
# Cost (one thread, ngspice 45, measured December 2026; ngspice's own clock): 0.43 s per
# sample on the schematic netlists (193 hv MOS, 66 rppd: the reset and draw, two ops),
# 0.91 - 0.97 s on the R+C netlists (KLU); 40 samples (ci) 17 s and 38 s of ngspice, 400
# (full) about 175 s and 380 s.
#
# The kit's resistor mismatch draws have mean 1 sigma, not 0 (nsmm_rsh, nsmm_w, nsmm_l =
# gauss(1, 1, 1) in resistors_mod_mismatch.lib; ../shared/kit-notes.md): every unit
# resistor of both dividers sits about +1 sigma_u above typical on average. The loop
# treats it as it is: nothing is subtracted. The shift moves every unit alike, so the
# ratio of identical units, and with it r_P, r_N and the DNL and INL, does not move; only
# the divider's input resistance does. Shown: mean_eps_p, mean_eps_n (figures) against
# their standard error (detail eps_p_se, eps_n_se), and the mean input resistance
# R_in = (v_sum - V(DP)) / I(VLP) (detail rin_p_mean, rin_n_mean, 15/16 of R_u with the
# shift); bench ipath_check's nominal job (no mismatch) measures R_in and r without it.
#
# Per sample, in Tcl (the currents as printed in samples.tcl, the same digits):
#   I_OUTP(n) = unary units on + r_P * bits on + x_NP * bits off
#   I_OUTN(n) = unary units off + r_N * bits off + x_PN * bits on
#   (code n = 16 u + b: U1..Uu on; bit j on when bit j of b is set), the DAC's
#   differential output D(n) = I_OUTP(n) - I_OUTN(n) (ideal transimpedance); end-point DNL
#   (255 steps) and INL (256 codes) of D by usrc_array::dnl_inl (cells/usrc_array/
#   sizing.tcl), max |DNL| and max |INL|; the same of I_OUTP alone (the P side: detail).
#
# Figures (SI; relative and LSB as plain numbers):
#   dnl_m3s, inl_m3s  mean + 3 sigma (sample standard deviation) over the samples of the
#                     per-sample max |DNL|, max |INL| of D (end-point LSB)
#   mean_eps_p, sigma_eps_p   mean and sample standard deviation of eps_P = 16 r_P - 1
#   mean_eps_n, sigma_eps_n   likewise of eps_N = 16 r_N - 1
#   sigma_eps         the sample standard deviation of the 2 n values eps_P, eps_N pooled
#                     (the divider's own mc reports the same, row div_sigma)
#   sigma_pair, mean_pair  the array's estimator (its mc.tcl): d = (I_a - I_b) / ((I_a +
#                     I_b) / 2) for the 7 disjoint unary pairs (U1,U2) .. (U13,U14) of every
#                     sample, pooled: for reference against the array's own mc
# Detail: the P side's p_dnl_m3s, p_inl_m3s (and its per-sample max in dnl_inl.tcl's
# p-lines), the worst sample (largest max |INL| of D; ties: the lowest index) with its
# seed, max |DNL|, max |INL|, the sample with the largest max |DNL|, mean and std of the
# per-sample maxima, the standard errors of the mean eps, the mean input resistances, the
# largest sum-check error (sum_err_max), the divider's current balance (kcl_err_max:
# I(VOUTP) + I(VOUTN) + I(VAGND) against I(VLP) + I(VLN), relative), the largest relative
# difference of a group's current between the P side at code 255 and the N side at code 0
# (side_diff_max: the assembly's assumption that a unit's current does not depend on the
# side), the largest |x| (xtalk_max) and the mean shift the cross terms give the
# differential binary half, -8 (x_PN + x_NP) in eps (xtalk_eps_mean; D's bit weight is
# r_P + r_N - x_PN - x_NP), the off side's largest leakage, seconds per sample
# (ngspice's own clock of each process's sample loop, hsim::loop_seconds, summed over
# the processes / samples), the files below, and netlist_sums: the bytes and CRC-32 of
# both netlists as the decks found them (comment lines of each deck, read back;
# ipath_check requires its own decks to have included the same: a netlist re-made
# between the two is an error).
# With -sample K: figures max_dnl, max_inl, eps_p, eps_n of that sample; its currents,
# ratios and cross terms in detail.
#
# Files beside result.tcl (one Tcl list a line):
#   samples.tcl   one line per sample, k ascending:
#                     k seed I_U1 .. I_U15 I_B0 I_B1 I_B2 I_B3 r_P r_N x_PN x_NP
#                 the group currents in A (%.9e: U<k> the unary unit that turns on at code
#                 16 k, B<j> the whole bit j, 2^j units, before the divider), the ratios
#                 (%.10e), the cross terms (%.6e). The figures are computed from these
#                 printed digits.
#   dnl_inl.tcl   one line per sample, k ascending:  k max|DNL| max|INL|  (D, LSB, %.6e)
#                 then one line per sample:          p k max|DNL| max|INL|  (the P side)
#                 then one last line for the worst sample (largest max |INL| of D):
#                     worst k seed {DNL} {INL}
#                 DNL: 255 values, element n = step from code n to n+1 minus 1 (end-point
#                 LSB); INL: 256 values, element n = code n (%.6e).
#
# Conditions read back from what ran: the model sections of the decks (both .lib lines),
# temperature (sensor) and supply of both ops of every sample, the seed of every sample
# (the deck's setseed line; seed_base = seed - k must be one number), the sample count
# (records), v_sum (VOUTP of the deck; VOUTN, VOUTPA, VOUTNA and VAGND must hold the same
# value), i_ref (IREF), the cascode bias (ICAS, UCAS read back).

namespace eval hbench::ipath {
    # sum of the switch currents against the pin current, relative to the array's total
    # current (as the array's mc: measured below 1e-9; one unit is 3 % of the total)
    variable sum_tol 1e-6
    # the off side of an op against its on side (relative): the array's off switches leak
    # pA against 120 uA; a gate state not reached moves whole units (3 % and more)
    variable state_tol 1e-3
    # the two ops: the side each reads. switch vectors (prefix), the array's unary pin, its
    # binary link, the divider output that carries r times the link's current, and the
    # other divider's output (x times it: the shared AGND wiring)
    variable side255 {sw ip unary ioa bits ilp div iodp xdiv iodn}
    variable side0   {sw in unary ina bits iln div iodn xdiv iodp}
    # the vectors every record prints (ipath_sample.sp)
    variable reads {ioa ina ilp iln iodp iodn iag vdp vdn its vdd ucas}
}

source [file join [hovrat::root] cells usrc_array benches common.tcl]
if {[info commands ::usrc_array::dnl_inl] eq ""} {
    source [file join [hovrat::root] cells usrc_array sizing.tcl]
}

# The list of sample indices this run covers.
proc hbench::ipath::indices {ctx} { return [hsim::mc_indices $ctx] }

# The array's bench bias (its own template, cells/usrc_array/benches/bias.sp) with the
# gates of code 255 and the replica cascode bias, as its benches fill it (common.tcl).
proc hbench::ipath::arrbias {ctx} {
    set c [dict get $ctx cond]
    set vg [dict get $c mc_supply]
    set t [hsim::readfile [file join [hovrat::root] cells usrc_array benches bias.sp]]
    set t [string map [list "{{VDD0}}" $vg "{{IREF}}" [dict get $c i_ref] \
        "{{UCASBIAS}}" [::hbench::arr::ucas_fixed replica] \
        "{{GATES}}" [::hbench::arr::gates [::hbench::arr::code 255] $vg] \
        "{{GATENODES}}" [::hbench::arr::gatenodes]] $t]
    if {[regexp {\{\{(\w+)\}\}} $t -> tok]} {
        error "cells/usrc_array/benches/bias.sp: token {{$tok}} that bench ipath does not fill"
    }
    return $t
}

proc hbench::ipath::jobs {ctx} {
    variable reads
    set c [dict get $ctx cond]
    if {![dict exists $ctx uses usrc_array]} {
        error "bench ipath: no usrc_array netlist (cells/idiv/cell.tcl uses ipath usrc_array)"
    }
    set arrnl [dict get $ctx uses usrc_array]
    lassign [::hbench::arr::devlets [::hbench::arr::switches $arrnl]] lets prints
    set vg [dict get $c mc_supply]
    set to0 [join [::hbench::arr::alters [::hbench::arr::code 255] [::hbench::arr::code 0] $vg] \n]
    set rd [join [list \
        "let ioa = -i(voutpa)" "let ina = -i(voutna)" "let ilp = i(vlp)" "let iln = i(vln)" \
        "let iodp = -i(voutp)" "let iodn = -i(voutn)" "let iag = -i(vagnd)" \
        "let vdp = v(ddp)" "let vdn = v(ddn)" \
        "let its = -i(vtsens)" "let vdd = v(vdd)" "let ucas = v(ucas)"] \n]
    set tpl [string map [list "{{READ}}" $rd "{{DEVLETS}}" $lets "{{DEVPRINT}}" $prints \
        "{{TOCODE0}}" $to0] [hsim::readfile [file join [hsim::benchdir] ipath_sample.sp]]]
    return [hsim::mc_jobs $ctx [indices $ctx] $tpl \
        [dict create ARRBIAS [arrbias $ctx] ARRNETLIST $arrnl NETSUMS [netsums $ctx] SOLVER [::hbench::arr::solver $ctx] \
            MCCORNER [dict get $c mc_corner] MCRESCORNER [dict get $c mc_res_corner] \
            MCTEMP [dict get $c mc_temp] MCSUPPLY $vg VDD0 $vg] ipath.sp]
}

# The {{NETSUMS}} lines of a deck: one comment line per included netlist, `* netlist
# <cell> <file> crc32 <hex> bytes <n>` (what the bench found when it wrote the deck).
proc hbench::ipath::netsums {ctx} {
    set out {}
    foreach {c f} [list usrc_array [dict get $ctx uses usrc_array] idiv [dict get $ctx netlist]] {
        set fh [open $f rb]; set d [read $fh]; close $fh
        lappend out [format "* netlist %s %s crc32 %08x bytes %d" $c $f [zlib crc32 $d] [string length $d]]
    }
    return [join $out \n]
}

# The netlist sums of the deck that ran: dict cell -> {crc32 hex bytes n}.
proc hbench::ipath::deck_netsums {run} {
    set f [file join [dict get $run dir] deck.sp]
    set out {}
    foreach line [split [hsim::readfile $f] \n] {
        if {[regexp {^\* netlist (\S+) \S+ crc32 ([0-9a-f]+) bytes (\d+)$} $line -> c x b]} {
            dict set out $c [list crc32 $x bytes $b]
        }
    }
    foreach c {usrc_array idiv} {
        if {![dict exists $out $c]} { error "$f: no '* netlist $c ... crc32 ... bytes ...' line" }
    }
    return $out
}

# One op's record, the side it reads (side255 or side0): {the group currents (list, groups
# order), the ratio r (its divider's output / link), the cross term x (the other divider's
# output / link)}, after the state and sum checks. Updates the caller's sumerr and leak.
proc hbench::ipath::read_op {run tag v side sumerrvar leakvar} {
    variable sum_tol; variable state_tol
    upvar 1 $sumerrvar sumerr $leakvar leak
    set sw [dict get $side sw]
    set off [expr {$sw eq "ip" ? "in" : "ip"}]
    set offpins [expr {$sw eq "ip" ? {ina iln} : {ioa ilp}}]
    set itot [expr {[dict get $v ioa] + [dict get $v ina] + [dict get $v ilp] + [dict get $v iln]}]
    # the state: the off side carries leakage only
    foreach onp [list [dict get $side unary] [dict get $side bits]] offp $offpins {
        if {!([dict get $v $onp] > 0) || abs([dict get $v $offp]) > $state_tol * [dict get $v $onp]} {
            error "[dict get $run log]: record '$tag': $onp [dict get $v $onp] A, $offp [dict get $v $offp] A: the gates are not in the state this op reads"
        }
    }
    set su 0.0; set sb 0.0; set cur {}
    foreach g [::hbench::arr::groups] {
        set i [dict get $v ${sw}_[string tolower $g]]
        lappend cur $i
        if {[string match U* $g]} { set su [expr {$su + $i}] } else { set sb [expr {$sb + $i}] }
        set leak [expr {max($leak, abs([dict get $v ${off}_[string tolower $g]]))}]
    }
    foreach {sum pin what} [list $su [dict get $v [dict get $side unary]] "unary switches against [dict get $side unary]" \
                                 $sb [dict get $v [dict get $side bits]] "bit switches against [dict get $side bits]"] {
        set e [expr {abs($sum - $pin) / abs($itot)}]
        if {$e > $sum_tol} {
            error "[dict get $run log]: record '$tag': the $what differ by [format %.3g $e] (of the total current, limit $sum_tol): the switch devices are misidentified"
        }
        set sumerr [expr {max($sumerr, $e)}]
    }
    set r [expr {[dict get $v [dict get $side div]] / [dict get $v [dict get $side bits]]}]
    set x [expr {[dict get $v [dict get $side xdiv]] / [dict get $v [dict get $side bits]]}]
    return [list $cur $r $x]
}

# The two sides' transfers (A, codes 0..255) from the 19 group currents (groups order) and
# the ratios: I_OUTP(n) = unary on + r_P bits on + x_NP bits off, I_OUTN(n) = unary off +
# r_N bits off + x_PN bits on.
proc hbench::ipath::assemble {cur rP rN xPN xNP} {
    set U [lrange $cur 0 14]; set B [lrange $cur 15 18]
    set P {}; set N {}
    for {set n 0} {$n < 256} {incr n} {
        set u [expr {$n >> 4}]; set b [expr {$n & 15}]
        set p 0.0; set q 0.0
        for {set k 1} {$k <= 15} {incr k} {
            if {$k <= $u} { set p [expr {$p + [lindex $U [expr {$k - 1}]]}] } else { set q [expr {$q + [lindex $U [expr {$k - 1}]]}] }
        }
        for {set j 0} {$j < 4} {incr j} {
            if {($b >> $j) & 1} {
                set p [expr {$p + $rP * [lindex $B $j]}]; set q [expr {$q + $xPN * [lindex $B $j]}]
            } else {
                set q [expr {$q + $rN * [lindex $B $j]}]; set p [expr {$p + $xNP * [lindex $B $j]}]
            }
        }
        lappend P $p; lappend N $q
    }
    return [list $P $N]
}

proc hbench::ipath::reduce {ctx runs} {
    variable side255; variable side0; variable reads
    set ks [indices $ctx]
    set gs [::hbench::arr::groups]
    set got {}
    set ranacc {}
    set where ""
    set bases {}
    set secs 0.0
    set sumerr 0.0; set leak 0.0; set kclerr 0.0; set sdiff 0.0
    set ucas {}; set rinp {}; set rinn {}
    set dv {}
    set vsum ""
    dict for {name run} $runs {
        hsim::rec $run end {}
        set secs [expr {$secs + [hsim::loop_seconds $run]}]
        foreach elem {VOUTP VOUTN VOUTPA VOUTNA VAGND IREF ICAS} {
            set v [hsim::deck_value $run $elem]
            if {![dict exists $dv $elem]} { dict set dv $elem $v } elseif {[dict get $dv $elem] != $v} {
                error "[dict get $run dir]/deck.sp: $elem $v, another chunk ran [dict get $dv $elem]"
            }
        }
        foreach elem {VOUTN VOUTPA VOUTNA VAGND} {
            if {[dict get $dv $elem] != [dict get $dv VOUTP]} {
                error "[dict get $run dir]/deck.sp: $elem [dict get $dv $elem] V, VOUTP (v_sum) [dict get $dv VOUTP] V: every summing node must sit at v_sum"
            }
        }
        set vsum [dict get $dv VOUTP]
        set ns [deck_netsums $run]
        if {![info exists netsum]} { set netsum $ns } elseif {$ns ne $netsum} {
            error "[dict get $run dir]/deck.sp: netlists {$ns}, another chunk ran {$netsum}"
        }
        set seeds [hsim::deck_seeds $run]
        set need $reads
        foreach g $gs { lappend need ip_[string tolower $g] in_[string tolower $g] }
        foreach r [dict get $run records] {
            set tag [lindex $r 0]
            if {[lindex $tag 0] ne "sample"} continue
            lassign [hsim::mc_sample $run $tag $need $seeds ranacc where bases got] k s v
            set tag0 "code0 $k $s"
            set v0 [hsim::rec $run $tag0 $need]
            set w0 [hsim::ran ranacc $run $v0 $tag0]
            if {$w0 ne $where} { error "[dict get $run log]: record '$tag0' ran at {$w0}, the samples at {$where}" }
            lassign [read_op $run $tag $v $side255 sumerr leak] cur rP xPN
            lassign [read_op $run $tag0 $v0 $side0 sumerr leak] cur0 rN xNP
            foreach i $cur i0 $cur0 g $gs {
                set sdiff [expr {max($sdiff, abs($i0 - $i) / abs($i))}]
            }
            # the divider's balance: what the sources feed into OUTP, OUTN, AGND leaves by the links
            foreach x [list $v $v0] t [list $tag $tag0] {
                set in [expr {[dict get $x iodp] + [dict get $x iodn] + [dict get $x iag]}]
                set outc [expr {[dict get $x ilp] + [dict get $x iln]}]
                set kclerr [expr {max($kclerr, abs($in - $outc) / abs($outc))}]
            }
            lappend rinp [expr {($vsum - [dict get $v vdp]) / [dict get $v ilp]}]
            lappend rinn [expr {($vsum - [dict get $v0 vdn]) / [dict get $v0 iln]}]
            lappend ucas [dict get $v ucas] [dict get $v0 ucas]
            dict set got $k [list $s $cur $rP $rN $xPN $xNP]
        }
    }
    if {[dict size $got] != [llength $ks]} {
        error "ipath: the logs hold [dict size $got] samples, this run covers [llength $ks]"
    }
    set base [hsim::mc_base $bases]
    set iref [dict get $dv IREF]
    set out [dict get $ctx out]

    # per sample: the printed form is the record, the figures use the same digits
    set slines {}; set dlines {}; set plines {}
    set maxd {}; set maxi {}; set pmaxd {}; set pmaxi {}
    set epsp {}; set epsn {}; set xs {}
    set pairs {}
    set worst ""; set wv -1.0; set wd ""; set wdv -1.0
    foreach k $ks {
        if {![dict exists $got $k]} { error "ipath: sample $k missing from the logs" }
        lassign [dict get $got $k] seed cur rP rN xPN xNP
        set cur [lmap i $cur { format %.9e $i }]
        set rP [format %.10e $rP]; set rN [format %.10e $rN]
        set xPN [format %.6e $xPN]; set xNP [format %.6e $xNP]
        lappend slines [concat $k $seed $cur $rP $rN $xPN $xNP]
        lappend xs $xPN $xNP
        lassign [assemble $cur $rP $rN $xPN $xNP] P N
        set D [lmap p $P q $N { expr {$p - $q} }]
        lassign [usrc_array::dnl_inl $D] dnl inl
        set md [usrc_array::maxabs $dnl]; set mi [usrc_array::maxabs $inl]
        lassign [usrc_array::dnl_inl $P] pdnl pinl
        set pmd [usrc_array::maxabs $pdnl]; set pmi [usrc_array::maxabs $pinl]
        lappend maxd $md; lappend maxi $mi; lappend pmaxd $pmd; lappend pmaxi $pmi
        lappend dlines [list $k [format %.6e $md] [format %.6e $mi]]
        lappend plines [list p $k [format %.6e $pmd] [format %.6e $pmi]]
        if {$mi > $wv} { set worst $k; set wv $mi; set wvec [list $seed $dnl $inl] }
        if {$md > $wdv} { set wd $k; set wdv $md }
        lappend epsp [expr {16.0 * $rP - 1.0}]
        lappend epsn [expr {16.0 * $rN - 1.0}]
        # unary pairs (U1,U2) ... (U13,U14), as the array's mc
        set u [lrange $cur 0 14]
        for {set p 0} {$p < 14} {incr p 2} {
            set a [lindex $u $p]; set b [lindex $u [expr {$p + 1}]]
            lappend pairs [expr {($a - $b) / (($a + $b) / 2.0)}]
        }
    }
    set sfile [hovrat::write_file [file join $out samples.tcl] "[join $slines \n]\n"]
    lassign $wvec wseed wdnl winl
    set dl [concat $dlines $plines]
    lappend dl [list worst $worst $wseed [lmap x $wdnl { format %.6e $x }] [lmap x $winl { format %.6e $x }]]
    set dfile [hovrat::write_file [file join $out dnl_inl.tcl] "[join $dl \n]\n"]

    set conditions [hsim::ran_conditions $ranacc $base [dict size $got]]
    dict set conditions v_sum $vsum
    dict set conditions i_ref $iref
    dict set conditions ucas_bias replica
    dict set conditions i_cas [dict get $dv ICAS]
    lassign [hsim::meanstd $ucas] um
    dict set conditions ucas [format %.4f $um]
    set where [dict merge $where [dict create state {code255 code0} ucas replica \
        sections [dict get $conditions sections]]]
    lassign [hsim::meanstd $rinp] rpm
    lassign [hsim::meanstd $rinn] rnm
    set detail [dict create samples_file $sfile dnl_inl_file $dfile groups $gs \
        seconds_per_sample [format %.4f [expr {$secs / [llength $ks]}]] \
        route {one draw per sample (setseed seed_base+k; reset) of array and divider pair; op at code 255: group currents = ids of the OUTP/DP switch devices found by gate pin, sums checked against I(VOUTPA), I(VLP), r_P = I(VOUTP) / I(VLP), x_PN = I(VOUTN) / I(VLP); alter to code 0, op: r_N = I(VOUTN) / I(VLN), x_NP = I(VOUTP) / I(VLN); transfer assembled in Tcl: unary on + r_P bits on + x_NP bits off minus (unary off + r_N bits off + x_PN bits on)} \
        sum_err_max [format %.3g $sumerr] kcl_err_max [format %.3g $kclerr] \
        side_diff_max [format %.3g $sdiff] leak_off_max [format %.3g $leak] \
        rin_p_mean [format %.6g $rpm] rin_n_mean [format %.6g $rnm] \
        xtalk_max [format %.3g [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]] \
        xtalk_eps_mean [format %.3g [expr {-8.0 * [tcl::mathop::+ 0.0 {*}$xs] / [llength $ks]}]] \
        lsb_diff [expr {$iref / 16.0}] lsb_side [expr {$iref / 32.0}] \
        netlist_sums $netsum \
        uses_netlist [dict get $ctx uses usrc_array]]
    if {[llength $ks] == 1} {
        set k [lindex $ks 0]
        dict set detail sample $k
        dict set detail seed [expr {$base + $k}]
        dict set detail currents [lrange [lindex $slines 0] 2 20]
        dict set detail r_p [lindex $slines 0 21]
        dict set detail r_n [lindex $slines 0 22]
        dict set detail x_pn [lindex $slines 0 23]
        dict set detail x_np [lindex $slines 0 24]
        dict set detail p_max_dnl [lindex $pmaxd 0]
        dict set detail p_max_inl [lindex $pmaxi 0]
        set figures [dict create max_dnl [lindex $maxd 0] max_inl [lindex $maxi 0] \
            eps_p [lindex $epsp 0] eps_n [lindex $epsn 0]]
        set wh {}
        foreach f [dict keys $figures] { dict set wh $f $where }
        return [dict create conditions [dict merge $conditions [dict create sample $k]] \
            figures $figures where $wh detail $detail]
    }
    lassign [hsim::meanstd $maxd] md sd
    lassign [hsim::meanstd $maxi] mi si
    lassign [hsim::meanstd $pmaxd] pmd psd
    lassign [hsim::meanstd $pmaxi] pmi psi
    lassign [hsim::meanstd $epsp] mep sep
    lassign [hsim::meanstd $epsn] men sen
    lassign [hsim::meanstd [concat $epsp $epsn]] - se
    lassign [hsim::meanstd $pairs] mp sp
    set n [llength $ks]
    set figures [dict create dnl_m3s [expr {$md + 3.0 * $sd}] inl_m3s [expr {$mi + 3.0 * $si}] \
        mean_eps_p $mep sigma_eps_p $sep mean_eps_n $men sigma_eps_n $sen sigma_eps $se \
        sigma_pair $sp mean_pair $mp]
    dict set detail p_dnl_m3s [expr {$pmd + 3.0 * $psd}]
    dict set detail p_inl_m3s [expr {$pmi + 3.0 * $psi}]
    dict set detail eps_p_se [format %.3g [expr {$sep / sqrt($n)}]]
    dict set detail eps_n_se [format %.3g [expr {$sen / sqrt($n)}]]
    dict set detail worst_sample $worst
    dict set detail worst_seed [expr {$base + $worst}]
    dict set detail worst_max_dnl [lindex $maxd [lsearch -exact $ks $worst]]
    dict set detail worst_max_inl $wv
    dict set detail worst_dnl_sample $wd
    dict set detail worst_dnl_max $wdv
    dict set detail max_dnl_mean $md
    dict set detail max_dnl_std $sd
    dict set detail max_inl_mean $mi
    dict set detail max_inl_std $si
    dict set detail pairs_per_sample 7
    set wh {}
    foreach f [dict keys $figures] { dict set wh $f $where }
    return [dict create conditions $conditions figures $figures where $wh detail $detail]
}
