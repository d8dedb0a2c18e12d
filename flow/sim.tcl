# flow/sim.tcl: the simulation benches of a cell (ngspice).
#
#   tclsh flow/sim.tcl <cell> <bench> <schematic|rc> <ci|full> ?-netlist FILE? ?-out DIR?
#                      ?-sample K? ?-jobs N? ?-benchdir DIR? ?-runs DIR? ?-mc LABEL|typical?
#
# The cell declares its pins, benches and netlists in cells/<cell>/cell.tcl (hovrat::cell).
# Netlists: schematic = build/<cell>/netlist/<cell>.sim.spice (generated here when
# missing or older than its sources); rc = build/<cell>/extract/<cell>.rc.spice
# (flow/extract.tcl), and each rc job takes the netlist of the RC corner the spec pairs
# with its deck's corner (<cell>.rc_<corner>.spice; hsim::rc_jobs), recorded as the
# result's rc_runs. -netlist FILE overrides the file (planted faults; the result's
# variant is the file name up to its first dot), -out DIR the output folder (default
# [hovrat::result_path]: build/<cell>/sim/<mode>/<bench>-<netlist>/), -sample K (a bench
# with samples) runs sample K alone (default folder .../<bench>-<netlist>-k<K>/), -mc LABEL
# (a Monte Carlo bench) the Monte Carlo condition LABEL alone (typical: the first; the
# planted-fault tests, tuned there). A Monte Carlo bench runs every Monte Carlo condition
# (hsim::mc_run below).
#
# Each bench is cells/<cell>/benches/<bench>.tcl (namespace hbench::<bench>: jobs and
# reduce) with its deck templates cells/<cell>/benches/*.sp (filled by string map; the
# template bias.sp is the {{BIAS}} token; {{MODELLIB}} is cornerMOShv.lib, {{RESLIB}}
# cornerRES.lib). A bench whose decks include other cells' netlists (cell.tcl uses: bench
# -> cells) gets them, of the same kind (schematic or rc), as ctx uses (cell -> file;
# recorded as uses_files in the result); an rc netlist missing because that cell's
# extraction gate failed is recorded like this cell's own (upstream_failed, exit 1). What
# a bench runs (cell.tcl runs: the corner loop or the Monte Carlo condition, the model
# families, a supply or none) is ctx runs (hsim::runs_of); a bench without a supply prints
# no vdd and its records read back supplies {none}. -benchdir DIR takes the
# bench scripts and templates from DIR instead (the tests' mutated copies); -runs DIR
# skips ngspice and reduces the logs already in DIR/run/<job>/ (a re-reduction of an
# earlier run, e.g. by a mutated bench script: nothing is simulated again).
#
# Conditions are read back from what ngspice ran, never copied from the spec table:
# every deck carries the bench-only temperature sensor of bias.sp (an ideal 1 kOhm
# resistor with tc1 1e-3/K at 1 V: T = 27 + (1 / (I R0) - 1) / tc1) and prints its current
# `its` and the supply `vdd` with each record (hsim::readback); the corner is the
# section of the `.lib` line of the deck that ran (hsim::deck_sections); I_REF and
# v_sum are the values of the deck elements the cell declares (cell.tcl `conditions`,
# hsim::deck_value). One ngspice process per
# corner, each in its own run folder (hovrat::spice_rundir) under <out>/run/<job>/, at
# most -jobs N (default 3, or $HOVRAT_SIM_JOBS) at a time; temperatures and supplies are
# looped inside the decks' .control sections. Result: <out>/result.tcl (docs/flow.md).
# Exit 0 when the bench ran (verdicts belong to the spec table), 1 when it could not run
# because the extraction gate failed (a result without figures is recorded, naming it),
# 2 on any error.

namespace eval hsim {
    variable here [file dirname [file normalize [info script]]]
    variable maxjobs 3
    variable cell ""       ;# the cell of this run (hsim::main)
    variable supply 1      ;# does the bench's deck have a supply (cell.tcl runs; hsim::readback)
}

if {[info commands hovrat::root] eq ""} {
    source [file join $hsim::here .. lib hovrat.tcl]
}

# ---------------------------------------------------------------- conditions
# From the spec table only: hovrat::spec_conditions (lib/hovrat.tcl) reads spec/spec.tcl,
# which validates every value with its file and line; check_conditions below adds what
# only the kit can tell (does cornerMOShv.lib have the section).

# ---------------------------------------------------------------- helpers for benches

proc hsim::benchdir {} {
    variable benchdir_override
    if {[info exists benchdir_override] && $benchdir_override ne ""} { return $benchdir_override }
    variable cell
    return [file join [hovrat::root] cells $cell benches]
}

proc hsim::readfile {path} {
    set fh [open $path]; set t [read $fh]; close $fh; return $t
}

# Fill a deck template (cells/<cell>/benches/<name>) with the tokens {{KEY}} of map
# (a dict KEY value) plus the common ones of the context. A token left unfilled is an
# error naming the template and line.
proc hsim::deck {ctx name map} {
    set tfile [file join [benchdir] $name]
    if {![file readable $tfile]} { error "$tfile: deck template missing" }
    set common [dict create \
        MODELLIB [dict get $ctx modellib] \
        RESLIB   [dict get $ctx reslib] \
        NETLIST  [dict get $ctx netlist] \
        OPTIONS  [dict get $ctx spice_options] \
        IREF     [dict get $ctx cond i_ref] \
        ICAS     [expr {[dict exists $ctx cond ucas_replica] ? [dict get $ctx cond ucas_replica] : {}}] \
        VDD0     3.3 \
        VSUM     [dict get $ctx cond v_sum] \
        TEMPS    [dict get $ctx cond temps] \
        SUPPLIES [dict get $ctx cond supplies] \
        BENCH    [dict get $ctx bench] \
    ]
    set bias [hsim::readfile [file join [benchdir] bias.sp]]
    set m {}
    dict for {k v} [dict merge $common $map] { lappend m "{{$k}}" $v }
    # BIAS first (it carries tokens of its own), then everything else
    set text [string map [list "{{BIAS}}" $bias] [hsim::readfile $tfile]]
    set text [string map $m $text]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {\{\{(\w+)\}\}} $line -> tok]} {
            error "$tfile: token {{$tok}} left unfilled (deck line $n)"
        }
    }
    return $text
}

# Records of an ngspice log: every "@ tag ..." line opens a record, the "name = value"
# lines after it (print output) fill it. Returns a list of {tag values}.
proc hsim::records {log} {
    set recs {}
    set tag ""
    set vals {}
    foreach line [split [hsim::readfile $log] \n] {
        set line [string trim [string map {\r ""} $line]]
        if {[regexp {^@ (.*)$} $line -> t]} {
            if {$tag ne ""} { lappend recs [list $tag $vals] }
            set tag [string trim $t]; set vals {}
        } elseif {$tag ne "" && [regexp {^([A-Za-z_][\w().@\[\]]*) = (\S+)$} $line -> k v]} {
            if {[string is double -strict $v]} { dict set vals $k $v }
        }
    }
    if {$tag ne ""} { lappend recs [list $tag $vals] }
    return $recs
}

