# Bench mc: pair mismatch of units A and B by Monte Carlo (mos_<mc_corner>_mismatch at
# mc_temp, mc_supply: one Monte Carlo condition of the spec's, flow/sim.tcl runs each; S1). Sample k: `setseed seed_base+k; reset; op`. The samples are split into
# contiguous chunks, one ngspice process each; -sample K runs sample K alone.
# Figures: sigma_pair (sample std of (I_A - I_B)/((I_A + I_B)/2)), mean_pair, sigma_unit
# (std of I_A/mean(I_A)). Writes samples.tcl (one line "k I_A I_B", %.9e) beside result.tcl.
# Conditions read back from what ran: the model section of the decks (mos_<corner>_mismatch),
# temperature and supply of every sample (sensor), the seed of every sample (the deck's
# setseed line; seed_base = seed - k must be one number), the sample count (records).

namespace eval hbench::mc {}

# The list of sample indices this run covers (hsim::mc_indices).
proc hbench::mc::indices {ctx} { return [hsim::mc_indices $ctx] }

proc hbench::mc::jobs {ctx} {
    set c [dict get $ctx cond]
    return [hsim::mc_jobs $ctx [indices $ctx] [hsim::readfile [file join [hsim::benchdir] mc_sample.sp]] \
        [dict create MCCORNER [dict get $c mc_corner] MCTEMP [dict get $c mc_temp] \
            MCSUPPLY [dict get $c mc_supply] VDD0 [dict get $c mc_supply]]]
}

proc hbench::mc::reduce {ctx runs} {
    set ks [indices $ctx]
    set got {}
    set ranacc {}
    set where ""
    set bases {}
    dict for {name run} $runs {
        hsim::rec $run end {}
        set seeds [hsim::deck_seeds $run]
        foreach r [dict get $run records] {
            if {[lindex [lindex $r 0] 0] ne "sample"} continue
            lassign [hsim::mc_sample $run [lindex $r 0] {ia ib its vdd} $seeds ranacc where bases got] k s v
            dict set got $k [list [dict get $v ia] [dict get $v ib]]
        }
    }
    set base [hsim::mc_base $bases]
    set lines {}
    set pair {}; set ia_l {}
    foreach k $ks {
        if {![dict exists $got $k]} { error "mc: sample $k missing from the logs" }
        lassign [dict get $got $k] ia ib
        # the printed form is the record: the figures use the same digits
        set ia [format %.9e $ia]; set ib [format %.9e $ib]
        lappend lines [list $k $ia $ib]
        lappend pair [expr {($ia - $ib) / (($ia + $ib) / 2.0)}]
        lappend ia_l $ia
    }
    if {[dict size $got] != [llength $ks]} {
        error "mc: the logs hold [dict size $got] samples, this run covers [llength $ks]"
    }
    hovrat::write_file [file join [dict get $ctx out] samples.tcl] "[join $lines \n]\n"
    set conditions [hsim::ran_conditions $ranacc $base [dict size $got]]
    set where [dict merge $where [dict create state S1 section [lindex [dict get $conditions sections] 0]]]
    if {[llength $ks] == 1} {
        lassign [lindex $lines 0] k ia ib
        return [dict create conditions [dict merge $conditions [dict create sample $k]] \
            figures [dict create i_a $ia i_b $ib] \
            where [dict create i_a $where i_b $where] \
            detail [dict create sample $k seed [expr {$base + $k}]]]
    }
    lassign [hsim::meanstd $pair] mp sp
    lassign [hsim::meanstd $ia_l] ma sa
    set figures [dict create sigma_pair $sp mean_pair $mp sigma_unit [expr {$sa / $ma}]]
    return [dict create conditions $conditions figures $figures \
        where [dict create sigma_pair $where mean_pair $where sigma_unit $where] \
        detail [dict create samples_file [file join [dict get $ctx out] samples.tcl] \
            mean_i_a $ma]]
}
