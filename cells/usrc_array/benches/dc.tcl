# Bench dc: every unit's current, the binary weights and the off-switch leakage of
# usrc_array through its pins, over corners x temps x supplies x cascode bias modes.
# Deck: dc.sp (one ngspice process per corner; temperatures, supplies and the UCAS modes
# looped in .control, the modes switched by alter: common.tcl arr::ucas_switched and
# arr::ucas_select). OUTP, OUTN, DP, DN are held at v_sum by ideal sources; the currents
# are their branch currents at operating points. The gates step through 17 states per
# condition (dc.sp header): S0 all to OUTN/DN, S<k> unit U<k> alone to OUTP (and for
# k <= 4 bit B<k-1> alone to DP), S16 all to OUTP/DP.
#
# Per condition (corner, temperature, supply, UCAS mode), from the records:
#   I_U<k> = I(OUTP) in S<k>        (k = 1..15; it holds the leakage of the 14 off switches
#   I_B<j> = I(DP) in S<j+1>         on OUTP, resp. of the other bits' off switches on DP:
#                                     at most 14 x i_leak_max, below 1e-5 relative)
#   unit current of a bit: I_B<j> / 2^j
#   wt_sys = |I_B<j> / (2^j x mean of the 15 I_U<k>) - 1|
#   leakage per off switch (a bit's 2^j switches count as 2^j): the side with no switch on
#   divided by its off switches: I(OUTP) in S0 / 15, I(DP) in S0 / 15 (1+2+4+8 unit
#   switches), I(OUTN) in S16 / 15, I(DN) in S16 / 15; |.|
#   sum_err: |total of the four pins - total in S0| / total in S0 (every unit conducts in
#   every state, so the total is the state-independent 30 units).
# Figures (SI): i_unit_min, i_unit_max (every unary unit and every bit unit, every
# condition), i_unit_typ (mean of the unary units at tt 27 C 3.3 V, replica), wt_sys_max,
# i_leak_max; where: {corner temp vdd ucas_mode ucas ...} read back (ucas = v(ucas) of the
# records, to 0.1 mV) plus unit, bit or side.
# Detail: sum_err_max {value where} (the bench's own conservation check, not a figure), the
# per-unit currents at the typical condition (tt 27 C 3.3 V, replica), the
# table of every condition's currents, the off-side currents, the resolutions.
#
# Conditions read back: the corner from the deck's .lib section, temperature and supply
# from the sensor and v(vdd) of every record (hsim::ran), ucas_window as the v(ucas) the
# lo and hi modes ran at (one value each, else an error), ucas_replica_v the range of the
# replica's v(ucas); ucas_replica (ICAS) and i_ref, v_sum from the deck (cell.tcl).
#
# Worst cases keep ties deterministic (hsim::worst res): i_unit 1e-13 A, i_leak 1e-14 A
# (10 x abstol), wt_sys the resolution of its spec row (1e-6), in the fixed loop order
# corner, temperature, supply, UCAS mode (replica lo hi), unit U1..U15 then B0..B3.

namespace eval hbench::dc {
    variable res_unit 1e-13
    variable res_leak 1e-14
    variable nstates 17
}
source [file join [hsim::benchdir] common.tcl]

# The gate levels of state s (0..16).
proc hbench::dc::levels {s} {
    if {$s == 0} { return [::hbench::arr::state {} {}] }
    if {$s == 16} { return [::hbench::arr::state {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {0 1 2 3}] }
    set b [expr {$s <= 4 ? [list [expr {$s - 1}]] : {}}]
    return [::hbench::arr::state [list $s] $b]
}

# The .control text of one temperature and supply: every UCAS mode, every state.
proc hbench::dc::states_text {corner} {
    variable nstates
    set out {}
    foreach mode [::hbench::arr::ucas_modes] {
        foreach l [::hbench::arr::ucas_select $mode] { lappend out "    $l" }
        set prev ""
        for {set s 0} {$s < $nstates} {incr s} {
            set lv [levels $s]
            foreach l [::hbench::arr::alters $prev $lv {$v}] { lappend out "    $l" }
            set prev $lv
            lappend out "    op" \
                "    let ip = -i(voutp)" "    let in = -i(voutn)" \
                "    let idp = -i(vdp)" "    let idn = -i(vdn)" \
                "    let its = -i(vtsens)" "    let vdd = v(vdd)" "    let ucas = v(ucas)" \
                "    echo \"@ $corner \$t \$v $mode S$s\"" \
                "    print ip in idp idn its vdd ucas" \
                "    destroy all"
        }
    }
    return [join $out \n]
}

proc hbench::dc::jobs {ctx} {
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        # the deck's initial gate levels are all 0: every state alters its gates
        set map [dict create CORNER $c STATES [states_text $c] \
            UCASBIAS [::hbench::arr::ucas_switched] \
            GATES [::hbench::arr::gates [levels 0] 0] \
            GATENODES [::hbench::arr::gatenodes] SOLVER [::hbench::arr::solver $ctx]]
        lappend jobs [dict create name $c deck [hsim::deck $ctx dc.sp $map]]
    }
    return $jobs
}