# The values of the record whose tag is tag; each name in need must be there, else an
# error naming the log (the simulation failed silently at that point).
proc hsim::rec {run tag need} {
    foreach r [dict get $run records] {
        if {[lindex $r 0] eq $tag} {
            set vals [lindex $r 1]
            foreach k $need {
                if {![dict exists $vals $k]} {
                    error "[dict get $run log]: record '$tag' has no value $k (analysis failed?)"
                }
            }
            return $vals
        }
    }
    error "[dict get $run log]: no record '$tag' (ngspice stopped early?)"
}

# Two-column (or more) numeric data written by wrdata (wr_singlescale, no names).
proc hsim::wrdata {path} {
    if {![file readable $path]} { error "$path: ngspice wrote no data (analysis failed?)" }
    set rows {}
    set n 0
    foreach line [split [hsim::readfile $path] \n] {
        incr n
        set t [string trim $line]
        if {$t eq ""} continue
        set row [regexp -all -inline {\S+} $t]
        foreach x $row {
            if {![string is double -strict $x]} { error "$path:$n: not a number: $x" }
        }
        lappend rows $row
    }
    return $rows
}

# Numeric equality of two condition values written as text (27 vs 27.0, 3.3 vs 3.30).
proc hsim::same {a b} { return [expr {abs($a - $b) < 1e-9}] }

# Mean and sample standard deviation of a list.
proc hsim::meanstd {xs} {
    set n [llength $xs]
    if {$n == 0} { error "meanstd: no samples" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    set m [expr {$s / $n}]
    if {$n < 2} { return [list $m 0.0] }
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($q / ($n - 1))}]]
}

# Mean and sample standard deviation, two passes (the Monte Carlo checks' own; the
# benches' figures use hsim::meanstd). At least two values.
proc hsim::mean_sd {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ 0.0 {*}$xs] / $n}]
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) * ($x - $m)}] }
    return [list $m [expr {sqrt($q / ($n - 1))}]]
}

# Keeps the worst case: figure name, value, where-dict, kind max|min. Ties are broken
# deterministically: a later value replaces the kept one only when it is worse by more
# than res (absolute, in the figure's SI unit; default 0) plus 1e-9 of its size, so
# values equal within numerical noise keep the first condition in the benches' fixed
# loop order (corner, temperature, supply, state as listed in the spec and the bench).
proc hsim::worst {varname name value where kind {res 0.0}} {
    upvar 1 $varname acc
    if {![dict exists $acc $name]} {
        dict set acc $name [list $value $where]
        return
    }
    set old [lindex [dict get $acc $name] 0]
    set tie [expr {$res + 1e-9 * max(abs($value), abs($old))}]
    if {($kind eq "max" && $value > $old + $tie) || ($kind eq "min" && $value < $old - $tie)} {
        dict set acc $name [list $value $where]
    }
}

# The resolution (SI) the spec table states for a figure of this bench (row key res, in
# the row's unit), else default: one number serves the bench's worst-case ties and the
# datasheet's rounding.
proc hsim::row_res {ctx figure default} {
    set s [hovrat::spec_load]
    foreach id [dict get $s order] {
        set r [dict get $s rows $id]
        if {[dict get $r cell] eq [dict get $ctx cell] && [dict get $r bench] eq [dict get $ctx bench]
                && [dict get $r figure] eq $figure && [dict exists $r res]} {
            return [expr {[dict get $r res] / [dict get $hovrat::units [dict get $r unit]]}]
        }
    }
    return $default
}

# ---------------------------------------------------------------- Monte Carlo samples
# A Monte Carlo bench draws sample k with `setseed seed_base+k; reset` (its sample
# template carries {{K}} and {{SEED}} and echoes "@ sample K SEED"); the samples are split
# into contiguous chunks, one ngspice process each (at most maxjobs); -sample K runs
# sample K alone.

# The list of sample indices this run covers.
proc hsim::mc_indices {ctx} {
    if {[dict get $ctx sample] ne ""} { return [list [dict get $ctx sample]] }
    set n [dict get $ctx cond samples]
    if {$n < 2} { error "[dict get $ctx bench]: samples must be at least 2 for a standard deviation, got $n" }
    set ks {}
    for {set k 0} {$k < $n} {incr k} { lappend ks $k }
    return $ks
}

# The jobs of the samples ks: per chunk k<first>-<last> the deck template deck (default
# mc.sp; a cell with more than one Monte Carlo bench names each its own) with CHUNK (the
# job name), SAMPLES (the sample template tpl once per sample, {{K}} and {{SEED}} filled)
# and SEED_BASE, plus the bench's own tokens map.
proc hsim::mc_jobs {ctx ks tpl map {deck mc.sp}} {
    set base [dict get $ctx cond seed_base]
    set nch [expr {min([dict get $ctx maxjobs], [llength $ks])}]
    set per [expr {int(ceil([llength $ks] / double($nch)))}]
    set jobs {}
    for {set i 0} {$i < [llength $ks]} {incr i $per} {
        set chunk [lrange $ks $i [expr {$i + $per - 1}]]
        set body {}
        foreach k $chunk {
            append body [string map [list "{{K}}" $k "{{SEED}}" [expr {$base + $k}]] $tpl]
        }
        set name [format "k%d-%d" [lindex $chunk 0] [lindex $chunk end]]
        lappend jobs [dict create name $name deck [hsim::deck $ctx $deck [dict merge [dict create CHUNK $name SAMPLES $body SEED_BASE $base] $map]]]
    }
    return $jobs
}

