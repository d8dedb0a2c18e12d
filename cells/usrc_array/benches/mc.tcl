# Bench mc: mismatch of the whole unit-source array by Monte Carlo, and the 8-bit
# transfer it gives (rows arr_sigma, arr_dnl, arr_inl).
#
# Condition: mos_<mc_corner>_mismatch at mc_temp, mc_supply (one Monte Carlo condition of
# the spec's; flow/sim.tcl runs each), I_REF ideal, UCAS from the replica (ICAS = condition ucas_replica into a
# diode-connected hv nmos W/L 1/4 um, as the spine's bias), OUTP OUTN DP DN held at v_sum
# by ideal sources. Sample k: `setseed seed_base+k; reset; op` (decks mc.sp, mc_sample.sp).
# The samples are split into contiguous chunks, one ngspice process each; -sample K runs
# sample K alone (same draw: the same kit devices are parsed in the same order).
#
# How one operating point gives every unit's current. The four output pins of the cell
# separate only four currents per operating point; 15 unary units and 4 bits need 19.
# Through pins alone that takes one operating point per unit (steer one unit to OUTP, the
# others to OUTN; bits likewise on DP/DN): 15 operating points per sample (14 plus the
# total). Measured on one thread (schematic, ngspice 45, 193 hv MOS): `reset` (re-parse
# and draw) about 0.25 s, the first op 0.017 s; this bench 0.32 - 0.35 s per sample; each
# further op after an `alter` of the gates 0.024 s (mc_check's 256-code sweep: 6.3 s for
# a draw and 256 ops), so the pin route would cost about 0.33 + 14 x 0.024 = 0.67 s per
# sample, twice this bench. Instead this bench runs ONE op at code 255
# (every unary unit on OUTP, every bit on DP) and reads each group's current as the
# current its switch devices on the OUTP/DP side draw from that pin: the PSP channel
# current `ids` of each (PSP reports its op values in its own orientation, drain = the
# terminal the current enters: measured, a switch written source first, as Magic may
# write it, gives the same ids, and its `ise` is -ids). The switch devices are found by
# connectivity, not by instance name (common.tcl arr::switches, arr::devlets, shared with
# idiv's bench ipath): Magic's R+C extraction renames every device (X0, X1, ...; nets
# a_<x>_<y>, pins as <PIN>.t<n>, see build/usrc_mini/extract/usrc_mini.rc.spice), so the
# bench parses the netlist the deck includes and takes the sg13_hv_nmos devices whose gate
# is pin T<k> (unit U<k>, drain or source on OUTP) or B<j> (bit j: its 2^j parallel
# switches, on DP), and T<k>B / B<j>B for the off side (OUTN, DN: their leakage, detail
# only). Works on the schematic and the rc netlist alike. The same op's pin currents check
# the identification: the sum of the unary switch currents must equal I(OUTP) and the sum
# of the bit switch currents I(DP) within sum_tol of the array's total current (else an
# error naming the log): a device missed, doubled or misread fails.
#
# Per sample, in Tcl: the 256-code transfer by usrc_array::transfer (sizing.tcl: unary
# U<k> on from code 16 k, bits by the code's low nibble, binary half through an ideal /16,
# ideal transimpedance: output = I_OUTP + I_DP / 16), in LSB = I_REF / 32 of the deck;
# end-point DNL (255 steps) and INL (256 codes) by usrc_array::dnl_inl; max |DNL|, max |INL|.
#
# Figures (SI; relative and LSB as plain numbers):
#   dnl_m3s, inl_m3s  mean + 3 sigma (sample standard deviation) over the samples of the
#                     per-sample max |DNL|, max |INL| (LSB)
#   sigma_pair        estimator: d = (I_a - I_b) / ((I_a + I_b) / 2) for the 7 disjoint
#                     unary pairs (U1,U2), (U3,U4), ..., (U13,U14) of every sample; the
#                     sample standard deviation of all 7 n values of d (pooled)
#   mean_pair         their mean
#   sigma_unit        e = I_Uk / m_s - 1 with m_s the mean of the 15 unary units of sample
#                     s (the reference's own mismatch moves every unit alike and drops out
#                     of DNL and INL); sqrt(sum e^2 / (n (15 - 1))) over the 15 n values
# Detail: worst sample (largest max |INL|, ties: the lowest index) with its seed, max |DNL|
# and max |INL|, the sample with the largest max |DNL|, mean and std of max |DNL| and max
# |INL|, seconds per sample (wall time of each process's sample loop, ngspice's own clock
# read by hsim::loop_seconds, one thread, summed over the processes / samples), the
# largest sum-check error and off-side leakage, the files below.
# With -sample K: figures max_dnl, max_inl of that sample; the group currents in detail.
#
# Files beside result.tcl (one Tcl list a line; a plotting helper reads them):
#   samples.tcl   one line per sample, k ascending:
#                     k seed I_U1 I_U2 ... I_U15 I_B0 I_B1 I_B2 I_B3
#                 the group currents in A (%.9e): U<k> the unary unit that turns on at
#                 code 16 k, B<j> the whole bit j (2^j units, before the /16). The figures
#                 are computed from these printed digits.
#   dnl_inl.tcl   one line per sample, k ascending:
#                     k max|DNL| max|INL|                (LSB, %.6e)
#                 then one last line for the worst sample (largest max |INL|):
#                     worst k seed {DNL} {INL}
#                 DNL: 255 values, element n = step from code n to n+1 minus 1 (end-point
#                 LSB); INL: 256 values, element n = code n (end-point line, %.6e).
#
# Conditions read back from what ran: the model section of the decks, temperature (sensor)
# and supply of every sample, the seed of every sample (the deck's setseed line; seed_base
# = seed - k must be one number), the sample count (records), v_sum (VOUTP of the deck),
# the cascode bias (ICAS of the deck, UCAS read back).

