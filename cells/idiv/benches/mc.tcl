# Bench mc: the random ratio error of the divider pair by Monte Carlo (row div_sigma), with
# the ratio as the DAC sees it (bench dc, common.tcl): the change of a divider's summing-node
# current per input current moved onto its input from the other one, I(DP) + I(DN) held.
#
# Condition: cornerRES.lib res_<mc_res_corner>_mismatch at mc_temp (one Monte Carlo
# condition of the spec's; flow/sim.tcl runs each), no supply (cell.tcl runs: supply 0). OUTP, OUTN, AGND held at v_sum by ideal
# sources; the input sunk out of DP and DN by ideal current sources through 0 V ammeters.
# Sample k: `setseed seed_base+k; reset` (decks mc.sp, mc_sample.sp) draws every rppd unit
# again, in parse order, so sample k re-runs alone with the same draw (-sample K); then TWO
# operating points of that draw (alter changes the sources only), the binary half's end
# codes:
#   a   15 units (I_UNIT = i_ref / 2, common.tcl div::levels) on DP, none on DN
#   b   none on DP, 15 units on DN
# r_P = (I(OUTP)_a - I(OUTP)_b) / (I(DP)_a - I(DP)_b),  r_N = (I(OUTN)_b - I(OUTN)_a) /
# (I(DN)_b - I(DN)_a) (I(OUT) into the cell, I(D) the sunk input, ammeters), eps = 16 r - 1:
# the shared AGND wiring's drop is the same in a and b and cancels (a single operating
# point with both inputs full would keep it in eps). The samples are split into
# contiguous chunks, one ngspice process each (hsim::mc_jobs).
#
# The kit's mismatch draws have mean 1, not 0 (resistors_mod_mismatch.lib, subckt rppd:
# nsmm_rsh, nsmm_w, nsmm_l = gauss(1, 1, 1); kit-notes): every unit's sheet resistance, W and
# L sit about +1 sigma off typical on average. All 62 units are the same W/L, so that mean
# part is the same relative shift for every unit: it moves V(DP) (the drop grows by about
# 1 sigma of a unit, +0.35 % on the schematic: detail drop_mean_over_nominal) but not the
# ratio of identical units, so eps stays centred on its nominal value (0 on the schematic,
# the layout's systematic error on the R+C netlist: bench dc) and only the unit-to-unit part
# (std 1) is sampled. The bench records the mean and its standard error (detail
# mean_ratio_se = sigma_ratio / sqrt(2 n), P and N pooled); mc_check measures the nominal eps
# and holds the mean to it (its figure mean_ratio_z). mean_ratio is a figure, not a gate.
#
# Per sample, from the record: r_P, r_N as above and eps = 16 r - 1; the figures use the
# digits written to samples.tcl.
# Figures (relative, plain numbers):
#   sigma_ratio     sample standard deviation of eps over the samples, P and N pooled (2 n
#                   values, their pooled mean)
#   mean_ratio      their mean
#   sigma_pn        sample standard deviation of eps_P - eps_N
#   sigma_ratio_p, sigma_ratio_n   each divider alone
# where: {corner typ temp 27 vdd none section res_typ_mismatch state full} read back.
# Detail: the worst sample (largest |eps| of P or N; ties the lowest index, P before N) with
# its seed, side and eps; the mean and its standard error; V(DP) (state a) and V(DN) (state
# b) mean against the nominal drop; seconds per sample (ngspice's own clock of each
# process's sample loop, hsim::loop_seconds, one thread, summed over the processes /
# samples); the file below.
# With -sample K: figures eps_p, eps_n of that sample.
#
# File beside result.tcl (one Tcl list a line, k ascending; mc_check reads it), 16 words:
#   samples.tcl   k seed r_P r_N
#                 I(OUTP)_a I(OUTN)_a I(DP)_a I(DN)_a V(DP)_a V(DN)_a
#                 I(OUTP)_b I(OUTN)_b I(DP)_b I(DN)_b V(DP)_b V(DN)_b
#                 (%.15e; currents in A, voltages in V: mc_check forces the input nodes
#                 at these voltages to re-create each state's operating point)
#
# Conditions read back from what ran: the model section of the decks, temperature (sensor)
# of every sample, supplies none, the seed of every sample (the deck's setseed line; seed_base
# = seed - k must be one number), the sample count (records), v_sum (VOUTP of the deck),
# i_states {a {I(DP) I(DN)} b {I(DP) I(DN)}} (the ammeters, to 1 pA, one value each over the
# samples), i_in (the full input, one value) and i_ref (= i_in / 15 / the array's I_UNIT /
# I_REF).

namespace eval hbench::mc {
    variable need {ipa ina iinpa iinna vdpa vdna ipb inb iinpb iinnb vdpb vdnb its}
}
source [file join [hsim::benchdir] common.tcl]

proc hbench::mc::indices {ctx} { return [hsim::mc_indices $ctx] }

proc hbench::mc::jobs {ctx} {
    set c [dict get $ctx cond]
    set full [dict get [::hbench::div::levels $ctx] full]
    set tpl [string map [list "{{IFULL}}" [::hbench::div::fmt $full]] \
        [hsim::readfile [file join [hsim::benchdir] mc_sample.sp]]]
    return [hsim::mc_jobs $ctx [indices $ctx] $tpl \
        [dict create MCRES [dict get $c mc_res_corner] MCTEMP [dict get $c mc_temp] \
            IFULL [::hbench::div::fmt $full]]]
}