# The seeds the deck of a run set before each sample: dict k -> N (`setseed N` lines that
# precede the sample's echo in the deck that ran).
proc hsim::deck_seeds {run} {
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

# One sample record (tag "sample K SEED") of a run: its values (each name in need must be
# there), what ran (hsim::ran into the caller's ranaccvar; every sample must have run at
# the caller's wherevar, the first one sets it), the seed of the deck that ran (seeds:
# hsim::deck_seeds of the run; it must be the one the record echoes) and its base s - k
# (a key of the caller's basesvar). gotvar: the caller's dict of samples read so far, keyed
# by k (a sample twice is an error). Returns {k seed values}.
proc hsim::mc_sample {run tag need seeds ranaccvar wherevar basesvar gotvar} {
    upvar 1 $ranaccvar ranacc $wherevar where $basesvar bases $gotvar got
    lassign $tag - k seed
    set v [hsim::rec $run $tag $need]
    # what ran: model section and corner of the deck, sensor temperature, supply
    set w [hsim::ran ranacc $run $v $tag]
    if {$where eq ""} {
        set where $w
    } elseif {$w ne $where} {
        error "[dict get $run log]: sample $k ran at {$w}, sample [lindex [dict keys $got] 0] at {$where}"
    }
    # the seed of the deck that ran (its setseed line), not the one the bench meant
    if {![dict exists $seeds $k]} { error "[dict get $run dir]/deck.sp: no setseed for sample $k" }
    set s [dict get $seeds $k]
    if {$s != $seed} { error "[dict get $run dir]/deck.sp: sample $k echoes seed $seed, ran setseed $s" }
    if {[dict exists $got $k]} { error "mc: sample $k twice in the logs" }
    dict set bases [expr {$s - $k}] 1
    return [list $k $s $v]
}

# The one seed base all samples ran with (bases: the keys hsim::mc_sample collected).
proc hsim::mc_base {bases} {
    if {[dict size $bases] != 1} { error "mc: the samples ran with seed bases {[dict keys $bases]} (setseed base+k)" }
    return [lindex [dict keys $bases] 0]
}

# Seconds of a Monte Carlo bench's sample loop in one run: ngspice's own clock (the
# `Total elapsed time` of its rusage lines) after the deck's echoes "@ clock start" and
# "@ clock end" (the benches' detail seconds_per_sample; the checks read their clocks by
# code of their own). An error names the log when either is missing.
proc hsim::loop_seconds {run} {
    set t {}
    set at ""
    foreach line [split [hsim::readfile [dict get $run log]] \n] {
        if {[regexp {^@ clock (start|end)} $line -> at]} continue
        if {$at ne "" && [regexp {^Total elapsed time \(seconds\) = (\S+)} $line -> s]} {
            dict set t $at $s
            set at ""
        }
    }
    if {![dict exists $t start] || ![dict exists $t end]} {
        error "[dict get $run log]: no clock of the sample loop (rusage lines after @ clock start/end)"
    }
    return [expr {[dict get $t end] - [dict get $t start]}]
}

# ---------------------------------------------------------------- conditions read back
namespace eval hsim {
    # the temperature sensor of bias.sp: R0 at tnom, tc1
    variable ts_r0 1000.0
    variable ts_tc1 1e-3
    variable ts_tnom 27.0
}

# Temperature and supply of one record, from the sensor current `its` and `vdd` printed
# with it: dict {temp T vdd V} (T rounded to 0.01 C, V to 0.1 mV, as text).
proc hsim::readback {vals {where ""}} {
    variable ts_r0; variable ts_tc1; variable ts_tnom
    variable supply
    set need [expr {$supply ? {its vdd} : {its}}]
    foreach k $need {
        if {![dict exists $vals $k]} {
            error "$where: the record carries no '$k' (the deck must print [join $need { and }] with every record)"
        }
    }
    if {!$supply && [dict exists $vals vdd]} {
        error "$where: the record carries a supply vdd, but the bench declares none (cell.tcl runs)"
    }
    set i [dict get $vals its]
    if {!($i > 0)} { error "$where: temperature sensor current $i is not positive" }
    set t [expr {$ts_tnom + (1.0 / ($i * $ts_r0) - 1.0) / $ts_tc1}]
    # a bench of a cell without a supply (cell.tcl runs: supply 0) reads back vdd none
    set vdd [expr {$supply ? [format %.6g [expr {round([dict get $vals vdd] * 1e4) / 1e4}]] : "none"}]
    return [dict create temp [format %.6g [expr {round($t * 100.0) / 100.0}]] vdd $vdd]
}

# The model sections of a run's deck (its `.lib <file> <section>` lines), in order.
proc hsim::deck_sections {run} {
    set f [file join [dict get $run dir] deck.sp]
    set secs {}
    foreach line [split [hsim::readfile $f] \n] {
        if {[regexp -nocase {^\s*\.lib\s+\S+\s+(\S+)\s*$} $line -> sec]} { lappend secs [string tolower $sec] }
    }
    if {![llength $secs]} { error "$f: no .lib section in the deck that ran" }
    return $secs
}

# The corner a run ran: its first model section (cornerMOShv.lib mos_<c>, or cornerRES.lib
# res_<c> for a resistor-only deck) without the prefix and the _mismatch suffix; every
# section name is kept in `sections` by hsim::ran (a deck of MOS and resistors has both).
proc hsim::deck_corner {run} {
    set sec [lindex [hsim::deck_sections $run] 0]
    if {![regexp {^(?:mos|res)_(\w+?)(_mismatch)?$} $sec -> c]} {
        error "[file join [dict get $run dir] deck.sp]: model section '$sec' is not a cornerMOShv.lib or cornerRES.lib section"
    }
    return $c
}

# The abstol of the deck that ran (its .options line): the floor below which a bench's
# or an agreement's relative comparison of small currents means nothing.
proc hsim::deck_abstol {run} {
    set f [file join [dict get $run dir] deck.sp]
    if {![regexp -nocase -line {^\s*\.options?\s.*\mabstol=(\S+)} [hsim::readfile $f] -> a]
            || ![string is double -strict $a]} {
        error "$f: no abstol=<number> on an .options line of the deck that ran"
    }
    return $a
}

# The records of a run grouped by condition, in log order: records tagged
# "<condition> S<k>" (a switch state k) give a list of {condition {S<k> vals ...}}; the
# record `end` is skipped, any other tag is an error naming the log. states: the state
# names allowed (a regexp, e.g. {S[1-4]}).
proc hsim::state_groups {run {states {S\d+}}} {
    set order {}
    set g {}
    foreach r [dict get $run records] {
        lassign $r tag vals
        if {$tag eq "end"} continue
        if {![regexp "^(.*\\S)\\s+($states)\$" $tag -> label st]} {
            error "[dict get $run log]: unexpected record '$tag'"
        }
        if {![dict exists $g $label]} { lappend order $label }
        dict set g $label $st $vals
    }
    set out {}
    foreach label $order { lappend out [list $label [dict get $g $label]] }
    return $out
}

# The value of an element line of the deck that ran: `<name> n1 n2 dc <value>` (the first
# line whose first word is name, case-insensitive). Error naming the deck if none.
proc hsim::deck_value {run name} {
    set f [file join [dict get $run dir] deck.sp]
    foreach line [split [hsim::readfile $f] \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $toks 0] $name]} {
            set i [lsearch -nocase $toks dc]
            if {$i > 0 && [string is double -strict [lindex $toks $i+1]]} { return [lindex $toks $i+1] }
        }
    }
    error "$f: no line '$name ... dc <value>' in the deck that ran"
}

# Accumulate what a record ran: corner (and section) of its run, read-back temperature and
# supply. ranvar is a dict of lists; hsim::ran_conditions turns it into the result's
# conditions. Returns the read-back {corner c temp t vdd v} for a where-dict.
proc hsim::ran {ranvar run vals {tag ""}} {
    upvar 1 $ranvar acc
    set rb [hsim::readback $vals "[dict get $run log]: record '$tag'"]
    set c [hsim::deck_corner $run]
    foreach {k vs} [list corners [list $c] sections [hsim::deck_sections $run] \
                       temps [list [dict get $rb temp]] supplies [list [dict get $rb vdd]]] {
        foreach v $vs {
            if {![dict exists $acc $k] || $v ni [dict get $acc $k]} { dict lappend acc $k $v }
        }
    }
    return [dict create corner $c temp [dict get $rb temp] vdd [dict get $rb vdd]]
}