proc hbench::dc::reduce {ctx runs} {
    variable res_unit; variable res_leak; variable nstates
    set res_wt [hsim::row_res $ctx wt_sys_max 1e-6]
    set acc {}
    set ran {}
    set table {}
    set offside {}
    set typ {}
    set ucas_rb {}
    set n 0
    set abstols {}
    foreach job [dict get $ctx cond corners] {
        set run [dict get $runs $job]
        hsim::rec $run end {}
        lappend abstols [hsim::deck_abstol $run]
        foreach grp [hsim::state_groups $run] {
            lassign $grp label states
            # <corner> <temp> <vdd> <ucas mode>
            set mode [lindex $label 3]
            if {[llength $label] != 4 || $mode ni [::hbench::arr::ucas_modes]} {
                error "[dict get $run log]: record '$label': not '<corner> <temp> <vdd> <UCAS mode>'"
            }
            set rb ""
            for {set s 0} {$s < $nstates} {incr s} {
                if {![dict exists $states S$s]} {
                    error "[dict get $run log]: condition '$label' has no record S$s"
                }
                set r [hsim::rec $run "$label S$s" {ip in idp idn its vdd ucas}]
                foreach k {ip in idp idn} { set cur($k,$s) [dict get $r $k] }
                set w [hsim::ran ran $run $r "$label S$s"]
                dict set w ucas_mode $mode
                dict set w ucas [::hbench::arr::ucas_rb [dict get $r ucas]]
                if {$rb eq ""} {
                    set rb $w
                } elseif {$w ne $rb} {
                    error "[dict get $run log]: condition '$label' changed within its states: {$rb} then {$w} (S$s)"
                }
            }
            incr n
            dict lappend ucas_rb $mode [dict get $rb ucas]
            # units and bits
            set units {}
            set sumu 0.0
            for {set k 1} {$k <= 15} {incr k} {
                set i $cur(ip,$k)
                dict set units U$k $i
                set sumu [expr {$sumu + $i}]
            }
            set mean [expr {$sumu / 15.0}]
            foreach j {0 1 2 3} { dict set units B$j $cur(idp,[expr {$j + 1}]) }
            dict for {u i} $units {
                if {[string match B* $u]} {
                    set iu [expr {$i / double(1 << [string index $u 1])}]
                    set wk bit
                } else {
                    set iu $i
                    set wk unit
                }
                hsim::worst acc i_unit_min $iu [concat $rb $wk $u] min $res_unit
                hsim::worst acc i_unit_max $iu [concat $rb $wk $u] max $res_unit
            }
            foreach j {0 1 2 3} {
                set wt [expr {abs([dict get $units B$j] / ((1 << $j) * $mean) - 1.0)}]
                hsim::worst acc wt_sys_max $wt [concat $rb bit B$j] max $res_wt
            }
            # off sides: no switch on; per unit-size off switch
            foreach {side key s} {OUTP ip 0 DP idp 0 OUTN in 16 DN idn 16} {
                set raw $cur($key,$s)
                hsim::worst acc i_leak_max [expr {abs($raw) / 15.0}] \
                    [concat $rb state S$s side $side] max $res_leak
                lappend offside [list {*}[dict values $rb] $side $raw 15]
            }
            # conservation
            set tot0 [expr {$cur(ip,0) + $cur(in,0) + $cur(idp,0) + $cur(idn,0)}]
            for {set s 1} {$s < $nstates} {incr s} {
                set tot [expr {$cur(ip,$s) + $cur(in,$s) + $cur(idp,$s) + $cur(idn,$s)}]
                hsim::worst acc sum_err_max [expr {abs($tot - $tot0) / $tot0}] [concat $rb state S$s] max
            }
            lassign [list [dict get $rb corner] [dict get $rb temp] [dict get $rb vdd]] c t v
            if {$c eq "tt" && [hsim::same $t 27] && [hsim::same $v 3.3] && $mode eq "replica"} {
                set typ [dict create mean $mean where $rb units $units]
            }
            lappend table [list {*}[dict values $rb] {*}[dict values $units]]
        }
    }
    if {$n == 0} { error "bench dc: the logs hold no condition" }
    set figures {}
    set where {}
    foreach k {i_unit_min i_unit_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures i_unit_typ [dict get $typ mean]
        dict set where i_unit_typ [concat [dict get $typ where] unit {U1..U15}]
    }
    foreach k {wt_sys_max i_leak_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    set conditions [ucas_conditions [hsim::ran_conditions $ran] $ucas_rb]
    set ucols {}
    for {set k 1} {$k <= 15} {incr k} { lappend ucols U$k }
    lappend ucols B0 B1 B2 B3
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create \
            typical [expr {$typ eq "" ? {} : [dict get $typ units]}] \
            typical_where [expr {$typ eq "" ? {} : [dict get $typ where]}] \
            columns [concat {corner temp vdd ucas_mode ucas} $ucols] table $table \
            offside_columns {corner temp vdd ucas_mode ucas side current switches} offside $offside \
            sum_err_max [dict get $acc sum_err_max] \
            res [dict create i_unit $res_unit i_leak $res_leak wt_sys $res_wt] \
            abstol [tcl::mathfunc::max {*}$abstols]]]
}

# ucas_window: the one v(ucas) each edge mode ran at; ucas_replica_v: the replica's range.
proc hbench::dc::ucas_conditions {cond rb} {
    foreach m {lo hi} {
        if {![dict exists $rb $m]} { error "bench dc: no record ran in UCAS mode $m" }
        set vs [lsort -unique -real [dict get $rb $m]]
        if {[llength $vs] != 1} { error "bench dc: UCAS mode $m ran at v(ucas) = {$vs}" }
        lappend win [lindex $vs 0]
    }
    if {![dict exists $rb replica]} { error "bench dc: no record ran in UCAS mode replica" }
    set r [lsort -real [dict get $rb replica]]
    dict set cond ucas_window $win
    dict set cond ucas_replica_v [list [lindex $r 0] [lindex $r end]]
    dict set cond ucas_modes [::hbench::arr::ucas_modes]
    return $cond
}

