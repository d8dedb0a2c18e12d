# Check mc_check: bench mc's per-sample ratios and its statistics, by another excitation
# and reading of the same draws and by code of its own, plus the hand prediction.
#
# Bench mc (cells/idiv/benches/mc.tcl) sinks the input current out of DP and DN by current
# sources in two states per draw, the binary half's end codes (a: 15 units on DP, none on
# DN; b: the other way round), and reads r_P = (I(OUTP)_a - I(OUTP)_b) / (I(DP)_a -
# I(DP)_b) (N likewise) from ammeters in series with them. This check shares nothing with
# mc's computation beyond reading mc's files: result.tcl and samples.tcl in the sibling
# folder mc-<netlist> of this check's own output folder (the flow's layout:
# build/<cell>/sim/<mode>/mc-<netlist>/ beside .../mc_check-<netlist>/; run bench mc first).
#
# Jobs (deck mc_check.sp, one ngspice process each):
#   c0 .. c<N-1>  N = 3 (ci) or 5 (full) samples of mc, each re-run alone by its seed
#                 (`setseed seed_base+k; reset`: the same rppd units in the same parse order
#                 as mc's decks, so the same draw), chosen deterministically from mc's
#                 result: c0 = mc's worst sample, then the first not yet taken of 0, n-1,
#                 n/2, n/4, 3n/4, 1, 2, ... (n = mc's sample count). In each of the two
#                 states the input nodes are FORCED by voltage sources at the V(DP), V(DN)
#                 mc recorded for that sample and state (samples.tcl): the same operating
#                 point reached from the other side (the two dividers share AGND, whose wire
#                 couples them on the R+C netlist: a drive at any other voltages moves the
#                 ratios there). Each ratio is the change of the current into the cell at
#                 the summing node over the change of the current the drive source takes:
#                 r_P = (I(OUTP)_a - I(OUTP)_b) / (I(VFDP)_a - I(VFDP)_b), r_N = (I(OUTN)_b -
#                 I(OUTN)_a) / (I(VFDN)_b - I(VFDN)_a), eps = 16 r - 1; and the drive sources'
#                 currents must be mc's input currents, and the spec's end codes.
#   nom           no mismatch (res_<mc_res_corner>), the two states forced at v_sum - the
#                 hand drop at the full input (sizing.tcl drop_typ) on the driven input and
#                 v_sum on the other: the nominal eps the Monte Carlo mean must sit on.
#
# Figures:
#   sample_err_max    max over the checked samples and P, N of |eps_check - eps_mc| (eps_mc
#                     from samples.tcl's r_P, r_N)
#   drive_err_max     max over the checked samples, both states and both inputs of
#                     |I(VF<D>) - I(<D>)_mc| / I_full,mc (I_full,mc: mc's input of its
#                     state a on DP): the forced nodes draw the current mc sank (the recorded
#                     voltages belong to that sample, state and side)
#   state_err_max     max over the same of |I(VF<D>) - the spec's input| / I_full, the spec's
#                     inputs being the end codes {15 units, 0} (a) and {0, 15 units} (b), a unit
#                     i_ref x I_UNIT / I_REF (the spec conditions, the array's sizing): mc ran
#                     the DAC's two codes, neither input full in both, none both-driven
#   kcl_err_max       |I(OUTP) + I(OUTN) + I(AGND) - I(VFDP) - I(VFDN)| / (I(VFDP) + I(VFDN)),
#                     the largest over the checked samples' and nom's states: the currents
#                     read are the ones that flow
#   recompute_err_max relative: sigma_ratio, mean_ratio, sigma_pn, sigma_ratio_p,
#                     sigma_ratio_n recomputed here from samples.tcl (the estimators mc.tcl
#                     states; the checks' two-pass mean and sample standard deviation,
#                     hsim::mean_sd)