# The conditions dict of a result from the accumulated read-back (plus seed_base and
# samples, which the bench states).
proc hsim::ran_conditions {ranacc {seed_base {}} {samples 0}} {
    set out {}
    foreach k {corners sections temps supplies} {
        dict set out $k [expr {[dict exists $ranacc $k] ? [dict get $ranacc $k] : {}}]
    }
    dict set out seed_base $seed_base
    dict set out samples $samples
    return $out
}

# ---------------------------------------------------------------- ngspice job pool

# jobs: list of dicts {name N deck TEXT ?files {name text ...}?}. Each runs in
# <out>/run/<name>/ (cleared first: only this bench's own run folder). Returns a dict
# name -> {dir D log L records R}. Any failure raises an error naming the log.
proc hsim::run_jobs {ctx jobs} {
    variable maxjobs
    variable pool
    set ngspice [hovrat::need_tool ngspice]
    set runroot [file join [dict get $ctx out] run]
    set queue {}
    foreach j $jobs {
        set name [dict get $j name]
        set dir [file join $runroot $name]
        file delete -force $dir
        hovrat::spice_rundir $dir
        hovrat::write_file [file join $dir deck.sp] [dict get $j deck]
        lappend queue [list $name $dir]
    }
    array unset pool
    set pool(running) 0
    set pool(done) {}
    set results {}
    set cwd [pwd]
    while {[llength $queue] > 0 || $pool(running) > 0} {
        while {[llength $queue] > 0 && $pool(running) < $maxjobs} {
            lassign [lindex $queue 0] name dir
            set queue [lrange $queue 1 end]
            cd $dir
            set ch [open |[list $ngspice -b deck.sp 2>@1] r]
            cd $cwd
            set log [open [file join $dir ngspice.log] w]
            fconfigure $ch -translation binary
            fconfigure $log -translation binary
            incr pool(running)
            fcopy $ch $log -command [list hsim::job_done $name $dir $ch $log]
        }
        vwait hsim::pool(running)
    }
    set errs {}
    foreach {name dir rc} $pool(done) {
        if {[catch {hsim::collect $name $dir $rc} run]} { lappend errs $run; continue }
        dict set results $name $run
    }
    if {[llength $errs] > 0} { error [join $errs \n] }
    return $results
}

# One finished ngspice run folder -> {dir log records}; an error naming the log when
# ngspice failed (exit code, or an error line in its log).
# A "singular matrix" warning passes only when ngspice recovered from it by stepping:
# the next outcome of its operating-point aids after the warning is a gmin or source
# stepping "completed" note (the solution with the normal gmin then holds). A warning
# followed by the transient-op fallback (which answers a floating node with a wrong
# value, about 1 % off on a floating resistor body) or by no recovery at all fails.
proc hsim::collect {name dir rc} {
    set log [file join $dir ngspice.log]
    if {![file exists $log]} { error "ngspice run $name: no log $log" }
    set bad {}
    set pending {}
    foreach line [split [hsim::readfile $log] \n] {
        if {[regexp -nocase {^\s*(error|.*simulation\(s\) aborted|.*timestep too small)} $line]} {
            lappend bad [string trim $line]
        } elseif {[regexp -nocase {singular matrix} $line]} {
            lappend pending [string trim $line]
        } elseif {[regexp -nocase {note: (dynamic gmin|true gmin|spice3 gmin|source) stepping completed} $line]} {
            set pending {}
        } elseif {[regexp -nocase {note: transient op started} $line] && [llength $pending]} {
            lappend bad {*}$pending [string trim $line]
            set pending {}
        }
    }
    lappend bad {*}$pending
    if {$rc != 0 || [llength $bad] > 0} {
        error "ngspice run $name failed (exit $rc), log $log: [join [lrange $bad 0 2] {; }]"
    }
    return [dict create dir $dir log $log records [hsim::records $log]]
}

# -runs DIR: the runs of the jobs' names as an earlier simulation left them in DIR/run/.
proc hsim::reuse_runs {dir jobs} {
    set results {}
    set errs {}
    foreach j $jobs {
        set name [dict get $j name]
        set d [file join $dir run $name]
        if {![file isdirectory $d]} { lappend errs "-runs: no run folder $d for job $name"; continue }
        if {[catch {hsim::collect $name $d 0} run]} { lappend errs $run; continue }
        dict set results $name $run
    }
    if {[llength $errs] > 0} { error [join $errs \n] }
    return $results
}

proc hsim::job_done {name dir ch log args} {
    variable pool
    close $log
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc 1 }
    }
    lappend pool(done) $name $dir $rc
    incr pool(running) -1
}

# ---------------------------------------------------------------- netlists

# The netlist file of a kind, made when needed (schematic) or required (rc). An rc netlist
# that is missing because the extraction gate failed raises "upstream: ..." (the bench then
# records a result without figures and exits 1: the failure stays a gate result, and the
# build goes on to name it); missing for any other reason it is an error.
# The standard netlist file of a kind (where the netlist and extract steps write it).
# An rc netlist is that of RC corner rc (default nom: <cell>.rc.spice).
proc hsim::std_netlist {kind {of ""} {rc nom}} {
    if {$of eq ""} { set of $hsim::cell }
    set b [file join [hovrat::build_dir] $of]
    switch -- $kind {
        schematic { return [file join $b netlist $of.sim.spice] }
        rc        { return [hovrat::rc_netlist [file join $b extract] $of $rc] }
    }
    error "netlist kind must be schematic or rc, got '$kind'"
}

proc hsim::netlist_file {kind {of ""} {rc nom}} {
    set cell [expr {$of eq "" ? $hsim::cell : $of}]
    set root [hovrat::root]
    set b [file join [hovrat::build_dir] $cell]
    set f [std_netlist $kind $cell $rc]
    switch -- $kind {
        schematic {
            set src [file join $root cells $cell $cell.sp]
            set siz [file join $root cells $cell sizing.tcl]
            if {![file exists $f] || [file mtime $f] < [file mtime $src]
                    || [file mtime $f] < [file mtime $siz]} {
                hovrat::write_file $f \
                    "[hovrat::netlist $src [hovrat::cell_sizing $cell] sim]\n"
            }
            return $f
        }
        rc {
            if {![file exists $f]} {
                set r [file join $b extract result.tcl]
                if {[file exists $r] && ![catch {hovrat::read_result $r} res]
                        && [dict exists $res verdict] && [dict get $res verdict] eq "fail"} {
                    set why [expr {[dict exists $res detail error] ? [dict get $res detail error] : "see $r"}]
                    error "upstream: the extraction gate failed and wrote no R+C netlist ($why)"
                }
                error "$f: no R+C extracted netlist of RC corner $rc (run flow/extract.tcl first)"
            }
            return $f
        }
    }
}

