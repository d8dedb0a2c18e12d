# Check ipath_check: bench ipath's current-path assembly, its ratios and its statistics
# against transistor- and resistor-level runs of the whole current path at chosen codes,
# by code of its own.
#
# Bench ipath (cells/idiv/benches/ipath.tcl) reads the 19 group currents, the ratios r_P,
# r_N and the cross terms x_PN, x_NP (the shared AGND wiring) from two operating points per sample (code 255, code 0) and assembles the
# 256-code differential transfer in Tcl. This check sets the switch gates for real codes
# and reads the pin currents, sharing nothing with ipath's computation beyond reading
# ipath's files: its result.tcl, samples.tcl and dnl_inl.tcl in the sibling folder
# ipath-<netlist> of this check's own output folder (the flow's layout: build/<cell>/sim/
# <mode>/ipath-<netlist>/ beside .../ipath_check-<netlist>/; run bench ipath first).
# Its own (with the array's mc_check and the divider's mc_check, never with a bench: cells/
# usrc_array/benches/check_common.tcl): the gate levels of a code and the gate sources
# (chk::gate_state, chk::gates, checked against the array's pin list in cells/usrc_array/
# cell.tcl), the replica cascode bias (chk::ucas_replica), the readers of ipath's files,
# the end-point DNL and INL (chk::endpoint); alone: the behavioural assembly from
# samples.tcl (beh); the statistics: hsim::mean_sd (the checks' two-pass form). Every job must have included the netlists
# ipath ran (the bytes and CRC-32 lines of its deck against ipath's detail netlist_sums),
# else an error: a netlist re-made between the two runs (an extraction run again) would
# compare two different circuits.
#
# Jobs (deck ipath_check.sp: the array with its bench bias and the divider pair wired as in
# ipath; one ngspice process each; gates set per code by `alter` from code 0, one op per code):
#   c0 .. c<N-1>  N = 3 (ci) or 5 (full) samples of ipath, each re-run alone in its own
#                 deck by its seed (`setseed seed_base+k; reset`: the same kit devices in
#                 the same parse order as ipath's decks, so the same draw of the array's
#                 transistors and the divider's resistors), codes 0, 7, 8, 15, 16, 127,
#                 128, 239, 240, 255. The samples, chosen deterministically from ipath's
#                 result: c0 = ipath's worst sample (largest max |INL|), then the first not
#                 yet taken of 0, n-1, n/2, n/4, 3n/4, 1, 2, ... (n = ipath's sample count).
#   nom           no mismatch (mos_<mc_corner>, res_<mc_res_corner>), the same codes: the
#                 nominal ratios, steps and divider input resistance (detail; it shows the
#                 kit's mean-1-sigma resistor draws: bench ipath's mean input resistance
#                 sits above nominal by about one unit sigma, its mean eps does not move).
#
# At code n the transistor-level outputs are the pin currents
#   I_OUTP = I(VOUTPA) + I(VOUTP)  (array OUTP + divider OUTP)
#   I_OUTN = I(VOUTNA) + I(VOUTN)  and the differential D = I_OUTP - I_OUTN;
# the behavioural ones from ipath's samples.tcl line of that sample (currents, ratios and
# cross terms):
#   I_OUTP(n) = sum U<k> for k <= n / 16 + r_P sum B<j> for the bits set in n mod 16
#               + x_NP sum B<j> for the bits clear,
#   I_OUTN(n) = sum U<k> for k > n / 16 + r_N sum B<j> for the bits clear
#               + x_PN sum B<j> for the bits set.
# Comparisons (the figures):
#   step_err_max      max over the checked samples and the steps 7->8, 15->16, 127->128,
#                     239->240 of |step_transistor - step_behavioural| of D, in LSB of the
#                     differential output (I_REF / 16 of the deck: one code moves I_OUTP up
#                     and I_OUTN down by I_REF / 32 each)
#   fs_err_max        the same for full scale D(255) - D(0)
#   side_err_max      each side alone (I_OUTP and I_OUTN, LSB = I_REF / 32): its four steps
#                     and its full scale, transistor against behavioural (a side swapped or
#                     one side's ratio used for the other shows here, not in D)
#   ratio_err_max     relative: r_P = I(VOUTP) / I(VLP) of the check's own op at code 255 and
#                     r_N = I(VOUTN) / I(VLN) at code 0 against samples.tcl's r_P, r_N; the
#                     cross terms x_PN = I(VOUTN) / I(VLP) (code 255) and x_NP = I(VOUTP) /
#                     I(VLN) (code 0) against samples.tcl's, relative to the ratio they add to
#   bound_excess_max  every checked sample: the transistor |DNL| (4 steps) and |INL| (10
#                     codes) of D (end-point LSB) minus ipath's max |DNL|, max |INL| of that
#                     sample: positive means ipath's maximum is not a maximum
#   recompute_err_max every sample of ipath: max |DNL| and max |INL| of D and of the P side
#                     recomputed here from samples.tcl against ipath's dnl_inl.tcl lines,
#                     and the worst sample's DNL and INL vectors against its worst line
#   stat_err_max      relative: dnl_m3s, inl_m3s, mean_eps_p, sigma_eps_p, mean_eps_n,
#                     sigma_eps_n, sigma_eps, sigma_pair, mean_pair (figures) and p_dnl_m3s,
#                     p_inl_m3s (detail) recomputed here from samples.tcl (estimators as
#                     stated in ipath.tcl) against ipath's
#   worst_mismatch    1 when ipath's worst sample (detail, and its worst line) is not the one
#                     recomputed here (largest max |INL| of D, ties: the lowest index)
# tests/agree_ipath.tcl holds the limits (0.02 LSB for the transistor comparisons).
# Detail: the steps, full scales, ratios and cross terms of every checked sample
# (transistor and behavioural; I(VOUTP) / I(VLP) and I(VOUTN) / I(VLN) at every code with
# bits on that side: on the R+C netlist they include the cross term of the other side), the nominal ratios, steps and input resistances, and against them ipath's mean
# input resistance and mean eps (mean_shift), the timing of each job.
# Conditions read back from what ran: model sections (both .lib lines of each deck),
# sensor temperature, supply of every record, seeds (setseed lines of the decks;
# seed_base = seed - k), samples = the sample count of ipath's samples.tcl that the
# statistics were recomputed over, checked (the samples re-run), v_sum (VOUTP; VOUTN,
# VOUTPA, VOUTNA, VAGND equal), i_ref (IREF), the cascode bias (ICAS).