namespace eval hbench::mc {
    # sum of the switch currents against the pin current, relative to the array's total
    # current I(OUTP) + I(OUTN) + I(DP) + I(DN) (measured: below 1e-9; one unit is 3 %)
    variable sum_tol 1e-6
    # the DAC's output side of the code-255 op: the switch currents (vector prefix) and
    # the pins they flow into (OUTP for the unary units, DP for the bits); the other side
    # (in_, OUTN, DN) carries only the off switches' leakage
    variable side {sw ip unary iop bits idp}
}

source [file join [hsim::benchdir] common.tcl]
if {[info commands ::usrc_array::transfer] eq ""} {
    source [file join [hovrat::root] cells usrc_array sizing.tcl]
}

# The list of sample indices this run covers.
proc hbench::mc::indices {ctx} { return [hsim::mc_indices $ctx] }

proc hbench::mc::jobs {ctx} {
    set c [dict get $ctx cond]
    lassign [::hbench::arr::devlets [::hbench::arr::switches [dict get $ctx netlist]]] lets prints
    set tpl [string map [list "{{DEVLETS}}" $lets "{{DEVPRINT}}" $prints] \
        [hsim::readfile [file join [hsim::benchdir] mc_sample.sp]]]
    # the replica cascode bias and the gate sources of code 255 (every unary unit to OUTP,
    # every bit to DP), as the other benches of the cell write them (common.tcl)
    set gates [::hbench::arr::gates [::hbench::arr::code 255] [dict get $c mc_supply]]
    return [hsim::mc_jobs $ctx [indices $ctx] $tpl \
        [dict create UCASBIAS [::hbench::arr::ucas_fixed replica] GATES $gates \
            GATENODES [::hbench::arr::gatenodes] \
            MCCORNER [dict get $c mc_corner] MCTEMP [dict get $c mc_temp] \
            MCSUPPLY [dict get $c mc_supply] VDD0 [dict get $c mc_supply]]]
}

