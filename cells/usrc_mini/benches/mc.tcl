# Bench mc: pair mismatch of units A and B by Monte Carlo (mos_<mc_corner>_mismatch at
# mc_temp, mc_supply of the spec conditions: tt, 27 C, 3.3 V; S1). Sample k: `setseed seed_base+k; reset; op`. The samples are split into
# contiguous chunks, one ngspice process each; -sample K runs sample K alone.
# Figures: sigma_pair (sample std of (I_A - I_B)/((I_A + I_B)/2)), mean_pair, sigma_unit
# (std of I_A/mean(I_A)). Writes samples.tcl (one line "k I_A I_B", %.9e) beside result.tcl.
# Conditions read back from what ran: the model section of the decks (mos_<corner>_mismatch),
# temperature and supply of every sample (sensor), the seed of every sample (the deck's
# setseed line; seed_base = seed - k must be one number), the sample count (records).

namespace eval hbench::mc {}

# The list of sample indices this run covers.
proc hbench::mc::indices {ctx} {
    if {[dict get $ctx sample] ne ""} { return [list [dict get $ctx sample]] }
    set n [dict get $ctx cond samples]
    if {$n < 2} { error "mc: samples must be at least 2 for a standard deviation, got $n" }
    set ks {}
    for {set k 0} {$k < $n} {incr k} { lappend ks $k }
    return $ks
}

proc hbench::mc::jobs {ctx} {
    set ks [indices $ctx]
    set base [dict get $ctx cond seed_base]
    set nch [expr {min([dict get $ctx maxjobs], [llength $ks])}]
    set per [expr {int(ceil([llength $ks] / double($nch)))}]
    set tpl [hsim::readfile [file join [hsim::benchdir] mc_sample.sp]]
    set jobs {}
    for {set i 0} {$i < [llength $ks]} {incr i $per} {
        set chunk [lrange $ks $i [expr {$i + $per - 1}]]
        set body {}
        foreach k $chunk {
            append body [string map [list "{{K}}" $k "{{SEED}}" [expr {$base + $k}]] $tpl]
        }
        set name [format "k%d-%d" [lindex $chunk 0] [lindex $chunk end]]
        lappend jobs [dict create name $name deck [hsim::deck $ctx mc.sp \
            [dict create CHUNK $name SAMPLES $body SEED_BASE $base \
                MCCORNER [dict get $ctx cond mc_corner] MCTEMP [dict get $ctx cond mc_temp] \
                MCSUPPLY [dict get $ctx cond mc_supply] VDD0 [dict get $ctx cond mc_supply]]]]
    }
    return $jobs
}

# The seeds the deck of a run set before each sample: dict k -> N (`setseed N` lines that
# precede the sample's echo in the deck that ran).
proc hbench::mc::deck_seeds {run} {
    set f [file join [dict get $run dir] deck.sp]
    set seeds {}
    set cur ""
    set n 0
    foreach line [split [hsim::readfile $f] \n] {
        incr n
        if {[regexp {^\s*setseed\s+(\S+)} $line -> s]} {
            if {![string is integer -strict $s]} { error "$f:$n: setseed '$s' is not an integer" }
            set cur $s
        } elseif {[regexp {^\s*echo\s+"@ sample (\d+)} $line -> k]} {
            if {$cur eq ""} { error "$f:$n: sample $k has no setseed before it" }
            dict set seeds $k $cur
            set cur ""
        }
    }
    return $seeds
}

proc hbench::mc::reduce {ctx runs} {
    set ks [indices $ctx]
    set got {}
    set ranacc {}
    set where ""
    set bases {}
    dict for {name run} $runs {
        hsim::rec $run end {}
        set seeds [deck_seeds $run]
        foreach r [dict get $run records] {
            if {[lindex [lindex $r 0] 0] ne "sample"} continue
            lassign [lindex $r 0] - k seed
            set v [hsim::rec $run [lindex $r 0] {ia ib its vdd}]
            # what ran: model section and corner of the deck, sensor temperature, supply
            set w [hsim::ran ranacc $run $v [lindex $r 0]]
            if {$where eq ""} {
                set where $w
            } elseif {$w ne $where} {
                error "[dict get $run log]: sample $k ran at {$w}, sample [lindex [dict keys $got] 0] at {$where}"
            }
            # the seed of the deck that ran (its setseed line), not the one the bench meant
            if {![dict exists $seeds $k]} { error "[dict get $run dir]/deck.sp: no setseed for sample $k" }
            set s [dict get $seeds $k]
            if {$s != $seed} { error "[dict get $run dir]/deck.sp: sample $k echoes seed $seed, ran setseed $s" }
            dict set bases [expr {$s - $k}] 1
            dict set got $k [list [dict get $v ia] [dict get $v ib]]
        }
    }
    if {[dict size $bases] != 1} { error "mc: the samples ran with seed bases {[dict keys $bases]} (setseed base+k)" }
    set base [lindex [dict keys $bases] 0]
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