#                     against mc's figures (mean_ratio relative to sigma_ratio)
#   worst_mismatch    1 when mc's worst sample (largest |eps|, ties the lowest index) is not
#                     the one found here, else 0
#   mean_ratio_z      (the pooled mean of eps - the nominal eps) over the mean's standard
#                     error (sigma / sqrt(2 n)), recomputed: the kit's mean-1 mismatch draws
#                     shift every unit alike and must leave eps centred on the nominal
#   eps_nominal       the nominal eps (mean of P and N, job nom)
#   sigma_hand        the hand prediction of sigma_ratio (sizing.tcl hand_sigma pred: k_net x
#                     the Pelgrom sigma of one unit from the kit's coefficients)
#   hand_err          sigma_ratio (recomputed) / sigma_hand - 1
# tests/agree_idiv.tcl holds the limits.
# Conditions read back from what ran: model sections (res_typ_mismatch and, job nom,
# res_typ: cell.tcl runs mc_check nominal 1), sensor temperature, supplies none, seeds
# (setseed lines of the decks; seed_base = seed - k), samples = the sample count of mc's
# samples.tcl the statistics were recomputed over, checked (the samples re-run), v_sum
# (VOUTP), v_drive_nominal {a {V(DP) V(DN)} b {V(DP) V(DN)}} (the drive sources of job nom:
# their element lines and alter lines).

namespace eval hbench::mc_check {}

# the Monte Carlo checks' shared readers of a bench's files and the samples to re-run
# (checks only: no bench sources it; cells/usrc_array/benches/check_common.tcl)
source [file join [hovrat::root] cells usrc_array benches check_common.tcl]

proc hbench::mc_check::mc_dir {ctx} { return [::hbench::chk::bench_dir $ctx mc] }

# samples.tcl: dict k -> {seed r_P r_N I_DP_a I_DN_a V_DP_a V_DN_a I_DP_b I_DN_b V_DP_b
# V_DN_b}; errors name the file and line.
proc hbench::mc_check::read_samples {f} {
    return [dict map {k line} [::hbench::chk::sample_lines $f 16 \
            {'k seed r_P r_N' and per state a, b 'I(OUTP) I(OUTN) I(DP) I(DN) V(DP) V(DN)'} mc] {
        concat [lrange $line 1 3] [lrange $line 6 9] [lrange $line 12 15]
    }]
}

proc hbench::mc_check::jobs {ctx} {
    set c [dict get $ctx cond]
    lassign [::hbench::chk::choose $ctx mc] ks base
    set smp [read_samples [file join [mc_dir $ctx] samples.tcl]]
    set common [dict create MCTEMP [dict get $c mc_temp]]
    set jobs {}
    set i 0
    foreach k $ks {
        if {![dict exists $smp $k]} { error "[mc_dir $ctx]/samples.tcl: no sample $k" }
        lassign [dict get $smp $k] - - - - - vdpa vdna - - vdpb vdnb
        set seed [expr {$base + $k}]
        lappend jobs [dict create name c$i deck [hsim::deck $ctx mc_check.sp [dict merge $common [dict create \
            JOB c$i WHAT "sample $k of bench mc re-run alone by its seed" \
            VDPA $vdpa VDNA $vdna VDPB $vdpb VDNB $vdnb \
            SECTION res_[dict get $c mc_res_corner]_mismatch \
            DRAW "setseed $seed\nreset\necho \"@ sample $k $seed\""]]]]
        incr i
    }
    set vs [dict get $c v_sum]
    set vnom [format %.9g [expr {$vs - [dict get $ctx sizing drop_typ]}]]
    lappend jobs [dict create name nom deck [hsim::deck $ctx mc_check.sp [dict merge $common [dict create \
        JOB nom WHAT "no mismatch, the driven input forced at the nominal drop, the other at v_sum" \
        VDPA $vnom VDNA $vs VDPB $vs VDNB $vnom \
        SECTION res_[dict get $c mc_res_corner] DRAW "* no draw: the nominal section"]]]]
    return $jobs
}

