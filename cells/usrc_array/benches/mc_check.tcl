# Check mc_check: bench mc's per-unit currents, its 256-code assembly and its statistics
# against transistor-level runs of the DAC transfer at chosen codes, by code of its own.
#
# Bench mc (cells/usrc_array/benches/mc.tcl) reads every group's current from one
# operating point at code 255 and assembles the transfer in Tcl. This check sets the
# switch gates for real codes and reads the pin currents, sharing nothing with mc's
# computation beyond reading mc's files: mc's result.tcl, samples.tcl and dnl_inl.tcl in
# the sibling folder mc-<netlist> of this check's own output folder (the flow's layout:
# build/<cell>/sim/<mode>/mc-<netlist>/ beside .../mc_check-<netlist>/; run bench mc first).
# The readers of mc's files, the gate levels of a code, the end-point DNL and INL are the
# checks' shared code (check_common.tcl, sourced by checks only, never by a bench); the
# behavioural output of a code (beh_out) is this check's alone.
#
# Jobs (deck mc_check.sp; one ngspice process each, gates set per code by `alter`, one op
# per code; the output at code n is I(OUTP) + I(DP) / 16 in LSB = I_REF / 32 of the deck):
#   c0 .. c<N-1>  N = 3 (ci) or 5 (full) samples of mc, each re-run alone in its own deck
#                 by its seed (`setseed seed_base+k; reset`: the same kit devices in the
#                 same parse order as mc's decks, so the same draw): codes 0, 15, 16, 127,
#                 128, 239, 240, 255. The samples, chosen deterministically from mc's
#                 result: c0 = mc's worst sample (largest max |INL|), then the first not yet
#                 taken of 0, n-1, n/2, n/4, 3n/4, 1, 2, ... (n = mc's sample count).
#   sweep         c0's sample again with all 256 codes (the full transistor-level transfer
#                 of one sample: its timing against mc's seconds per sample, and its DNL and
#                 INL against mc's).
#   nom           no mismatch (mos_<mc_corner>), the 8 codes: the nominal steps (detail).
#
# Comparisons (all in LSB of I_REF / 32; the figures):
#   step_err_max      max over the checked samples and the steps 15->16, 127->128,
#                     239->240 of |step_transistor - step_behavioural|; the behavioural
#                     step from mc's samples.tcl currents assembled here (unary U<k> on
#                     from code 16 k, bit j by bit j of the code, bits through /16)
#   fs_err_max        the same for full scale I(255) - I(0)
#   sweep_err_max     the swept sample: max over codes of |DNL_transistor - DNL_mc| and
#                     |INL_transistor - INL_mc| (mc's vectors of its worst sample in
#                     dnl_inl.tcl), and of its max |DNL|, max |INL| against mc's line
#   bound_excess_max  every checked sample: max of |DNL| (3 steps) and |INL| (8 codes) of
#                     the transistor run minus mc's max |DNL|, max |INL| of that sample
#                     (end-point LSB): positive means mc's maximum is not a maximum
#   recompute_err_max every sample of mc: max |DNL| and max |INL| recomputed here from
#                     samples.tcl against mc's dnl_inl.tcl lines
#   stat_err_max      relative: dnl_m3s, inl_m3s, sigma_pair, sigma_unit recomputed here
#                     from samples.tcl (estimators as stated in mc.tcl) against mc's figures
#   worst_mismatch    1 when mc's worst sample is not the one recomputed here (largest
#                     max |INL|, ties: the lowest index) or not the one swept, else 0
# tests/agree_array_mc.tcl holds the limits (0.02 LSB for the transistor comparisons).
# Detail: the steps and full scale of every checked sample (transistor and behavioural),
# the nominal steps, the timing record: mc's seconds per sample (mc's detail), the seconds
# of the 256-code sweep of one sample (draw plus 256 ops, this job's clock) and their
# ratio.
# Conditions read back from what ran: model sections, sensor temperature, supply of every
# record, seeds (setseed lines of the decks; seed_base = seed - k), samples = the sample
# count of mc's samples.tcl that the statistics were recomputed over (checked: the
# samples re-run), v_sum (VOUTP), the cascode bias (ICAS).

namespace eval hbench::mc_check {
    variable codes {0 15 16 127 128 239 240 255}
    variable steps {15 127 239}
}

# the checks' readers of a bench's files, the codes' gate states, the end-point DNL and
# INL (checks only: no bench sources it)
source [file join [hsim::benchdir] check_common.tcl]