namespace eval hbench::ipath_check {
    variable codes {0 7 8 15 16 127 128 239 240 255}
    variable steps {7 15 127 239}
}

# the checks' readers of a bench's files, the codes' gate states, the end-point DNL and
# INL (checks only: no bench sources it; cells/usrc_array/benches/check_common.tcl)
source [file join [hovrat::root] cells usrc_array benches check_common.tcl]

# ---------------------------------------------------------------- ipath's files

# samples.tcl: dict k -> {seed {19 currents} rP rN xPN xNP}
proc hbench::ipath_check::read_samples {f} {
    return [dict map {k line} [::hbench::chk::sample_lines $f 25 {'k seed', 19 currents, r_P r_N x_PN x_NP} ipath] {
        list [lindex $line 1] [lrange $line 2 20] {*}[lrange $line 21 24]
    }]
}

# ---------------------------------------------------------------- own code of the transfer

# Behavioural outputs (A) of a code: {I_OUTP I_OUTN} from the 19 group currents (U1..U15,
# B0..B3 in samples.tcl order), the ratios and the cross terms (a bit on DP reaches OUTP
# through r_P and OUTN through x_PN; a bit on DN reaches OUTN through r_N, OUTP through x_NP).
proc hbench::ipath_check::beh {cur rP rN xPN xNP code} {
    set p 0.0; set q 0.0
    set u [expr {$code / 16}]
    for {set k 1} {$k <= 15} {incr k} {
        set i [lindex $cur [expr {$k - 1}]]
        if {$k <= $u} { set p [expr {$p + $i}] } else { set q [expr {$q + $i}] }
    }
    for {set j 0} {$j < 4} {incr j} {
        set i [lindex $cur [expr {15 + $j}]]
        if {(($code % 16) >> $j) & 1} {
            set p [expr {$p + $rP * $i}]; set q [expr {$q + $xPN * $i}]
        } else {
            set q [expr {$q + $rN * $i}]; set p [expr {$p + $xNP * $i}]
        }
    }
    return [list $p $q]
}