# Check that a netlist file defines .subckt <cell> with the cell's declared pins in order.
proc hsim::check_netlist {f decl} {
    set cell [dict get $decl name]
    if {![file exists $f]} { error "$f: netlist file not found" }
    if {![file readable $f]} { error "$f: netlist file not readable" }
    set want [dict get $decl pins]
    set lines [split [hsim::readfile $f] \n]
    set n 0
    set start 0
    set toks {}
    foreach line $lines {
        incr n
        if {$start == 0} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+${cell}(\\s|\$)" $line]} {
                set start $n
                set toks [lrange [regexp -all -inline {\S+} $line] 2 end]
            }
        } elseif {[regexp {^\s*\+(.*)$} $line -> rest]} {
            lappend toks {*}[regexp -all -inline {\S+} $rest]
        } else {
            break
        }
    }
    if {$start == 0} { error "$f: no .subckt $cell in the netlist" }
    set pins {}
    foreach t $toks {
        if {[string first = $t] >= 0} break
        lappend pins [string toupper $t]
    }
    if {$pins ne $want} {
        error "$f:$start: .subckt $cell pins are {$pins}, the benches expect {$want}"
    }
}

# ---------------------------------------------------------------- RC corners
# The post-layout jobs of a bench at their RC corners (spec conditions rc_pairs,
# rc_res_pairs, mc_rc_corner; hovrat::rc_corner_of): each job's deck includes the R+C
# netlists (this cell's and those of the cells it uses) of the RC corner paired with the
# model sections of that deck; nom is the netlist the bench was given. One step on the
# job list, whatever made it. An RC corner's netlist missing because the extraction
# gate failed raises "upstream: ...", as for nom.
proc hsim::rc_jobs {ctx jobs} {
    set set [dict get $ctx runs set]
    set out {}
    foreach j $jobs {
        set secs {}
        foreach line [split [dict get $j deck] \n] {
            if {[regexp -nocase {^\s*\.lib\s+\S+\s+(\S+)\s*$} $line -> sec]} { lappend secs [string tolower $sec] }
        }
        if {[catch {hovrat::rc_corner_of [dict get $ctx cond] $set $secs} rc]} {
            error "[dict get $ctx bench] job [dict get $j name]: $rc"
        }
        if {$rc ne "nom"} {
            set map [list [dict get $ctx netlist] [file normalize [netlist_file rc [dict get $ctx cell] $rc]]]
            dict for {other f} [dict get $ctx uses] {
                lappend map $f [file normalize [netlist_file rc $other $rc]]
            }
            set lines {}
            foreach line [split [dict get $j deck] \n] {
                if {[regexp -nocase {^(\s*\.inc(?:lude)?\s+)(\S+)\s*$} $line -> head f] && [dict exists $map $f]} {
                    set line "$head[dict get $map $f]"
                }
                lappend lines $line
            }
            dict set j deck [join $lines \n]
        }
        lappend out $j
    }
    return $out
}

# What each post-layout run included, read back from the deck that ran: dict job ->
# {corner C sections {..} rc R files {..}}, R the RC corner the header of every included
# extracted netlist names (`* rc_corner R`, flow/extract.tcl); included netlists of two
# RC corners in one deck, or none naming one, are an error naming the deck.
proc hsim::rc_runs {runs} {
    set out {}
    foreach name [lsort [dict keys $runs]] {
        set run [dict get $runs $name]
        set f [file join [dict get $run dir] deck.sp]
        set rcs {}; set files {}
        foreach line [split [hsim::readfile $f] \n] {
            if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)\s*$} $line -> inc]} continue
            if {[catch {open $inc} fh]} { error "$f: included file $inc not readable" }
            set head [read $fh 2000]; close $fh
            if {[regexp -line {^\* rc_corner (\S+):} $head -> rc]} {
                lappend files $inc
                if {$rc ni $rcs} { lappend rcs $rc }
            }
        }
        if {[llength $rcs] != 1} {
            error "$f: the deck includes extracted netlists of RC corners {$rcs} (want exactly one)"
        }
        dict set out $name [dict create corner [hsim::deck_corner $run] \
            sections [hsim::deck_sections $run] rc [lindex $rcs 0] files $files]
    }
    return $out
}

# ---------------------------------------------------------------- main

proc hsim::usage {} {
    return "usage: tclsh flow/sim.tcl <cell> <bench> <schematic|rc> <ci|full> ?-netlist FILE? ?-out DIR? ?-sample K? ?-jobs N? ?-benchdir DIR? ?-runs DIR? ?-mc LABEL|typical?"
}

proc hsim::check_conditions {cond mode kitdir} {
    foreach k {corners temps supplies seed_base samples v_sum i_ref mc_conditions} {
        if {![dict exists $cond $k]} {
            error "hovrat::spec_conditions $mode: no '$k' in the conditions"
        }
    }
    set lib [file join $kitdir libs.tech ngspice models cornerMOShv.lib]
    set sections {}
    foreach line [split [hsim::readfile $lib] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(mos_\w+)\s*$} $line -> s]} {
            lappend sections [string tolower $s]
        }
    }
    if {[llength [dict get $cond corners]] == 0} { error "spec conditions ($mode): no corner" }
    foreach c [dict get $cond corners] {
        if {![regexp {^\w+$} $c] || "mos_[string tolower $c]" ni $sections} {
            error "unknown corner '$c' (spec conditions, mode $mode): \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib has no section mos_$c"
        }
    }
    # the resistor sections (cornerRES.lib res_<c>, res_<c>_mismatch)
    set lib [file join $kitdir libs.tech ngspice models cornerRES.lib]
    set rsec {}
    foreach line [split [hsim::readfile $lib] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(res_\w+)\s*$} $line -> s]} { lappend rsec [string tolower $s] }
    }
    foreach q [dict get $cond mc_conditions] {
        lassign $q c rc
        if {![regexp {^\w+$} $c] || "mos_[string tolower $c]_mismatch" ni $sections} {
            error "unknown Monte Carlo corner '$c' of {$q} (spec conditions mc_conditions, mode $mode): \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib has no section mos_${c}_mismatch"
        }
        if {![regexp {^\w+$} $rc] || "res_[string tolower $rc]_mismatch" ni $rsec} {
            error "unknown Monte Carlo resistor corner '$rc' of {$q} (spec conditions mc_conditions, mode $mode): \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib has no section res_${rc}_mismatch"
        }
    }
    foreach c [expr {[dict exists $cond res_corners] ? [dict get $cond res_corners] : {}}] {
        if {![regexp {^\w+$} $c] || "res_[string tolower $c]" ni $rsec} {
            error "unknown resistor corner '$c' (spec conditions res_corners, mode $mode): \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib has no section res_$c"
        }
    }
    return $cond
}

