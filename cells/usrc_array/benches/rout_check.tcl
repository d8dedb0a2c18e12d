# Check rout_check: the figures of bench rout by other routes, at every condition (corner x
# temp x supply x UCAS mode) and for the same units and bits, sharing nothing with bench
# rout but the spec table, the netlist and bias.sp (it does not read bench rout's result
# and does not source common.tcl: gate sources, cascode bias lines and pin order are its
# own):
#  - output resistance: AC small signal at 1 kHz, 1 V ac on the OUTP source alone, then on
#    the DP source alone (bench rout: DC central difference with DP following OUTP);
#    a bit's per unit: 2^j / |Y|;
#  - compliance comp_max: its own search per pin, bisection on operating points inside
#    the deck (bench rout: interpolation on a 10 mV DC sweep), OUTP and DP searched
#    independently in the same operating points. 16 halvings of 0.1..2.0 V leave a 29 uV
#    bracket; its ends are simulated again, the reduction checks that the lower end sits
#    below and the upper end at or above its own threshold (from the reference current
#    printed at full precision) and interpolates linearly inside the bracket;
#  - the cascode bias: one ngspice process per corner and UCAS mode, the mode fixed in the
#    deck (bench rout switches modes by alter in one process).
# Worst case (min Rout, max compliance over conditions, units and bits) and its location are
# this check's own; the loop order is bench rout's (corner, temperature, supply, mode,
# pairs, unit before bit) so ties (the same resolutions) keep the same condition.
# Conditions read back (hsim::ran, v(ucas) to 0.1 mV); comp_vref is the V(OUTP) / V(DP) the
# reference points ran at, comp_drop this reduction's threshold.

namespace eval hbench::rout_check {
    variable blo 0.1
    variable bhi 2.0
    variable nhalf 16
    variable modes {replica lo hi}
    variable pairs {{1 0} {8 1} {15 2} {12 3}}
    variable res_rout 1e4
    variable res_comp 1e-4
}

proc hbench::rout_check::gate_pins {ctx} {
    set d [hovrat::cell [dict get $ctx cell]]
    return [lsearch -all -inline -regexp [dict get $d pins] {^(T\d+|B\d)B?$}]
}

proc hbench::rout_check::ucas_lines {mode} {
    set c [dict get [hovrat::spec_load] conditions]
    switch -- $mode {
        replica { return "ICAS vdd ucas dc [dict get $c ucas_replica]\nXMBC ucas ucas 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1" }
        lo { return "VCAS ucas 0 dc [lindex [dict get $c ucas_window] 0]" }
        hi { return "VCAS ucas 0 dc [lindex [dict get $c ucas_window] 1]" }
    }
    error "rout_check: unknown UCAS mode '$mode'"
}

# .control lines setting every gate for unit u on OUTP and bit b on DP (the rest on OUTN/DN).
proc hbench::rout_check::gate_alters {ctx u b} {
    set out {}
    foreach p [gate_pins $ctx] {
        regexp {^(T|B)(\d+)(B?)$} $p -> kind idx neg
        set sel [expr {$kind eq "T" ? $idx == $u : $idx == $b}]
        set high [expr {$neg eq "" ? $sel : !$sel}]
        lappend out "    alter vg[string tolower $p] dc=[expr {$high ? {$v} : 0}]"
    }
    return $out
}