# ---------------------------------------------------------------- jobs

# The control lines of a list of codes from the state of code 0 (the deck's sources): per
# code an op and its record (the pin currents of the array and the dividers, the links,
# the input voltages, the sensor, the supply, UCAS).
proc hbench::ipath_check::code_lines {codes vg} {
    return [::hbench::chk::code_lines $codes $vg \
        [list "destroy all" "op" \
            "let ioa = -i(voutpa)" "let ina = -i(voutna)" "let iodp = -i(voutp)" "let iodn = -i(voutn)" \
            "let ilp = i(vlp)" "let iln = i(vln)" "let iag = -i(vagnd)" "let vdp = v(ddp)" "let vdn = v(ddn)" \
            "let its = -i(vtsens)" "let vdd = v(vdd)" "let ucas = v(ucas)"] \
        [list "print ioa ina iodp iodn ilp iln iag vdp vdn its vdd ucas"]]
}

# The array's bench bias (its template cells/usrc_array/benches/bias.sp) with the checks'
# gate sources at code 0 (node names in the array's pin order, cells/usrc_array/cell.tcl)
# and the replica cascode bias, both written by the checks' own code (check_common.tcl).
proc hbench::ipath_check::arrbias {ctx vg} {
    lassign [::hbench::chk::gates $vg] gates gatenodes
    set t [hsim::readfile [file join [hovrat::root] cells usrc_array benches bias.sp]]
    set t [string map [list "{{VDD0}}" $vg "{{IREF}}" [dict get $ctx cond i_ref] \
        "{{UCASBIAS}}" [::hbench::chk::ucas_replica] \
        "{{GATES}}" $gates "{{GATENODES}}" $gatenodes] $t]
    if {[regexp {\{\{(\w+)\}\}} $t -> tok]} {
        error "cells/usrc_array/benches/bias.sp: token {{$tok}} that check ipath_check does not fill"
    }
    return $t
}

proc hbench::ipath_check::jobs {ctx} {
    variable codes
    set c [dict get $ctx cond]
    set vg [dict get $c mc_supply]
    if {![dict exists $ctx uses usrc_array]} {
        error "check ipath_check: no usrc_array netlist (cells/idiv/cell.tcl uses ipath_check usrc_array)"
    }
    lassign [::hbench::chk::choose $ctx ipath] ks base
    set common [dict create ARRBIAS [arrbias $ctx $vg] ARRNETLIST [dict get $ctx uses usrc_array] \
        NETSUMS [netsums $ctx] \
        SOLVER [expr {[dict get $ctx kind] eq "rc" ? ".options klu" : "* Sparse 1.3 (default)"}] \
        MCTEMP [dict get $c mc_temp] MCSUPPLY $vg VDD0 $vg]
    set mm [dict create MOSSECTION mos_[dict get $c mc_corner]_mismatch RESSECTION res_[dict get $c mc_res_corner]_mismatch]
    set cl [code_lines $codes $vg]
    set jobs {}
    set i 0
    foreach k $ks {
        set seed [expr {$base + $k}]
        set draw "setseed $seed\nreset\necho \"@ sample $k $seed\""
        lappend jobs [dict create name c$i deck [hsim::deck $ctx ipath_check.sp [dict merge $common $mm [dict create \
            JOB c$i WHAT "sample $k of bench ipath re-run alone, codes $codes" DRAW $draw CODES $cl]]]]
        incr i
    }
    lappend jobs [dict create name nom deck [hsim::deck $ctx ipath_check.sp [dict merge $common [dict create \
        JOB nom WHAT "no mismatch, codes $codes" \
        MOSSECTION mos_[dict get $c mc_corner] RESSECTION res_[dict get $c mc_res_corner] DRAW "" CODES $cl]]]]
    return $jobs
}