# What a bench of a cell runs (cells/<cell>/cell.tcl runs): dict set corners|mc, models
# (mos and/or res), supply 1|0. A cell without `runs`: mc* benches at the Monte Carlo
# condition, the others over the corners; MOS models; a supply.
proc hsim::runs_of {decl bench} {
    set d [dict create set [expr {[string match mc* $bench] ? "mc" : "corners"}] models mos supply 1]
    if {[dict exists $decl runs $bench]} {
        set d [dict merge $d [dict get $decl runs $bench]]
        set f [dict get $decl file]
        if {[dict get $d set] ni {corners mc}} { error "$f: runs $bench: set '[dict get $d set]' is not corners or mc" }
        foreach m [dict get $d models] {
            if {$m ni {mos res}} { error "$f: runs $bench: model family '$m' is not mos or res" }
        }
        if {[dict get $d supply] ni {0 1}} { error "$f: runs $bench: supply '[dict get $d supply]' is not 0 or 1" }
    }
    return $d
}

# An rc netlist this bench needs is missing because an extraction gate failed (the cell's
# own, or that of a cell it uses): the bench's result records it (no figures, the reason
# as upstream_failed and detail error) and the run exits 1, so the failure stays a gate
# result and the build goes on to name it.
proc hsim::upstream_failed {cell bench kind mode out variant t0 why} {
    if {$out eq ""} { set out [file dirname [hovrat::result_path $cell $bench $kind $mode]] }
    hovrat::write_result [file join $out result.tcl] [dict create step $bench netlist $kind \
        variant $variant mode $mode seconds [hovrat::since $t0] upstream_failed $why \
        conditions {} figures {} where {} detail [dict create error $why]]
    puts stderr "sim.tcl: $bench $kind: $why"
    return 1
}

proc hsim::main {argv} {
    variable maxjobs
    variable cell
    set t0 [clock milliseconds]
    if {[info exists ::env(HOVRAT_SIM_JOBS)] && [string is integer -strict $::env(HOVRAT_SIM_JOBS)]} {
        set maxjobs $::env(HOVRAT_SIM_JOBS)
    }
    if {[llength $argv] < 4} { error [usage] }
    lassign $argv cell bench kind mode
    set decl [hovrat::cell $cell]
    if {$bench ni [dict get $decl benches]} {
        error "unknown bench '$bench' (cells/$cell/cell.tcl declares: [dict get $decl benches])\n[usage]"
    }
    set bnl [dict get $decl bench_netlists $bench]
    if {$kind ni $bnl} {
        error "netlist must be one of $bnl (cells/$cell/cell.tcl, bench $bench), got '$kind'\n[usage]"
    }
    if {$mode ni {ci full}} { error "mode must be ci or full, got '$mode'\n[usage]" }
    set opts [dict create -netlist "" -out "" -sample "" -jobs "" -benchdir "" -runs "" -mc ""]
    foreach {k v} [lrange $argv 4 end] {
        if {![dict exists $opts $k]} { error "unknown option '$k'\n[usage]" }
        if {$v eq ""} { error "option $k needs a value\n[usage]" }
        dict set opts $k $v
    }
    if {[dict get $opts -jobs] ne ""} {
        set j [dict get $opts -jobs]
        if {![string is integer -strict $j] || $j < 1} { error "-jobs: '$j' is not a count" }
        set maxjobs $j
    }
    if {[dict get $opts -benchdir] ne ""} {
        set bd [file normalize [dict get $opts -benchdir]]
        if {![file isdirectory $bd]} { error "-benchdir: $bd is not a folder" }
        set ::hsim::benchdir_override $bd
    }
    set reuse [dict get $opts -runs]
    if {$reuse ne ""} {
        set reuse [file normalize $reuse]
        if {![file isdirectory [file join $reuse run]]} { error "-runs: $reuse/run is not a folder of ngspice runs" }
    }
    set sample [dict get $opts -sample]
    if {$sample ne ""} {
        if {![string is integer -strict $sample] || $sample < 0} {
            error "-sample: '$sample' is not a sample index"
        }
    }

    set kitdir [hovrat::kitdir]
    set cond [check_conditions [hovrat::spec_conditions $mode] $mode $kitdir]
    # the cell's own sample count (spec mc_samples_ci_cells in mode ci)
    dict set cond samples [hovrat::samples_of $mode $cell]
    if {[dict exists $cond netlists] && $kind ni [dict get $cond netlists]} {
        error "netlist '$kind' is not in the spec conditions' netlists {[dict get $cond netlists]}"
    }
    if {$sample ne "" && $sample >= [dict get $cond samples]} {
        error "-sample $sample: mode $mode has samples 0..[expr {[dict get $cond samples] - 1}]"
    }

    set variant ok
    if {[dict get $opts -netlist] ne ""} {
        set nl [file normalize [dict get $opts -netlist]]
        if {$nl ne [file normalize [std_netlist $kind]]} {
            set variant [lindex [split [file tail $nl] .] 0]
        }
    } else {
        if {[catch {netlist_file $kind} nl]} {
            if {![string match upstream:* $nl]} { error $nl }
            return [upstream_failed $cell $bench $kind $mode [dict get $opts -out] ok $t0 $nl]
        }
        set nl [file normalize $nl]
    }
    check_netlist $nl $decl

    # the netlists of the other cells the bench includes (cell.tcl uses), the same kind
    set uses {}
    if {[dict exists $decl uses $bench]} {
        foreach other [dict get $decl uses $bench] {
            set odecl [hovrat::cell $other]
            if {[catch {netlist_file $kind $other} onl]} {
                if {![string match upstream:* $onl]} { error $onl }
                return [upstream_failed $cell $bench $kind $mode [dict get $opts -out] $variant $t0 "$other: $onl"]
            }
            set onl [file normalize $onl]
            check_netlist $onl $odecl
            dict set uses $other $onl
        }
    }
    set ::hsim::supply [dict get [runs_of $decl $bench] supply]

    set out [dict get $opts -out]
    if {$out eq ""} {
        # where the spec table's reader looks
        set out [file dirname [hovrat::result_path $cell $bench $kind $mode]]
        if {$sample ne ""} { append out -k$sample }
    }
    set out [file normalize $out]

    set options ""
    if {$kind eq "rc"} { set options ".option rshunt=1e15" }
    set ctx [dict create cell $cell bench $bench kind $kind mode $mode variant $variant \
        netlist $nl out $out sample $sample cond $cond kitdir $kitdir \
        sizing [hovrat::cell_sizing $cell $kitdir] maxjobs $maxjobs \
        modellib [file join $kitdir libs.tech ngspice models cornerMOShv.lib] \
        reslib [file join $kitdir libs.tech ngspice models cornerRES.lib] \
        uses $uses runs [runs_of $decl $bench] \
        spice_options $options only_mc [dict get $opts -mc]]

    set bfile [file join [benchdir] $bench.tcl]
    if {![file readable $bfile]} { error "$bfile: bench script missing" }
    source $bfile
    if {$sample ne "" && [info commands hbench::${bench}::indices] eq ""} {
        error "-sample: bench $bench draws no samples (its script has no hbench::${bench}::indices)"
    }
    # a failed run must not leave the previous figures looking current: keep them aside
    set rfile [file join $out result.tcl]
    if {[file exists $rfile]} { file rename -force $rfile [file join $out result.prev.tcl] }
    set head [dict create step $bench netlist $kind variant $variant mode $mode]
    set tail {}
    if {[dict size $uses]} { dict set tail uses_files $uses }
    if {$reuse ne ""} { dict set tail reduced_from $reuse }
    # post-layout: each job at its RC corner (the planted netlists of -netlist run as given)
    dict set ctx rc_pair [expr {$kind eq "rc" && $variant eq "ok"}]
    if {[catch {
        if {[dict get $ctx runs set] ne "mc"} {
            set jobs [rc_pair_jobs $ctx [hbench::${bench}::jobs $ctx]]
            set runs [expr {$reuse ne "" ? [reuse_runs $reuse $jobs] : [run_jobs $ctx $jobs]}]
            set red [hbench::${bench}::reduce $ctx $runs]
            set result [dict merge $head [dict create seconds [hovrat::since $t0] netlist_file $nl \
                conditions [decl_conditions $decl $runs [dict get $red conditions]] \
                figures [dict get $red figures] where [dict get $red where] \
                detail [dict get $red detail]] $tail]
            set result [rc_record $ctx $result $runs]
        } else {
            set result [mc_run $ctx $decl $reuse $head $tail $t0]
        }
    } msg eopts]} {
        if {![string match upstream:* $msg]} { return -options $eopts $msg }
        return [upstream_failed $cell $bench $kind $mode [dict get $opts -out] $variant $t0 $msg]
    }
    hovrat::write_result [file join $out result.tcl] $result
    puts "$bench $kind $mode ($variant): [dict get $result seconds] s -> [file join $out result.tcl]"
    dict for {k v} [dict get $result figures] { puts [format "  %-16s %s" $k $v] }
    return 0
}

