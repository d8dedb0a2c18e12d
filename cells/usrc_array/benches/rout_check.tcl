# Check rout_check: the figures of bench rout by other routes, at every condition (corner x
# temp x supply x UCAS mode) and for the same units and bits, sharing nothing with bench
# rout but the spec table, the netlist and bias.sp (it does not read bench rout's result
# and does not source common.tcl: gate sources, cascode bias lines and pin order are its
# own):
#  - output resistance: one AC small-signal analysis at 10 Hz, 1 V ac on the OUTP and DP
#    sources (the pins' mutual admittance is capacitive: 1e-4 of either at 1 kHz, 1e-6
#    at 10 Hz); bench rout: DC central difference with DP following OUTP; a bit's per
#    unit: 2^j / |Y|;
#  - compliance comp_max: its own search per pin, bisection on operating points inside
#    the deck (bench rout: interpolation on a 10 mV DC sweep), OUTP and DP searched
#    independently in the same operating points. 7 halvings of 0.2..1.0 V leave a
#    6.25 mV bracket; its ends and the currents there are kept from the halvings. The
#    reduction checks that the lower end sits below and the upper end at or above its own
#    threshold (from the reference current printed at full precision) and interpolates
#    linearly inside the bracket (measured against 9 halvings: every condition within
#    0.12 mV, the worst case within 2.4 uV; 7 halvings keep the R+C netlist's ci run near
#    100 s, an operating point there costing 0.13 s). An end never simulated (every
#    halving on one side): the compliance is that range end, a bound, listed in detail
#    comp_bounds (as bench rout);
#  - the cascode bias: one ngspice process per corner and UCAS mode, the mode fixed in the
#    deck (bench rout switches modes by alter in one process).
# Worst case (min Rout, max compliance over conditions, units and bits) and its location are
# this check's own; the loop order is bench rout's (corner, temperature, supply, mode,
# pairs, unit before bit) so ties (the same resolutions) keep the same condition.
# Conditions read back (hsim::ran, v(ucas) to 0.1 mV); comp_vref is the V(OUTP) / V(DP) the
# reference points ran at, comp_drop this reduction's threshold.

namespace eval hbench::rout_check {
    variable blo 0.2
    variable bhi 1.0
    variable nhalf 7
    variable fac 10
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
        replica { return "ICAS vdd ucas dc [dict get $c ucas_replica]\nXMBC ucas ucas 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1\n.nodeset v(ucas)=1.2" }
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
    variable pairs; variable blo; variable bhi; variable nhalf; variable fac
    set vs [dict get $ctx cond v_sum]
    set vref [dict get $ctx cond comp_vref]
    set drop [dict get $ctx cond comp_drop]
    set out {}
    foreach pr $pairs {
        lassign $pr u b
        set tag "$corner $mode \$t \$v U$u"
        lappend out {*}[gate_alters $ctx $u $b] \
            "    alter voutp dc=$vref" "    alter vdp dc=$vref" "    op" \
            "    let iru = -i(voutp)" "    let irb = -i(vdp)" \
            "    let vref = v(outp)" "    let vrefd = v(dp)" \
            "    let its = -i(vtsens)" "    let vdd = v(vdd)" "    let ucas = v(ucas)" \
            "    echo \"@ $tag ref\"" "    print iru irb vref vrefd its vdd ucas" \
            "    set p = \$curplot" "    setplot const" \
            "    let thu = (1 - $drop) * {\$p}.iru" "    let thb = (1 - $drop) * {\$p}.irb" \
            "    let c_its = {\$p}.its" "    let c_vdd = {\$p}.vdd" "    let c_ucas = {\$p}.ucas" \
            "    destroy all" \
            "    alter voutp dc=$vs" "    alter vdp dc=$vs" \
            "    ac lin 1 $fac $fac" "    let yu = mag(i(voutp))" "    let yb = mag(i(vdp))" \
            "    let its = c_its" "    let vdd = c_vdd" "    let ucas = c_ucas" \
            "    echo \"@ $tag ac\"" "    print yu yb its vdd ucas" "    destroy all" \
            "    setplot const" \
            "    let lou = $blo" "    let hiu = $bhi" "    let lob = $blo" "    let hib = $bhi" \
            "    let ilu = -1" "    let ihu = -1" "    let ilb = -1" "    let ihb = -1" \
            "    repeat $nhalf" \
            "      let midu = (lou + hiu) / 2" "      let midb = (lob + hib) / 2" \
            "      alter voutp dc = const.midu" "      alter vdp dc = const.midb" "      op" \
            "      let iu = -i(voutp)" "      let ib = -i(vdp)" \
            "      let vau = v(outp)" "      let vab = v(dp)" \
            "      set p = \$curplot" "      setplot const" \
            "      let ddu = {\$p}.iu - thu" "      let ddb = {\$p}.ib - thb" \
            "      if ddu >= 0" "        let hiu = {\$p}.vau" "        let ihu = {\$p}.iu" \
            "      else" "        let lou = {\$p}.vau" "        let ilu = {\$p}.iu" "      end" \
            "      if ddb >= 0" "        let hib = {\$p}.vab" "        let ihb = {\$p}.ib" \
            "      else" "        let lob = {\$p}.vab" "        let ilb = {\$p}.ib" "      end" \
            "      destroy {\$p}" \
            "    end" \
            "    echo \"@ $tag bracket\"" \
            "    print lou ilu hiu ihu lob ilb hib ihb c_its c_vdd c_ucas" \
            "    destroy all"
    }
    return [join $out \n]
}