# The {{NETSUMS}} lines: bytes and CRC-32 of the two netlists the decks include (this
# check's own reading of the files), `* netlist <cell> <file> crc32 <hex> bytes <n>`.
proc hbench::ipath_check::netsums {ctx} {
    set out {}
    foreach {c f} [list usrc_array [dict get $ctx uses usrc_array] idiv [dict get $ctx netlist]] {
        set fh [open $f rb]; set d [read $fh]; close $fh
        lappend out [format "* netlist %s %s crc32 %08x bytes %d" $c $f [zlib crc32 $d] [string length $d]]
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- reduction

# The netlist sums a deck that ran carries: dict cell -> {crc32 hex bytes n}.
proc hbench::ipath_check::deck_netsums {run} {
    set f [file join [dict get $run dir] deck.sp]
    set out {}
    foreach line [split [hsim::readfile $f] \n] {
        if {[regexp {^\* netlist (\S+) \S+ crc32 ([0-9a-f]+) bytes (\d+)$} $line -> c x b]} {
            dict set out $c [list crc32 $x bytes $b]
        }
    }
    if {[lsort [dict keys $out]] ne {idiv usrc_array}} { error "$f: no '* netlist <cell> ... crc32 ... bytes ...' lines for idiv and usrc_array" }
    return $out
}

# The records of a run: dict code -> values; conditions accumulated.
proc hbench::ipath_check::codes_of {run ranvar} {
    variable codes
    upvar 1 $ranvar ranacc
    set out {}
    foreach r [dict get $run records] {
        if {[lindex [lindex $r 0] 0] ne "code"} continue
        set n [lindex [lindex $r 0] 1]
        set v [hsim::rec $run [lindex $r 0] {ioa ina iodp iodn ilp iln iag vdp vdn its vdd ucas}]
        hsim::ran ranacc $run $v "code $n"
        if {[dict exists $out $n]} { error "[dict get $run log]: code $n twice" }
        dict set out $n $v
    }
    foreach n $codes { if {![dict exists $out $n]} { error "[dict get $run log]: no record of code $n" } }
    return $out
}

proc hbench::ipath_check::reduce {ctx runs} {
    variable codes; variable steps
    set ranacc {}
    set id [::hbench::chk::bench_dir $ctx ipath]
    set ipr [hovrat::read_result [file join $id result.tcl]]
    set smp [read_samples [file join $id samples.tcl]]
    set di [::hbench::chk::read_dnl_inl [file join $id dnl_inl.tcl] ipath 1]
    set dv {}
    set clocks {}
    dict for {name run} $runs {
        hsim::rec $run end {}
        foreach elem {VOUTP VOUTN VOUTPA VOUTNA VAGND IREF ICAS} {
            set v [hsim::deck_value $run $elem]
            if {![dict exists $dv $elem]} { dict set dv $elem $v } elseif {[dict get $dv $elem] != $v} {
                error "[dict get $run dir]/deck.sp: $elem $v, another job ran [dict get $dv $elem]"
            }
        }
        dict set clocks $name [format %.3f [::hbench::chk::clock $run]]
        # every job ran the netlists bench ipath ran (a netlist re-made between the two
        # runs would compare two different circuits)
        set ns [deck_netsums $run]
        if {![dict exists $ipr detail netlist_sums] || $ns ne [dict get $ipr detail netlist_sums]} {
            error "[dict get $run dir]/deck.sp: ran the netlists {$ns}, bench ipath ($id) ran {[expr {[dict exists $ipr detail netlist_sums] ? [dict get $ipr detail netlist_sums] : {unknown}}]}: run ipath again, then this check"
        }
    }
    foreach elem {VOUTN VOUTPA VOUTNA VAGND} {
        if {[dict get $dv $elem] != [dict get $dv VOUTP]} {
            error "ipath_check: $elem [dict get $dv $elem] V, VOUTP (v_sum) [dict get $dv VOUTP] V: every summing node must sit at v_sum"
        }
    }
    set vsum [dict get $dv VOUTP]
    set iref [dict get $dv IREF]
    set lsbd [expr {$iref / 16.0}]
    set lsbs [expr {$iref / 32.0}]

    # the checked samples: transistor outputs against the behavioural ones from samples.tcl
    set bases {}; set checked {}; set table {}
    set step_err 0.0; set fs_err 0.0; set side_err 0.0; set ratio_err 0.0; set excess -1e9
    foreach name [lsort -dictionary [dict keys $runs]] {
        if {![regexp {^c\d+$} $name]} continue
        set run [dict get $runs $name]
        lassign [::hbench::chk::deck_sample $run] k seed

        dict set bases [expr {$seed - $k}] 1
        set y [codes_of $run ranacc]
        if {![dict exists $smp $k]} { error "$id/samples.tcl: no sample $k (the check re-ran it)" }
        lassign [dict get $smp $k] sseed cur rP rN xPN xNP
        if {$sseed != $seed} { error "$id/samples.tcl: sample $k has seed $sseed, the check re-ran seed $seed" }
        set tP {}; set tN {}; set tD {}; set bP {}; set bN {}; set bD {}
        set rps {}; set rns {}
        foreach n $codes {
            set v [dict get $y $n]
            set p [expr {[dict get $v ioa] + [dict get $v iodp]}]
            set q [expr {[dict get $v ina] + [dict get $v iodn]}]
            dict set tP $n $p; dict set tN $n $q; dict set tD $n [expr {$p - $q}]
            lassign [beh $cur $rP $rN $xPN $xNP $n] bp bq
            dict set bP $n $bp; dict set bN $n $bq; dict set bD $n [expr {$bp - $bq}]
            if {$n % 16 != 0} { lappend rps $n [format %.8e [expr {[dict get $v iodp] / [dict get $v ilp]}]] }
            if {$n % 16 != 15} { lappend rns $n [format %.8e [expr {[dict get $v iodn] / [dict get $v iln]}]] }
        }
        set v255 [dict get $y 255]; set v0 [dict get $y 0]
        set rPt [expr {[dict get $v255 iodp] / [dict get $v255 ilp]}]
        set rNt [expr {[dict get $v0 iodn] / [dict get $v0 iln]}]
        set xPNt [expr {[dict get $v255 iodn] / [dict get $v255 ilp]}]
        set xNPt [expr {[dict get $v0 iodp] / [dict get $v0 iln]}]
        set ratio_err [expr {max($ratio_err, abs($rPt / $rP - 1.0), abs($rNt / $rN - 1.0), \
            abs($xPNt - $xPN) / $rN, abs($xNPt - $xNP) / $rP)}]
        set fst [expr {([dict get $tD 255] - [dict get $tD 0]) / $lsbd}]
        set fsb [expr {([dict get $bD 255] - [dict get $bD 0]) / $lsbd}]
        set fs_err [expr {max($fs_err, abs($fst - $fsb))}]
        set row [list k $k seed $seed fs_tr [format %.6f $fst] fs_beh [format %.6f $fsb] \
            r_p_tr [format %.10e $rPt] r_p $rP r_n_tr [format %.10e $rNt] r_n $rN \
            x_pn_tr [format %.6e $xPNt] x_pn $xPN x_np_tr [format %.6e $xNPt] x_np $xNP \
            r_p_codes $rps r_n_codes $rns]
        # each side alone: full scale (P rises, N falls) and the steps
        foreach sd {P N} tt [list $tP $tN] bb [list $bP $bN] {
            set e [expr {abs(([dict get $tt 255] - [dict get $tt 0]) - ([dict get $bb 255] - [dict get $bb 0])) / $lsbs}]
            set side_err [expr {max($side_err, $e)}]
            foreach n $steps {
                set n1 [expr {$n + 1}]
                set e [expr {abs(([dict get $tt $n1] - [dict get $tt $n]) - ([dict get $bb $n1] - [dict get $bb $n])) / $lsbs}]
                set side_err [expr {max($side_err, $e)}]
            }
        }
        set ep [expr {([dict get $tD 255] - [dict get $tD 0]) / 255.0}]
        set bd 0.0; set bi 0.0
        foreach n $steps {
            set n1 [expr {$n + 1}]
            set st [expr {([dict get $tD $n1] - [dict get $tD $n]) / $lsbd}]
            set sb [expr {([dict get $bD $n1] - [dict get $bD $n]) / $lsbd}]
            set step_err [expr {max($step_err, abs($st - $sb))}]
            lappend row step${n}_tr [format %.6f $st] step${n}_beh [format %.6f $sb]
            set bd [expr {max($bd, abs(([dict get $tD $n1] - [dict get $tD $n]) / $ep - 1.0))}]
        }
        foreach n $codes {
            set bi [expr {max($bi, abs(([dict get $tD $n] - [dict get $tD 0]) / $ep - $n))}]
        }
        if {![dict exists $di max $k]} { error "$id/dnl_inl.tcl: no line of sample $k" }
        lassign [dict get $di max $k] mdn min
        set excess [expr {max($excess, $bd - $mdn, $bi - $min)}]
        lappend row dnl_tr_max [format %.6f $bd] inl_tr_max [format %.6f $bi] ipath_max_dnl $mdn ipath_max_inl $min
        lappend table $row
        lappend checked $k
    }
    if {![llength $checked]} { error "ipath_check: no checked sample in the runs" }

    # no mismatch: nominal ratios, steps and input resistances
    set y [codes_of [dict get $runs nom] ranacc]
    set v255 [dict get $y 255]; set v0 [dict get $y 0]
    set rpn [expr {[dict get $v255 iodp] / [dict get $v255 ilp]}]
    set rnn [expr {[dict get $v0 iodn] / [dict get $v0 iln]}]
    set rinp [expr {($vsum - [dict get $v255 vdp]) / [dict get $v255 ilp]}]
    set rinn [expr {($vsum - [dict get $v0 vdn]) / [dict get $v0 iln]}]
    set nom [list eps_p [format %.4e [expr {16.0 * $rpn - 1.0}]] eps_n [format %.4e [expr {16.0 * $rnn - 1.0}]] \
        rin_p [format %.6g $rinp] rin_n [format %.6g $rinn]]
    foreach n $steps {
        set n1 [expr {$n + 1}]
        set a [dict get $y $n]; set b [dict get $y $n1]
        set d0 [expr {[dict get $a ioa] + [dict get $a iodp] - [dict get $a ina] - [dict get $a iodn]}]
        set d1 [expr {[dict get $b ioa] + [dict get $b iodp] - [dict get $b ina] - [dict get $b iodn]}]
        lappend nom step$n [format %.6f [expr {($d1 - $d0) / $lsbd}]]
    }
    # ipath's mean input resistance and mean eps against the nominal ones (the kit's
    # mean-1-sigma resistor draws move the first, not the second)
    set shift {}
    foreach sd {p n} rin [list $rinp $rinn] rn [list $rpn $rnn] {
        if {[dict exists $ipr detail rin_${sd}_mean] && [dict exists $ipr figures mean_eps_$sd] && [dict exists $ipr detail eps_${sd}_se]} {
            lappend shift rin_$sd [format %.4e [expr {[dict get $ipr detail rin_${sd}_mean] / $rin - 1.0}]] \
                eps_${sd}_in_se [format %.3f [expr {([dict get $ipr figures mean_eps_$sd] - (16.0 * $rn - 1.0)) / [dict get $ipr detail eps_${sd}_se]}]]
        }
    }

    # every sample of ipath: its statistics recomputed from samples.tcl
    set maxd {}; set maxi {}; set pmaxd {}; set pmaxi {}; set ep {}; set en {}; set pairs {}
    set rerr 0.0; set rworst ""; set rwv -1.0; set rwvec {}
    foreach k [lsort -integer [dict keys $smp]] {
        lassign [dict get $smp $k] - cur rP rN xPN xNP
        set yd {}; set yp {}
        for {set n 0} {$n < 256} {incr n} {
            lassign [beh $cur $rP $rN $xPN $xNP $n] p q
            lappend yd [expr {$p - $q}]; lappend yp $p
        }
        lassign [::hbench::chk::endpoint $yd] d i
        lassign [::hbench::chk::endpoint $yp] pd pi
        set a [::hbench::chk::absmax $d]; set b [::hbench::chk::absmax $i]
        lappend maxd $a; lappend maxi $b
        lappend pmaxd [::hbench::chk::absmax $pd]; lappend pmaxi [::hbench::chk::absmax $pi]
        if {$b > $rwv} { set rwv $b; set rworst $k; set rwvec [list $d $i] }
        if {![dict exists $di max $k] || ![dict exists $di pmax $k]} { error "$id/dnl_inl.tcl: no line of sample $k" }
        lassign [dict get $di max $k] x1 x2
        lassign [dict get $di pmax $k] x3 x4
        set rerr [expr {max($rerr, abs($a - $x1), abs($b - $x2), abs([lindex $pmaxd end] - $x3), abs([lindex $pmaxi end] - $x4))}]
        lappend ep [expr {16.0 * $rP - 1.0}]
        lappend en [expr {16.0 * $rN - 1.0}]
        set u [lrange $cur 0 14]
        foreach {p1 p2} [lrange $u 0 13] { lappend pairs [expr {2.0 * ($p1 - $p2) / ($p1 + $p2)}] }
    }
    if {[dict size $smp] != [dict size [dict get $di max]] || [dict size $smp] != [dict size [dict get $di pmax]]} {
        set rerr 1e9
    }
    lassign [dict get $di worst] wk wseed wdnl winl
    lassign $rwvec rd ri
    foreach a $rd b $wdnl { set rerr [expr {max($rerr, abs($a - $b))}] }
    foreach a $ri b $winl { set rerr [expr {max($rerr, abs($a - $b))}] }
    lassign [hsim::mean_sd $maxd] a sa
    lassign [hsim::mean_sd $maxi] b sb
    lassign [hsim::mean_sd $pmaxd] pa psa
    lassign [hsim::mean_sd $pmaxi] pb psb
    lassign [hsim::mean_sd $ep] mep sep
    lassign [hsim::mean_sd $en] men sen
    lassign [hsim::mean_sd [concat $ep $en]] - se
    lassign [hsim::mean_sd $pairs] mp sp
    set re [dict create dnl_m3s [expr {$a + 3.0 * $sa}] inl_m3s [expr {$b + 3.0 * $sb}] \
        mean_eps_p $mep sigma_eps_p $sep mean_eps_n $men sigma_eps_n $sen sigma_eps $se \
        sigma_pair $sp mean_pair $mp]
    set rd [dict create p_dnl_m3s [expr {$pa + 3.0 * $psa}] p_inl_m3s [expr {$pb + 3.0 * $psb}]]
    set stat_err 0.0
    foreach {where what} [list figures $re detail $rd] {
        dict for {f v} $what {
            if {![dict exists $ipr $where $f] || ![string is double -strict [dict get $ipr $where $f]]} { set stat_err 1e9; continue }
            set stat_err [expr {max($stat_err, abs([dict get $ipr $where $f] - $v) / max(abs($v), 1e-300))}]
        }
    }
    set worst_mismatch [expr {![dict exists $ipr detail worst_sample] || $rworst != [dict get $ipr detail worst_sample] || $rworst != $wk}]

    if {[dict size $bases] != 1} { error "ipath_check: the decks ran with seed bases {[dict keys $bases]}" }
    set base [lindex [dict keys $bases] 0]
    set conditions [hsim::ran_conditions $ranacc $base [dict size $smp]]
    dict set conditions checked $checked
    dict set conditions v_sum $vsum
    dict set conditions i_ref $iref
    dict set conditions ucas_bias replica
    dict set conditions i_cas [dict get $dv ICAS]
    set figures [dict create step_err_max $step_err fs_err_max $fs_err side_err_max $side_err \
        ratio_err_max $ratio_err bound_excess_max $excess recompute_err_max $rerr \
        stat_err_max $stat_err worst_mismatch $worst_mismatch]
    set w [dict create corner [lindex [dict get $conditions corners] 0] \
        sections [dict get $conditions sections] temp [lindex [dict get $conditions temps] 0] \
        vdd [lindex [dict get $conditions supplies] 0] ucas replica]
    set wh {}
    foreach f [dict keys $figures] { dict set wh $f $w }
    return [dict create conditions $conditions figures $figures where $wh \
        detail [dict create ipath_dir $id checked $table recomputed $re recomputed_detail $rd \
            recomputed_worst $rworst ipath_worst $wk nominal $nom mean_shift $shift \
            lsb_diff $lsbd lsb_side $lsbs job_seconds $clocks \
            seconds_per_ipath_sample [expr {[dict exists $ipr detail seconds_per_sample] ? [dict get $ipr detail seconds_per_sample] : {}}]]]
}