# The conditions of a result: what the reduction read back (conds), plus the deck values
# the cell declares (cell.tcl `conditions`: condition -> deck element) from the deck that
# ran (the first run of runs).
proc hsim::decl_conditions {decl runs conds} {
    set run0 [dict get $runs [lindex [dict keys $runs] 0]]
    if {[dict exists $decl conditions]} {
        dict for {k elem} [dict get $decl conditions] {
            if {![dict exists $conds $k] && ![catch {deck_value $run0 $elem} v]} { dict set conds $k $v }
        }
    }
    return $conds
}

# The jobs of a post-layout run (ctx rc_pair) each at the RC corner the spec pairs with its
# deck's corner (hsim::rc_jobs); others as they are.
proc hsim::rc_pair_jobs {ctx jobs} {
    if {![dict get $ctx rc_pair]} { return $jobs }
    return [rc_jobs $ctx $jobs]
}

# A post-layout result with the RC corner of each run read back from its deck (rc_runs) and
# the list of them among its conditions (rc_corners).
proc hsim::rc_record {ctx result runs} {
    if {![dict get $ctx rc_pair]} { return $result }
    set rcr [rc_runs $runs]
    set rcs {}
    dict for {j r} $rcr { if {[dict get $r rc] ni $rcs} { lappend rcs [dict get $r rc] } }
    dict set result conditions rc_corners $rcs
    dict set result rc_runs $rcr
    return $result
}

# ---------------------------------------------------------------- Monte Carlo conditions
# A Monte Carlo bench (cell.tcl runs: set mc) runs every condition of the spec's
# mc_conditions (mode ci: mc_conditions_ci), cut to the model families and supply its
# decks hold (hovrat::mc_bench_conditions): the condition list expands into jobs, each
# condition's jobs built by the bench's own `jobs` with mc_corner, mc_res_corner, mc_temp,
# mc_supply of that condition, named <label>-<job> and run in one pool; the same seeds at
# every condition. Each condition is reduced by the bench's `reduce` alone, into its own
# folder <out>/../<label>/<bench>-<netlist>/ (its result.tcl and files; a check finds the
# bench it checks in the sibling folder of the same condition). The result in <out> is
# the worst of the conditions (hsim::mc_merge). In mode ci an rc run leaves out the
# conditions of mc_skip_rc_ci (recorded as skipped; the unmet list names them).

# The conditions of this bench run: list of dicts (hovrat::mc_bench_conditions) with the
# skipped ones marked skip 1.
proc hsim::mc_conds {ctx} {
    set c [dict get $ctx cond]
    set r [dict get $ctx runs]
    set qs [hovrat::mc_bench_conditions [dict get $c mc_conditions] [dict get $r models] [dict get $r supply]]
    # -mc LABEL (or typical: the first) runs that condition alone
    set only [expr {[dict exists $ctx only_mc] ? [dict get $ctx only_mc] : ""}]
    if {$only ne ""} {
        if {$only eq "typical"} { set only [dict get [lindex $qs 0] label] }
        set qs [lmap q $qs { if {[dict get $q label] ne $only} continue; set q }]
        if {![llength $qs]} { error "-mc: no Monte Carlo condition $only in this mode" }
    }
    set skip {}
    if {[dict get $ctx mode] eq "ci" && [dict get $ctx kind] eq "rc" && [dict exists $c mc_skip_rc_ci]} {
        set skip [hovrat::mc_norm [dict get $c mc_skip_rc_ci]]
    }
    return [lmap q $qs { dict set q skip [expr {[dict get $q from] in $skip}]; set q }]
}

# The folder of one condition's result, beside the bench's own: <out>/../<label>/<tail>.
proc hsim::mc_cond_dir {out label} {
    return [file join [file dirname $out] $label [file tail $out]]
}

# The context of one condition: the spec's Monte Carlo condition values of that condition
# (the table's, uncut: a bench uses only what its decks hold) and its own output folder.
proc hsim::mc_cond_ctx {ctx q} {
    lassign [dict get $q from] mos res t v
    set c [dict merge [dict get $ctx cond] [dict create mc_corner $mos mc_res_corner $res mc_temp $t mc_supply $v]]
    return [dict merge $ctx [dict create cond $c out [mc_cond_dir [dict get $ctx out] [dict get $q label]] \
        mc_condition [dict get $q label]]]
}