proc hbench::rout_check::jobs {ctx} {
    variable modes; variable blo; variable bhi; variable nhalf; variable fac
    set jobs {}
    set gl {}
    foreach p [gate_pins $ctx] { lappend gl "VG$p [string tolower $p] 0 dc 0" }
    set nodes [join [lmap p [gate_pins $ctx] { string tolower $p }] " "]
    foreach c [dict get $ctx cond corners] {
        foreach m $modes {
            set map [dict create CORNER $c MODE $m PAIRS [pairs_text $ctx $c $m] \
                VREF [dict get $ctx cond comp_vref] DROP [dict get $ctx cond comp_drop] \
                BLO $blo BHI $bhi NHALF $nhalf FAC $fac UCASBIAS [ucas_lines $m] \
                GATES [join $gl \n] GATENODES $nodes \
                SOLVER [expr {[dict get $ctx kind] eq "rc" ? ".options klu" : "* Sparse 1.3"}]]
            lappend jobs [dict create name $c-$m deck [hsim::deck $ctx rout_check.sp $map]]
        }
    }
    return $jobs
}

# Compliance of one pin from its records: {comp thr iref vref v_lo v_hi how}. pin u (OUTP)
# or b (DP): the bracket record's lo<pin> il<pin> hi<pin> ih<pin>, the reference current
# ir<pin> and voltage (vref / vrefd) of record ref. how: interp (inside the bracket), first
# (every halving at or above the threshold: comp = the lower end blo, an upper bound) or
# none (every halving below: comp = the upper end bhi, a lower bound).
proc hbench::rout_check::bisected {run tag drop pin} {
    variable blo; variable bhi; variable nhalf
    set ref [hsim::rec $run "$tag ref" {iru irb vref vrefd}]
    set br [hsim::rec $run "$tag bracket" [list lo$pin il$pin hi$pin ih$pin]]
    set iref [dict get $ref ir$pin]
    set vref [dict get $ref [expr {$pin eq "u" ? "vref" : "vrefd"}]]
    set thr [expr {(1.0 - $drop) * $iref}]
    set vl [dict get $br lo$pin]; set il [dict get $br il$pin]
    set vh [dict get $br hi$pin]; set ih [dict get $br ih$pin]
    set log [dict get $run log]
    set what [expr {$pin eq "u" ? "I(OUTP)" : "I(DP)"}]
    set width [expr {($bhi - $blo) / 2.0 ** $nhalf}]
    if {!($vh > $vl) || $vh - $vl > 1.01 * $width} {
        error "$log: '$tag': $what: final bracket $vl..$vh V is not the $nhalf-halving bracket (width $width V)"
    }
    if {$il == -1 && $ih == -1} { error "$log: '$tag': $what: no bracket end was simulated" }
    if {$il == -1} {
        if {abs($vl - $blo) > 1e-12 || !($ih >= $thr)} { error "$log: '$tag': $what: bracket $vl..$vh V, lower end never simulated" }
        return [list $blo $thr $iref $vref $vl $vh first]
    }
    if {$ih == -1} {
        if {abs($vh - $bhi) > 1e-12 || !($il < $thr)} { error "$log: '$tag': $what: bracket $vl..$vh V, upper end never simulated" }
        return [list $bhi $thr $iref $vref $vl $vh none]
    }
    if {!($il < $thr)} {
        error "$log: '$tag': $what = $il A at the lower end $vl V is not below the threshold $thr A"
    }
    if {!($ih >= $thr)} {
        error "$log: '$tag': $what = $ih A at the upper end $vh V is below the threshold $thr A"
    }
    set comp [expr {$vl + ($vh - $vl) * ($thr - $il) / ($ih - $il)}]
    return [list $comp $thr $iref $vref $vl $vh interp]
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
    set bounds {}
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
                        set r(ref) [hsim::rec $run "$tag ref" {iru irb vref vrefd its vdd ucas}]
                        set r(ac) [hsim::rec $run "$tag ac" {yu yb its vdd ucas}]
                        # the bracket record's read-back: the reference point's, kept in const
                        set r(bracket) [hsim::rec $run "$tag bracket" {c_its c_vdd c_ucas}]
                        foreach k {its vdd ucas} { dict set r(bracket) $k [dict get $r(bracket) c_$k] }
                        foreach k {ref ac bracket} {
                            set w2 [hsim::ran ranacc $run $r($k) "$tag $k"]
                            dict set w2 ucas_mode $m
                            dict set w2 ucas [format %.6g [expr {round([dict get $r($k) ucas] * 1e4) / 1e4}]]
                            if {$w eq ""} { set w $w2 } elseif {$w2 ne $w} {
                                error "[dict get $run log]: record '$tag $k' ran at {$w2}, the condition's first at {$w}"
                            }
                        }
                        lappend vrefs [dict get $r(ref) vref] [dict get $r(ref) vrefd]
                        foreach {kind name y mult pin} [list \
                                unit U$u [dict get $r(ac) yu] 1 u \
                                bit B$b [dict get $r(ac) yb] [expr {1 << $b}] b] {
                            set rout [expr {$y > 0 ? $mult / $y : Inf}]
                            set where [concat $w $kind $name]
                            hsim::worst acc rout_min $rout $where min $res_rout
                            lassign [bisected $run $tag $drop $pin] comp thr iref vref vl vh how
                            if {$how ne "interp"} { lappend bounds [concat $where how $how] }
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
            table $table comp_bounds $bounds pairs $pairs \
            bisection [dict create range [list $blo $bhi] halvings $nhalf width $width] \
            res [dict create rout $res_rout comp $res_comp]]]
}