proc hbench::mc::reduce {ctx runs} {
    variable need
    set ks [indices $ctx]
    set got {}
    set ranacc {}
    set where ""
    set bases {}
    set secs 0.0
    set vsum ""
    set ist {}
    set vdps {}
    set keys {ipa ina iinpa iinna vdpa vdna ipb inb iinpb iinnb vdpb vdnb}
    dict for {name run} $runs {
        hsim::rec $run end {}
        set secs [expr {$secs + [hsim::loop_seconds $run]}]
        set v [hsim::deck_value $run VOUTP]
        if {$vsum eq ""} { set vsum $v } elseif {$vsum != $v} {
            error "[dict get $run dir]/deck.sp: VOUTP $v, another chunk ran $vsum"
        }
        set seeds [hsim::deck_seeds $run]
        foreach r [dict get $run records] {
            if {[lindex [lindex $r 0] 0] ne "sample"} continue
            lassign [hsim::mc_sample $run [lindex $r 0] $need $seeds ranacc where bases got] k s v
            foreach st {a b} { dict lappend ist $st [list [dict get $v iinp$st] [dict get $v iinn$st]] }
            lappend vdps [dict get $v vdpa] [dict get $v vdnb]
            dict set got $k [concat $s [lmap x $keys { dict get $v $x }]]
        }
    }
    if {[dict size $got] != [llength $ks]} {
        error "mc: the logs hold [dict size $got] samples, this run covers [llength $ks]"
    }
    set base [hsim::mc_base $bases]
    set out [dict get $ctx out]

    # per sample: the printed digits are the record, the figures use them
    set lines {}
    set ep {}; set en {}; set epool {}; set dpn {}
    set worst ""; set wv -1.0; set wside ""; set weps 0.0
    foreach k $ks {
        if {![dict exists $got $k]} { error "mc: sample $k missing from the logs" }
        lassign [dict get $got $k] seed ipa ina iinpa iinna vdpa vdna ipb inb iinpb iinnb vdpb vdnb
        set rp [::hbench::div::ratio [expr {$ipa - $ipb}] [expr {$iinpa - $iinpb}]]
        set rn [::hbench::div::ratio [expr {$inb - $ina}] [expr {$iinnb - $iinna}]]
        set line [list $k $seed [format %.15e $rp] [format %.15e $rn]]
        foreach x [list $ipa $ina $iinpa $iinna $vdpa $vdna $ipb $inb $iinpb $iinnb $vdpb $vdnb] {
            lappend line [format %.15e $x]
        }
        lappend lines $line
        set a [expr {16.0 * [lindex $line 2] - 1.0}]
        set b [expr {16.0 * [lindex $line 3] - 1.0}]
        lappend ep $a; lappend en $b; lappend epool $a $b; lappend dpn [expr {$a - $b}]
        foreach side {P N} e [list $a $b] {
            if {abs($e) > $wv} { set wv [expr {abs($e)}]; set worst $k; set wside $side; set weps $e }
        }
    }
    set sfile [hovrat::write_file [file join $out samples.tcl] "[join $lines \n]\n"]

    # the inputs of each state, read back: one value each over the samples
    set full [dict get [::hbench::div::levels $ctx] full]
    set is {}
    foreach st {a b} {
        set pr {}
        foreach i {0 1} what {I(DP) I(DN)} {
            set xs [lsort -real [lmap q [dict get $ist $st] { lindex $q $i }]]
            if {[lindex $xs end] - [lindex $xs 0] > 1e-9 * $full + 3e-14} { error "mc: state $st ran $what from [lindex $xs 0] to [lindex $xs end] A" }
            lappend pr [format %.6g [expr {round([lindex $xs 0] * 1e12) / 1e12}]]
        }
        dict set is $st $pr
    }
    set iin [lindex [dict get $is a] 0]
    set conditions [hsim::ran_conditions $ranacc $base [dict size $got]]
    dict set conditions v_sum $vsum
    dict set conditions i_states $is
    dict set conditions i_in $iin
    dict set conditions i_ref [format %.6g [expr {$iin / 15.0 / [::hbench::div::unit_ratio $ctx]}]]
    set where [dict merge $where [dict create section [lindex [dict get $conditions sections] 0] state full]]
    lassign [hsim::meanstd $vdps] vdpm
    set drop_nom [expr {[dict get $ctx sizing drop_typ]}]
    set detail [dict create samples_file $sfile \
        seconds_per_sample [format %.4f [expr {$secs / [llength $ks]}]] \
        route {two operating points per sample (alter: 15 units on DP none on DN, then the other way round), the same draw; r = the change of I(OUT) over the change of I(IN) (ammeters)} \
        vdp_mean [format %.6f $vdpm] \
        drop_mean_over_nominal [format %.5f [expr {($vsum - $vdpm) / $drop_nom}]]]
    if {[llength $ks] == 1} {
        set k [lindex $ks 0]
        dict set detail sample $k
        dict set detail seed [expr {$base + $k}]
        return [dict create conditions [dict merge $conditions [dict create sample $k]] \
            figures [dict create eps_p [lindex $ep 0] eps_n [lindex $en 0]] \
            where [dict create eps_p [concat $where side P] eps_n [concat $where side N]] detail $detail]
    }
    lassign [hsim::meanstd $epool] m s
    lassign [hsim::meanstd $ep] - sp
    lassign [hsim::meanstd $en] - sn
    lassign [hsim::meanstd $dpn] - spn
    set figures [dict create sigma_ratio $s mean_ratio $m sigma_pn $spn sigma_ratio_p $sp sigma_ratio_n $sn]
    set se [expr {$s / sqrt([llength $epool])}]
    dict set detail mean_ratio_se $se
    dict set detail worst_sample $worst
    dict set detail worst_seed [expr {$base + $worst}]
    dict set detail worst_side $wside
    dict set detail worst_eps $weps
    dict set detail values_pooled [llength $epool]
    set wh {}
    foreach f [dict keys $figures] { dict set wh $f $where }
    return [dict create conditions $conditions figures $figures where $wh detail $detail]
}