# The drive voltages of a deck that ran: {a {V(DP) V(DN)} b {V(DP) V(DN)}} from the element
# lines VFDP, VFDN (state a) and the alter lines before the second operating point (b).
proc hbench::mc_check::deck_drives {run} {
    set f [file join [dict get $run dir] deck.sp]
    set a [list [hsim::deck_value $run VFDP] [hsim::deck_value $run VFDN]]
    set b {}
    foreach node {vfdp vfdn} {
        if {![regexp -nocase -line "^\\s*alter\\s+$node\\s+dc=(\\S+)\\s*\$" [hsim::readfile $f] -> x]} {
            error "$f: no 'alter $node dc=<value>' line (state b)"
        }
        lappend b $x
    }
    return [dict create a $a b $b]
}

# The two drive records of a run: {eps_P eps_N {idp_a idn_a idp_b idn_b} kcl}.
proc hbench::mc_check::drive {run ranvar} {
    upvar 1 $ranvar ranacc
    set kcl 0.0
    foreach st {a b} {
        set v [hsim::rec $run "drive $st" {iop ion ia idp idn its}]
        hsim::ran ranacc $run $v "drive $st"
        foreach k {iop ion idp idn} { set x($k,$st) [dict get $v $k] }
        set tot [expr {$x(idp,$st) + $x(idn,$st)}]
        set kcl [expr {max($kcl, abs($x(iop,$st) + $x(ion,$st) + [dict get $v ia] - $tot) / $tot)}]
    }
    set ep [expr {16.0 * ($x(iop,a) - $x(iop,b)) / ($x(idp,a) - $x(idp,b)) - 1.0}]
    set en [expr {16.0 * ($x(ion,b) - $x(ion,a)) / ($x(idn,b) - $x(idn,a)) - 1.0}]
    return [list $ep $en [list $x(idp,a) $x(idn,a) $x(idp,b) $x(idn,b)] $kcl]
}