proc hsim::mc_run {ctx decl reuse head tail t0} {
    set bench [dict get $ctx bench]
    set qs [mc_conds $ctx]
    set run_qs [lmap q $qs { if {[dict get $q skip]} continue; set q }]
    if {![llength $run_qs]} { error "$bench: every Monte Carlo condition is skipped (spec mc_skip_rc_ci)" }
    set jobs {}
    foreach q $run_qs {
        set cctx [mc_cond_ctx $ctx $q]
        set rf [file join [dict get $cctx out] result.tcl]
        if {[file exists $rf]} { file rename -force $rf [file join [dict get $cctx out] result.prev.tcl] }
        foreach j [hbench::${bench}::jobs $cctx] {
            dict set j name "[dict get $q label]-[dict get $j name]"
            lappend jobs $j
        }
    }
    set jobs [rc_pair_jobs $ctx $jobs]
    set runs [expr {$reuse ne "" ? [reuse_runs $reuse $jobs] : [run_jobs $ctx $jobs]}]
    set per {}
    foreach q $run_qs {
        set cctx [mc_cond_ctx $ctx $q]
        set pre "[dict get $q label]-"
        set cruns {}
        foreach j $jobs {
            set name [dict get $j name]
            if {[string first $pre $name] == 0} {
                dict set cruns [string range $name [string length $pre] end] [dict get $runs $name]
            }
        }
        set red [hbench::${bench}::reduce $cctx $cruns]
        set r [dict merge $head [dict create seconds [hovrat::since $t0] \
            netlist_file [dict get $ctx netlist] mc_condition [dict get $q label] \
            conditions [decl_conditions $decl $cruns [dict get $red conditions]] \
            figures [dict get $red figures] where [dict get $red where] detail [dict get $red detail]] $tail]
        dict set r conditions mc_conditions [list [mc_readback $r]]
        set r [rc_record $ctx $r $cruns]
        hovrat::write_result [file join [dict get $cctx out] result.tcl] $r
        lappend per $q $r
    }
    set m [mc_merge $ctx $per]
    set skipped [lmap q $qs { if {![dict get $q skip]} continue; dict get $q from }]
    if {[llength $skipped]} { dict set m conditions mc_skipped $skipped }
    return [rc_record $ctx [dict merge $head [dict create seconds [hovrat::since $t0] \
        netlist_file [dict get $ctx netlist]] $m $tail] $runs]
}

# The condition one Monte Carlo result ran, read back: {mos res temp supply} (mos, res: the
# corners of its _mismatch sections; "-" for a family or a supply it has not).
proc hsim::mc_readback {res} {
    set c [dict get $res conditions]
    set mos -; set r -
    foreach sec [dict get $c sections] {
        if {[regexp {^mos_(\w+)_mismatch$} $sec -> x]} { set mos $x }
        if {[regexp {^res_(\w+)_mismatch$} $sec -> x]} { set r $x }
    }
    set t [dict get $c temps]
    set v [dict get $c supplies]
    if {$v eq "none"} { set v - }
    return [list $mos $r [expr {[llength $t] == 1 ? [format %g $t] : $t}] \
        [expr {[llength $v] == 1 && $v ne "-" ? [format %g $v] : $v}]]
}

# The side a figure of this bench is gated on (a spec row of the cell and bench with that
# figure: max or min), else abs: the value largest in magnitude is the worst.
proc hsim::fig_side {ctx figure} {
    set s [hovrat::spec_load]
    foreach id [dict get $s order] {
        set r [dict get $s rows $id]
        if {[dict get $r cell] eq [dict get $ctx cell] && [dict get $r bench] eq [dict get $ctx bench]
                && [dict get $r figure] eq $figure} {
            return [dict get $r side]
        }
    }
    return abs
}

# The result of all conditions from per (q result ...): each figure the worst over the
# conditions (gated: its row's side; others: the largest magnitude) in the conditions'
# order, a tie keeping the earlier (hsim::worst: within the row's res), its where-dict
# that condition's plus mc_condition; the detail that of the condition where the bench's
# first gated figure is worst (the first condition when none is gated) plus the list of
# conditions (label, folder, figures); the conditions read back merged, with
# mc_conditions the list each condition read back (hsim::mc_readback).
proc hsim::mc_merge {ctx per} {
    set first [lindex $per 1]
    set figs [dict keys [dict get $first figures]]
    set acc {}
    set list {}
    set rb {}
    set lead ""
    foreach {q r} $per {
        set label [dict get $q label]
        if {[lsort [dict keys [dict get $r figures]]] ne [lsort $figs]} {
            error "[dict get $ctx bench]: condition $label has figures {[dict keys [dict get $r figures]]}, the first {$figs}"
        }
        set cut {}
        foreach {k u} {mos "" res "" temp " C" supply " V"} {
            if {[dict get $q $k] ne "-"} { lappend cut "[dict get $q $k]$u" }
        }
        foreach f $figs {
            set side [fig_side $ctx $f]
            if {$lead eq "" && $side ne "abs"} { set lead $f }
            set v [dict get $r figures $f]
            set w [expr {[dict exists $r where $f] ? [dict get $r where $f] : {}}]
            dict set w mc_condition [join $cut " "]
            set tie [row_res $ctx $f 0.0]
            if {$side eq "abs"} {
                hsim::worst acc $f [expr {abs($v)}] [list $w $label $v] max $tie
            } else {
                hsim::worst acc $f $v [list $w $label $v] $side $tie
            }
        }
        lappend list [dict create label $label condition [dict get $q from] ran [join $cut " "] \
            dir [mc_cond_dir [dict get $ctx out] $label] figures [dict get $r figures]]
        lappend rb [mc_readback $r]
    }
    set figures {}; set where {}; set at {}
    foreach f $figs {
        lassign [dict get $acc $f] - wl
        dict set figures $f [lindex $wl 2]
        dict set where $f [lindex $wl 0]
        dict set at $f [lindex $wl 1]
    }
    set dlabel [expr {$lead ne "" ? [dict get $at $lead] : [dict get [lindex $per 0] label]}]
    foreach {q r} $per { if {[dict get $q label] eq $dlabel} { set dres $r } }
    set detail [dict merge [dict get $dres detail] [dict create mc_conditions $list \
        detail_condition $dlabel worst_condition $at]]
    # the conditions read back: lists merged in order; seed base and sample count one
    set conds {}
    set vals {}
    foreach {q r} $per {
        dict for {k v} [dict get $r conditions] {
            if {$k eq "mc_conditions"} continue
            if {$k in {corners sections temps supplies}} {
                foreach x $v { if {![dict exists $conds $k] || $x ni [dict get $conds $k]} { dict lappend conds $k $x } }
                continue
            }
            if {![dict exists $conds $k]} { dict set conds $k $v }
            if {$k in {seed_base samples} && [dict get $conds $k] ne $v} {
                error "[dict get $ctx bench]: condition [dict get $q label] ran $k $v, the first [dict get $conds $k]"
            }
            dict set vals $k [dict get $q label] $v
        }
    }
    # a value read back that differs between the conditions (e.g. the replica's UCAS): the
    # first condition's, and each condition's under by_condition
    dict for {k lv} $vals {
        if {[llength [lsort -unique [dict values $lv]]] > 1} {
            dict for {l v} $lv { dict set conds by_condition $l $k $v }
        }
    }
    dict set conds mc_conditions $rb
    return [dict create conditions $conds figures $figures where $where detail $detail]
}

if {![info exists ::hsim_noauto]} {
    if {[catch {hsim::main $::argv} rc]} {
        puts stderr "sim.tcl: $rc"
        exit 2
    }
    exit $rc
}