proc hbench::rout_check::pairs_text {ctx corner mode} {
    variable pairs; variable blo; variable bhi; variable nhalf
    set vs [dict get $ctx cond v_sum]
    set vref [dict get $ctx cond comp_vref]
    set drop [dict get $ctx cond comp_drop]
    set rb [list "    let its = -i(vtsens)" "    let vdd = v(vdd)" "    let ucas = v(ucas)"]
    set out {}
    foreach pr $pairs {
        lassign $pr u b
        set tag "$corner $mode \$t \$v U$u"
        lappend out {*}[gate_alters $ctx $u $b] \
            "    alter voutp dc=$vs" "    alter vdp dc=$vs"
        foreach {k on off pin y} {acu voutp vdp voutp yu acb vdp voutp vdp yb} {
            lappend out "    alter $on acmag=1" "    alter $off acmag=0" "    op" {*}$rb \
                "    set opp = \$curplot" "    ac lin 1 1k 1k" "    let $y = mag(i($pin))" \
                "    let its = {\$opp}.its" "    let vdd = {\$opp}.vdd" "    let ucas = {\$opp}.ucas" \
                "    echo \"@ $tag $k\"" "    print $y its vdd ucas" "    destroy all"
        }
        lappend out "    alter vdp acmag=0" "    alter voutp acmag=1" \
            "    alter voutp dc=$vref" "    alter vdp dc=$vref" "    op" \
            "    let iru = -i(voutp)" "    let irb = -i(vdp)" \
            "    let vref = v(outp)" "    let vrefd = v(dp)" {*}$rb \
            "    echo \"@ $tag ref\"" "    print iru irb vref vrefd its vdd ucas" \
            "    set p = \$curplot" "    setplot const" \
            "    let thu = (1 - $drop) * {\$p}.iru" "    let thb = (1 - $drop) * {\$p}.irb" \
            "    let lou = $blo" "    let hiu = $bhi" "    let lob = $blo" "    let hib = $bhi" \
            "    repeat $nhalf" \
            "      let midu = (lou + hiu) / 2" "      let midb = (lob + hib) / 2" \
            "      alter voutp dc = const.midu" "      alter vdp dc = const.midb" "      op" \
            "      let du = -i(voutp) - const.thu" "      let db = -i(vdp) - const.thb" \
            "      let vau = v(outp)" "      let vab = v(dp)" \
            "      set p = \$curplot" "      setplot const" \
            "      let ddu = {\$p}.du" "      let ddb = {\$p}.db" \
            "      if ddu >= 0" "        let hiu = {\$p}.vau" "      else" "        let lou = {\$p}.vau" "      end" \
            "      if ddb >= 0" "        let hib = {\$p}.vab" "      else" "        let lob = {\$p}.vab" "      end" \
            "      destroy {\$p}" \
            "    end"
        foreach {k eu eb} {blo lou lob bhi hiu hib} {
            lappend out "    alter voutp dc = const.$eu" "    alter vdp dc = const.$eb" "    op" \
                "    let ipu = -i(voutp)" "    let ipb = -i(vdp)" "    let vou = v(outp)" "    let vob = v(dp)" \
                {*}$rb "    echo \"@ $tag $k\"" "    print ipu ipb vou vob its vdd ucas" "    destroy all"
        }
    }
    return [join $out \n]
}

proc hbench::rout_check::jobs {ctx} {
    variable modes; variable blo; variable bhi; variable nhalf
    set jobs {}
    set gl {}
    foreach p [gate_pins $ctx] { lappend gl "VG$p [string tolower $p] 0 dc 0" }
    set nodes [join [lmap p [gate_pins $ctx] { string tolower $p }] " "]
    foreach c [dict get $ctx cond corners] {
        foreach m $modes {
            set map [dict create CORNER $c MODE $m PAIRS [pairs_text $ctx $c $m] \
                VREF [dict get $ctx cond comp_vref] DROP [dict get $ctx cond comp_drop] \
                BLO $blo BHI $bhi NHALF $nhalf UCASBIAS [ucas_lines $m] \
                GATES [join $gl \n] GATENODES $nodes]
            lappend jobs [dict create name $c-$m deck [hsim::deck $ctx rout_check.sp $map]]
        }
    }
    return $jobs
}

# Compliance of one pin from its records: {comp thr iref vref v_lo v_hi}.
proc hbench::rout_check::bisected {run tag drop iref vref ikey vkey} {
    variable blo; variable bhi; variable nhalf
    set lo [hsim::rec $run "$tag blo" [list $ikey $vkey]]
    set hi [hsim::rec $run "$tag bhi" [list $ikey $vkey]]
    set thr [expr {(1.0 - $drop) * $iref}]
    set vl [dict get $lo $vkey]; set il [dict get $lo $ikey]
    set vh [dict get $hi $vkey]; set ih [dict get $hi $ikey]
    set log [dict get $run log]
    if {!($il < $thr)} {
        error "$log: '$tag' ($ikey): I = $il A at the lower end $vl V is not below the threshold $thr A (no compliance point in $blo..$bhi V?)"
    }
    if {!($ih >= $thr)} {
        error "$log: '$tag' ($ikey): I = $ih A at the upper end $vh V is below the threshold $thr A (no compliance point in $blo..$bhi V?)"
    }
    set width [expr {($bhi - $blo) / 2.0 ** $nhalf}]
    if {!($vh > $vl) || $vh - $vl > 1.01 * $width} {
        error "$log: '$tag' ($ikey): final bracket $vl..$vh V is not the $nhalf-halving bracket (width $width V)"
    }
    set comp [expr {$vl + ($vh - $vl) * ($thr - $il) / ($ih - $il)}]
    return [list $comp $thr $iref $vref $vl $vh]
}