proc hbench::mc_check::reduce {ctx runs} {
    set md [mc_dir $ctx]
    set mcr [hovrat::read_result [file join $md result.tcl]]
    set smp [read_samples [file join $md samples.tcl]]
    # the spec's end codes: 15 units on one input, none on the other
    set sz [dict get $ctx sizing]
    set ispec [expr {15.0 * [dict get $ctx cond i_ref] * [dict get $sz I_UNIT] / double([dict get $sz I_REF])}]
    set want [list $ispec 0.0 0.0 $ispec]
    set ranacc {}
    set bases {}
    set vsum ""
    set checked {}; set table {}
    set serr 0.0; set kcl 0.0; set derr 0.0; set sterr 0.0
    if {![dict exists $runs nom]} { error "mc_check: no run nom (the nominal section)" }
    foreach name [lsort -dictionary [dict keys $runs]] {
        set run [dict get $runs $name]
        hsim::rec $run end {}
        set v [hsim::deck_value $run VOUTP]
        if {$vsum eq ""} { set vsum $v } elseif {$vsum != $v} {
            error "[dict get $run dir]/deck.sp: VOUTP $v, another job ran $vsum"
        }
        if {$name eq "nom"} continue
        lassign [::hbench::chk::deck_sample $run] k seed
        dict set bases [expr {$seed - $k}] 1
        if {![dict exists $smp $k]} { error "$md/samples.tcl: no sample $k (the check re-ran it)" }
        lassign [dict get $smp $k] mseed rp rn idpa idna - - idpb idnb
        if {$mseed != $seed} { error "$md/samples.tcl: sample $k has seed $mseed, the check re-ran seed $seed" }
        lassign [drive $run ranacc] ep en ids e
        set kcl [expr {max($kcl, $e)}]
        set ifull [expr {abs($idpa)}]
        foreach i $ids im [list $idpa $idna $idpb $idnb] w $want {
            set derr [expr {max($derr, abs($i - $im) / $ifull)}]
            set sterr [expr {max($sterr, abs($i - $w) / $ispec)}]
        }
        set row [list k $k seed $seed]
        foreach side {p n} e [list $ep $en] rmc [list $rp $rn] {
            set em [expr {16.0 * $rmc - 1.0}]
            set serr [expr {max($serr, abs($e - $em))}]
            lappend row eps_${side}_check [format %.9e $e] eps_${side}_mc [format %.9e $em]
        }
        lappend table $row
        lappend checked $k
    }
    if {![llength $checked]} { error "mc_check: no checked sample in the runs" }
    set nomrun [dict get $runs nom]
    lassign [drive $nomrun ranacc] np nn - e
    set kcl [expr {max($kcl, $e)}]
    set enom [expr {($np + $nn) / 2.0}]

    # every sample of mc: its statistics recomputed from samples.tcl
    set ep {}; set en {}; set all {}; set d {}
    set wk ""; set wv -1.0
    foreach k [lsort -integer [dict keys $smp]] {
        lassign [dict get $smp $k] - rp rn
        set a [expr {16.0 * $rp - 1.0}]; set b [expr {16.0 * $rn - 1.0}]
        lappend ep $a; lappend en $b; lappend all $a $b; lappend d [expr {$a - $b}]
        foreach e [list $a $b] { if {abs($e) > $wv} { set wv [expr {abs($e)}]; set wk $k } }
    }
    lassign [hsim::mean_sd $all] m s
    set re [dict create sigma_ratio $s mean_ratio $m sigma_pn [lindex [hsim::mean_sd $d] 1] \
        sigma_ratio_p [lindex [hsim::mean_sd $ep] 1] sigma_ratio_n [lindex [hsim::mean_sd $en] 1]]
    set rerr 0.0
    dict for {f v} $re {
        if {![dict exists $mcr figures $f]} { set rerr 1e9; continue }
        # the mean relative to the spread (it sits near 0)
        set scale [expr {$f eq "mean_ratio" ? $s : abs($v)}]
        set rerr [expr {max($rerr, abs([dict get $mcr figures $f] - $v) / $scale)}]
    }
    set worst_mismatch [expr {$wk != [dict get $mcr detail worst_sample]}]
    set z [expr {($m - $enom) / ($s / sqrt([llength $all]))}]
    set pred [dict get $ctx sizing hand_sigma pred]

    if {[dict size $bases] != 1} { error "mc_check: the decks ran with seed bases {[dict keys $bases]}" }
    set base [lindex [dict keys $bases] 0]
    set conditions [hsim::ran_conditions $ranacc $base [dict size $smp]]
    dict set conditions checked $checked
    dict set conditions v_sum $vsum
    dict set conditions v_drive_nominal [deck_drives $nomrun]
    set figures [dict create sample_err_max $serr drive_err_max $derr state_err_max $sterr kcl_err_max $kcl \
        recompute_err_max $rerr worst_mismatch $worst_mismatch mean_ratio_z $z eps_nominal $enom \
        sigma_hand $pred hand_err [expr {$s / $pred - 1.0}]]
    set w [dict create corner [lindex [dict get $conditions corners] 0] temp [lindex [dict get $conditions temps] 0] \
        vdd none section [lindex [dict get $conditions sections] 0]]
    set wh {}
    foreach f [dict keys $figures] { dict set wh $f $w }
    return [dict create conditions $conditions figures $figures where $wh \
        detail [dict create mc_dir $md checked $table recomputed $re recomputed_worst $wk \
            mc_worst [dict get $mcr detail worst_sample] eps_nominal_pn [list $np $nn] \
            route {input nodes DP and DN forced by voltage sources at mc's recorded V(DP), V(DN) of each state (15 units on DP, then on DN); r = the change of I(OUT) over the change of I(drive source)}]]
}