proc hbench::mc::reduce {ctx runs} {
    variable sum_tol; variable side
    set ks [indices $ctx]
    set gs [::hbench::arr::groups]
    set got {}
    set ranacc {}
    set where ""
    set bases {}
    set secs 0.0
    set sumerr 0.0; set leak 0.0
    set ucas {}
    set vsum ""; set icas ""; set iref ""
    dict for {name run} $runs {
        hsim::rec $run end {}
        set secs [expr {$secs + [hsim::loop_seconds $run]}]
        foreach {var elem} {vsum VOUTP icas ICAS iref IREF} {
            set v [hsim::deck_value $run $elem]
            if {[set $var] eq ""} { set $var $v } elseif {[set $var] != $v} {
                error "[dict get $run dir]/deck.sp: $elem $v, another chunk ran [set $var]"
            }
        }
        set seeds [hsim::deck_seeds $run]
        set need {iop ion idp idn its vdd ucas}
        foreach g $gs { lappend need ip_[string tolower $g] in_[string tolower $g] }
        foreach r [dict get $run records] {
            if {[lindex [lindex $r 0] 0] ne "sample"} continue
            lassign [hsim::mc_sample $run [lindex $r 0] $need $seeds ranacc where bases got] k s v
            # the switch identification against the pin currents of the same op
            set su 0.0; set sb 0.0; set cur {}
            foreach g $gs {
                set i [dict get $v [dict get $side sw]_[string tolower $g]]
                lappend cur $i
                if {[string match U* $g]} { set su [expr {$su + $i}] } else { set sb [expr {$sb + $i}] }
                set leak [expr {max($leak, abs([dict get $v in_[string tolower $g]]))}]
            }
            set itot [expr {[dict get $v iop] + [dict get $v ion] + [dict get $v idp] + [dict get $v idn]}]
            foreach {sum pin what} [list $su [dict get $v [dict get $side unary]] "unary switches against their pin" \
                                         $sb [dict get $v [dict get $side bits]] "bit switches against their pin"] {
                set e [expr {abs($sum - $pin) / abs($itot)}]
                if {$e > $sum_tol} {
                    error "[dict get $run log]: sample $k: the $what differ by [format %.3g $e] (of the total current, limit $sum_tol): the switch devices are misidentified"
                }
                set sumerr [expr {max($sumerr, $e)}]
            }
            lappend ucas [dict get $v ucas]
            dict set got $k [list $s $cur]
        }
    }
    if {[dict size $got] != [llength $ks]} {
        error "mc: the logs hold [dict size $got] samples, this run covers [llength $ks]"
    }
    set base [hsim::mc_base $bases]
    set iunit [expr {$iref / 2.0}]
    set out [dict get $ctx out]

    # per sample: the printed form is the record, the figures use the same digits
    set slines {}; set dlines {}
    set maxd {}; set maxi {}
    set pairs {}; set q 0.0; set nq 0
    set worst ""; set wv -1.0; set wd ""; set wdv -1.0
    foreach k $ks {
        if {![dict exists $got $k]} { error "mc: sample $k missing from the logs" }
        lassign [dict get $got $k] seed cur
        set cur [lmap i $cur { format %.9e $i }]
        lappend slines [concat $k $seed $cur]
        set cd {}
        foreach g $gs i $cur { dict set cd $g [expr {$i / $iunit}] }
        lassign [usrc_array::dnl_inl [usrc_array::transfer $cd]] dnl inl
        set md [usrc_array::maxabs $dnl]; set mi [usrc_array::maxabs $inl]
        lappend maxd $md; lappend maxi $mi
        lappend dlines [list $k [format %.6e $md] [format %.6e $mi]]
        if {$mi > $wv} { set worst $k; set wv $mi; set wvec [list $seed $dnl $inl] }
        if {$md > $wdv} { set wd $k; set wdv $md }
        # unary pairs (U1,U2) ... (U13,U14), and each unit against its sample's mean
        set u [lrange $cur 0 14]
        for {set p 0} {$p < 14} {incr p 2} {
            set a [lindex $u $p]; set b [lindex $u [expr {$p + 1}]]
            lappend pairs [expr {($a - $b) / (($a + $b) / 2.0)}]
        }
        set m [expr {[tcl::mathop::+ {*}$u] / 15.0}]
        foreach i $u { set q [expr {$q + ($i / $m - 1.0) ** 2}] }
        incr nq 14
    }
    set sfile [hovrat::write_file [file join $out samples.tcl] "[join $slines \n]\n"]
    lassign $wvec wseed wdnl winl
    lappend dlines [list worst $worst $wseed [lmap x $wdnl { format %.6e $x }] [lmap x $winl { format %.6e $x }]]
    set dfile [hovrat::write_file [file join $out dnl_inl.tcl] "[join $dlines \n]\n"]

    set conditions [hsim::ran_conditions $ranacc $base [dict size $got]]
    dict set conditions v_sum $vsum
    dict set conditions ucas_bias replica
    dict set conditions i_cas $icas
    lassign [hsim::meanstd $ucas] um
    dict set conditions ucas [format %.4f $um]
    set where [dict merge $where [dict create state code255 ucas replica \
        section [lindex [dict get $conditions sections] 0]]]
    set detail [dict create samples_file $sfile dnl_inl_file $dfile groups $gs \
        seconds_per_sample [format %.4f [expr {$secs / [llength $ks]}]] \
        route {one op at code 255; group currents = ids of the OUTP/DP switch devices found by gate pin, sums checked against I(OUTP), I(DP)} \
        sum_err_max [format %.3g $sumerr] leak_off_max [format %.3g $leak] lsb [expr {$iref / 32.0}]]
    if {[llength $ks] == 1} {
        set k [lindex $ks 0]
        dict set detail sample $k
        dict set detail seed [expr {$base + $k}]
        dict set detail currents [lrange [lindex $slines 0] 2 end]
        return [dict create conditions [dict merge $conditions [dict create sample $k]] \
            figures [dict create max_dnl [lindex $maxd 0] max_inl [lindex $maxi 0]] \
            where [dict create max_dnl $where max_inl $where] detail $detail]
    }
    lassign [hsim::meanstd $maxd] md sd
    lassign [hsim::meanstd $maxi] mi si
    lassign [hsim::meanstd $pairs] mp sp
    set su [expr {sqrt($q / $nq)}]
    set figures [dict create dnl_m3s [expr {$md + 3.0 * $sd}] inl_m3s [expr {$mi + 3.0 * $si}] \
        sigma_pair $sp mean_pair $mp sigma_unit $su]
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