# ---------------------------------------------------------------- mc's files

# samples.tcl: dict k -> {seed {19 currents}}
proc hbench::mc_check::read_samples {f} {
    return [dict map {k line} [::hbench::chk::sample_lines $f 21 {'k seed' and 19 currents} mc] {
        list [lindex $line 1] [lrange $line 2 end]
    }]
}

# ---------------------------------------------------------------- own code of the transfer

# Output (A) of a code from the 19 group currents (U1..U15, B0..B3 in samples.tcl order).
proc hbench::mc_check::beh_out {cur code} {
    set s 0.0
    for {set k 1} {$k <= $code / 16} {incr k} { set s [expr {$s + [lindex $cur [expr {$k - 1}]]}] }
    for {set j 0} {$j < 4} {incr j} {
        if {(($code % 16) >> $j) & 1} { set s [expr {$s + [lindex $cur [expr {15 + $j}]] / 16.0}] }
    }
    return $s
}

# ---------------------------------------------------------------- jobs

# The control lines of a list of codes from the state of code 0 (the deck's sources): per
# code an op and its record (the pin currents, the sensor, the supply, UCAS).
proc hbench::mc_check::code_lines {codes vg} {
    return [::hbench::chk::code_lines $codes $vg \
        [list "op" \
            "let iop = -i(voutp)" "let ion = -i(voutn)" "let idp = -i(vdp)" "let idn = -i(vdn)" \
            "let its = -i(vtsens)" "let vdd = v(vdd)" "let ucas = v(ucas)"] \
        [list "print iop ion idp idn its vdd ucas" "destroy all"]]
}

proc hbench::mc_check::jobs {ctx} {
    variable codes
    set c [dict get $ctx cond]
    set vg [dict get $c mc_supply]
    lassign [::hbench::chk::choose $ctx mc] ks base
    lassign [::hbench::chk::gates $vg] gates gatenodes
    set common [dict create \
        UCASBIAS [::hbench::chk::ucas_replica] GATES $gates GATENODES $gatenodes \
        MCCORNER [dict get $c mc_corner] MCTEMP [dict get $c mc_temp] \
        MCSUPPLY $vg VDD0 $vg]
    set mm mos_[dict get $c mc_corner]_mismatch
    set jobs {}
    set i 0
    foreach k $ks {
        set seed [expr {$base + $k}]
        set draw "setseed $seed\nreset\necho \"@ sample $k $seed\""
        lappend jobs [dict create name c$i deck [hsim::deck $ctx mc_check.sp [dict merge $common [dict create \
            JOB c$i WHAT "sample $k of bench mc re-run alone, codes $codes" SECTION $mm DRAW $draw \
            CODES [code_lines $codes $vg]]]]]
        incr i
    }
    set k [lindex $ks 0]; set seed [expr {$base + $k}]
    set all {}
    for {set n 0} {$n < 256} {incr n} { lappend all $n }
    lappend jobs [dict create name sweep deck [hsim::deck $ctx mc_check.sp [dict merge $common [dict create \
        JOB sweep WHAT "sample $k of bench mc re-run alone, all 256 codes" SECTION $mm \
        DRAW "setseed $seed\nreset\necho \"@ sample $k $seed\"" CODES [code_lines $all $vg]]]]]
    lappend jobs [dict create name nom deck [hsim::deck $ctx mc_check.sp [dict merge $common [dict create \
        JOB nom WHAT "no mismatch, codes $codes" SECTION mos_[dict get $c mc_corner] DRAW "" \
        CODES [code_lines $codes $vg]]]]]
    return $jobs
}

# ---------------------------------------------------------------- reduction

# Outputs of a run: dict code -> I(OUTP) + I(DP)/16 (A); conditions accumulated.
proc hbench::mc_check::outputs {run ranvar} {
    upvar 1 $ranvar ranacc
    set out {}
    foreach r [dict get $run records] {
        if {[lindex [lindex $r 0] 0] ne "code"} continue
        set n [lindex [lindex $r 0] 1]
        set v [hsim::rec $run [lindex $r 0] {iop ion idp idn its vdd ucas}]
        hsim::ran ranacc $run $v "code $n"
        if {[dict exists $out $n]} { error "[dict get $run log]: code $n twice" }
        dict set out $n [expr {[dict get $v iop] + [dict get $v idp] / 16.0}]
    }
    return $out
}