proc hbench::rout_check::reduce {ctx runs} {
    variable modes; variable pairs; variable blo; variable bhi; variable nhalf
    variable res_rout; variable res_comp
    set drop [dict get $ctx cond comp_drop]
    set cond [dict get $ctx cond]
    set acc {}
    set ranacc {}
    set vrefs {}
    set table {}
    set ucas_rb {}
    set width [expr {($bhi - $blo) / 2.0 ** $nhalf}]
    foreach c [dict get $cond corners] {
        foreach m $modes { hsim::rec [dict get $runs $c-$m] end {} }
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                foreach m $modes {
                    set run [dict get $runs $c-$m]
                    set w ""
                    foreach pr $pairs {
                        lassign $pr u b
                        set tag "$c $m $t $v U$u"
                        foreach k {acu acb ref blo bhi} {
                            set need [dict get {acu {yu} acb {yb} ref {iru irb vref vrefd} blo {ipu ipb} bhi {ipu ipb}} $k]
                            set r($k) [hsim::rec $run "$tag $k" [concat $need its vdd ucas]]
                            set w2 [hsim::ran ranacc $run $r($k) "$tag $k"]
                            dict set w2 ucas_mode $m
                            dict set w2 ucas [format %.6g [expr {round([dict get $r($k) ucas] * 1e4) / 1e4}]]
                            if {$w eq ""} { set w $w2 } elseif {$w2 ne $w} {
                                error "[dict get $run log]: record '$tag $k' ran at {$w2}, the condition's first at {$w}"
                            }
                        }
                        lappend vrefs [dict get $r(ref) vref] [dict get $r(ref) vrefd]
                        set yu [dict get $r(acu) yu]
                        set yb [dict get $r(acb) yb]
                        foreach {kind name y mult ikey vkey irk} [list \
                                unit U$u $yu 1 ipu vou iru bit B$b $yb [expr {1 << $b}] ipb vob irb] {
                            set rout [expr {$y > 0 ? $mult / $y : Inf}]
                            set where [concat $w $kind $name]
                            hsim::worst acc rout_min $rout $where min $res_rout
                            lassign [bisected $run $tag $drop [dict get $r(ref) $irk] \
                                [dict get $r(ref) [expr {$kind eq "unit" ? "vref" : "vrefd"}]] $ikey $vkey] \
                                comp thr iref vref vl vh
                            hsim::worst acc comp_max $comp $where max $res_comp
                            lappend table [list {*}[dict values $w] $name $rout $comp $iref $vl $vh]
                        }
                    }
                    dict lappend ucas_rb $m [dict get $w ucas]
                }
            }
        }
    }
    set vrefs [lsort -unique -real $vrefs]
    if {[llength $vrefs] != 1} { error "rout_check: the reference operating points ran at V = {$vrefs}" }
    set conditions [hsim::ran_conditions $ranacc {} 0]
    dict set conditions comp_vref [format %.6g [lindex $vrefs 0]]
    dict set conditions comp_drop $drop
    foreach m {lo hi} {
        set us [lsort -unique -real [dict get $ucas_rb $m]]
        if {[llength $us] != 1} { error "rout_check: UCAS mode $m ran at v(ucas) = {$us}" }
        lappend win [lindex $us 0]
    }
    dict set conditions ucas_window $win
    set rr [lsort -real [dict get $ucas_rb replica]]
    dict set conditions ucas_replica_v [list [lindex $rr 0] [lindex $rr end]]
    dict set conditions ucas_modes $modes
    # the replica current of the deck that ran (its ICAS line)
    dict set conditions ucas_replica [hsim::deck_value [dict get $runs [lindex [dict get $ctx cond corners] 0]-replica] ICAS]
    set figures {}; set where {}
    foreach k {rout_min comp_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create columns {corner temp vdd ucas_mode ucas unit rout_ac comp i_vref v_lo v_hi} \
            table $table pairs $pairs \
            bisection [dict create range [list $blo $bhi] halvings $nhalf width $width] \
            res [dict create rout $res_rout comp $res_comp]]]
}