proc hbench::mc_check::reduce {ctx runs} {
    variable codes; variable steps
    set ranacc {}
    set md [::hbench::chk::bench_dir $ctx mc]
    set mcr [hovrat::read_result [file join $md result.tcl]]
    set smp [read_samples [file join $md samples.tcl]]
    set di [::hbench::chk::read_dnl_inl [file join $md dnl_inl.tcl] mc]
    set vsum ""; set icas ""; set iref ""
    dict for {name run} $runs {
        hsim::rec $run end {}
        foreach {var elem} {vsum VOUTP icas ICAS iref IREF} {
            set v [hsim::deck_value $run $elem]
            if {[set $var] eq ""} { set $var $v } elseif {[set $var] != $v} {
                error "[dict get $run dir]/deck.sp: $elem $v, another job ran [set $var]"
            }
        }
    }
    set lsb [expr {$iref / 32.0}]

    # the checked samples: transistor steps and full scale against mc's currents
    set bases {}; set checked {}; set table {}
    set step_err 0.0; set fs_err 0.0; set excess -1e9
    foreach name [lsort [dict keys $runs]] {
        if {![regexp {^c\d+$} $name]} continue
        set run [dict get $runs $name]
        lassign [::hbench::chk::deck_sample $run] k seed
        dict set bases [expr {$seed - $k}] 1
        set y [outputs $run ranacc]
        foreach n $codes { if {![dict exists $y $n]} { error "[dict get $run log]: no record of code $n" } }
        if {![dict exists $smp $k]} { error "$md/samples.tcl: no sample $k (the check re-ran it)" }
        lassign [dict get $smp $k] mseed cur
        if {$mseed != $seed} { error "$md/samples.tcl: sample $k has seed $mseed, the check re-ran seed $seed" }
        set fst [expr {([dict get $y 255] - [dict get $y 0]) / $lsb}]
        set fsb [expr {([beh_out $cur 255] - [beh_out $cur 0]) / $lsb}]
        set fs_err [expr {max($fs_err, abs($fst - $fsb))}]
        set row [list k $k seed $seed fs_tr [format %.6f $fst] fs_beh [format %.6f $fsb]]
        set ep [expr {$fst / 255.0}]
        set bd 0.0; set bi 0.0
        foreach n $steps {
            set n1 [expr {$n + 1}]
            set st [expr {([dict get $y $n1] - [dict get $y $n]) / $lsb}]
            set sb [expr {([beh_out $cur $n1] - [beh_out $cur $n]) / $lsb}]
            set step_err [expr {max($step_err, abs($st - $sb))}]
            lappend row step${n}_tr [format %.6f $st] step${n}_beh [format %.6f $sb]
            set bd [expr {max($bd, abs($st / $ep - 1.0))}]
        }
        foreach n $codes {
            set bi [expr {max($bi, abs(([dict get $y $n] - [dict get $y 0]) / $lsb / $ep - $n))}]
        }
        if {![dict exists $di max $k]} { error "$md/dnl_inl.tcl: no line of sample $k" }
        lassign [dict get $di max $k] mdn min
        set excess [expr {max($excess, $bd - $mdn, $bi - $min)}]
        lappend row dnl_tr_max [format %.6f $bd] inl_tr_max [format %.6f $bi] mc_max_dnl $mdn mc_max_inl $min
        lappend table $row
        lappend checked $k
    }
    if {![llength $checked]} { error "mc_check: no checked sample in the runs" }

    # the sweep: the full transfer of one sample against mc's
    set run [dict get $runs sweep]
    lassign [::hbench::chk::deck_sample $run] ks sseed
    dict set bases [expr {$sseed - $ks}] 1
    set y [outputs $run ranacc]
    set ys {}
    for {set n 0} {$n < 256} {incr n} {
        if {![dict exists $y $n]} { error "[dict get $run log]: no record of code $n" }
        lappend ys [dict get $y $n]
    }
    lassign [::hbench::chk::endpoint $ys] sdnl sinl
    set sweep_secs [::hbench::chk::clock $run]
    lassign [dict get $di max $ks] mdn min
    set sweep_err [expr {max(abs([::hbench::chk::absmax $sdnl] - $mdn), abs([::hbench::chk::absmax $sinl] - $min))}]
    lassign [dict get $di worst] wk wseed wdnl winl
    set worst_mismatch [expr {$wk != $ks}]
    if {!$worst_mismatch} {
        foreach a $sdnl b $wdnl { set sweep_err [expr {max($sweep_err, abs($a - $b))}] }
        foreach a $sinl b $winl { set sweep_err [expr {max($sweep_err, abs($a - $b))}] }
    }

    # no mismatch: the nominal steps
    set y [outputs [dict get $runs nom] ranacc]
    set nom {}
    foreach n $steps { lappend nom step$n [format %.6f [expr {([dict get $y [expr {$n + 1}]] - [dict get $y $n]) / $lsb}]] }
    lappend nom fs [format %.6f [expr {([dict get $y 255] - [dict get $y 0]) / $lsb}]]

    # every sample of mc: its statistics recomputed from samples.tcl
    set maxd {}; set maxi {}; set pairs {}; set q 0.0; set nq 0
    set rerr 0.0; set rworst ""; set rwv -1.0
    foreach k [lsort -integer [dict keys $smp]] {
        lassign [dict get $smp $k] - cur
        set yk {}
        for {set n 0} {$n < 256} {incr n} { lappend yk [beh_out $cur $n] }
        lassign [::hbench::chk::endpoint $yk] d i
        set a [::hbench::chk::absmax $d]; set b [::hbench::chk::absmax $i]
        lappend maxd $a; lappend maxi $b
        if {$b > $rwv} { set rwv $b; set rworst $k }
        if {![dict exists $di max $k]} { error "$md/dnl_inl.tcl: no line of sample $k" }
        lassign [dict get $di max $k] x1 x2
        set rerr [expr {max($rerr, abs($a - $x1), abs($b - $x2))}]
        set u [lrange $cur 0 14]
        foreach {p1 p2} [lrange $u 0 13] { lappend pairs [expr {2.0 * ($p1 - $p2) / ($p1 + $p2)}] }
        set m [expr {[tcl::mathop::+ 0.0 {*}$u] / 15.0}]
        foreach x $u { set q [expr {$q + ($x / $m - 1.0) ** 2}] }
        incr nq 14
    }
    if {[dict size $smp] != [dict size [dict get $di max]]} {
        set rerr 1e9
    }
    lassign [hsim::mean_sd $maxd] a sa
    lassign [hsim::mean_sd $maxi] b sb
    lassign [hsim::mean_sd $pairs] - sp
    set re [dict create dnl_m3s [expr {$a + 3.0 * $sa}] inl_m3s [expr {$b + 3.0 * $sb}] \
        sigma_pair $sp sigma_unit [expr {sqrt($q / $nq)}]]
    set stat_err 0.0
    dict for {f v} $re {
        if {![dict exists $mcr figures $f]} { set stat_err 1e9; continue }
        set stat_err [expr {max($stat_err, abs([dict get $mcr figures $f] - $v) / abs($v))}]
    }
    if {$rworst != [dict get $mcr detail worst_sample] || $rworst != $wk} { set worst_mismatch 1 }

    if {[dict size $bases] != 1} { error "mc_check: the decks ran with seed bases {[dict keys $bases]}" }
    set base [lindex [dict keys $bases] 0]
    set conditions [hsim::ran_conditions $ranacc $base [dict size $smp]]
    dict set conditions checked $checked
    dict set conditions v_sum $vsum
    dict set conditions ucas_bias replica
    dict set conditions i_cas $icas
    set mcsec [dict get $mcr detail seconds_per_sample]
    set figures [dict create step_err_max $step_err fs_err_max $fs_err sweep_err_max $sweep_err \
        bound_excess_max $excess recompute_err_max $rerr stat_err_max $stat_err \
        worst_mismatch $worst_mismatch]
    set w [dict create corner [lindex [dict get $conditions corners] 0] \
        section [lindex [dict get $conditions sections] 0] temp [lindex [dict get $conditions temps] 0] \
        vdd [lindex [dict get $conditions supplies] 0] ucas replica]
    set wh {}
    foreach f [dict keys $figures] { dict set wh $f $w }
    return [dict create conditions $conditions figures $figures where $wh \
        detail [dict create mc_dir $md checked $table swept_sample $ks \
            sweep_dnl_max [::hbench::chk::absmax $sdnl] sweep_inl_max [::hbench::chk::absmax $sinl] \
            recomputed $re recomputed_worst $rworst mc_worst $wk nominal $nom lsb $lsb \
            seconds_per_mc_sample $mcsec sweep_seconds [format %.3f $sweep_secs] \
            sweep_ops 256 sweep_over_mc [format %.2f [expr {$sweep_secs / $mcsec}]]]]
}
