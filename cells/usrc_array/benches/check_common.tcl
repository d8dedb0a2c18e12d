# check_common.tcl: what the Monte Carlo checks share: mc_check here, and mc_check and
# ipath_check of cells/idiv (each sources it: here from [hsim::benchdir], so -benchdir
# copies stay whole; idiv's by [hovrat::root]). Namespace ::hbench::chk (absolute: sim.tcl
# sources bench scripts inside a proc). Pure Tcl.
#
# Checks only: no bench that computes a figure (mc.tcl, idiv's mc.tcl, ipath.tcl) sources
# this file, and nothing here is taken from the benches' helpers (common.tcl): a check
# shares no computation with the bench it checks beyond reading the bench's files.
#
# The bench's files (one Tcl list a line; the formats are in the bench's header):
#   chk::bench_dir ctx bench      -> the bench's output folder beside this check's own:
#                                    <bench>-<netlist> (the flow's layout: build/<cell>/
#                                    sim/<mode>/<bench>-<netlist>/ beside <check>-<netlist>/)
#   chk::lines_of f bench         -> hovrat::read_lines of f (list of {n line}, blank
#                                    lines skipped; a line that is not a Tcl list names
#                                    file and line); a missing file says to run bench first

#   chk::sample_lines f nwords form bench
#                                 -> samples.tcl: dict k -> the whole line; every line
#                                    nwords numbers (form: what a line holds, for the
#                                    error), no k twice, at least one sample
#   chk::read_dnl_inl f bench ?pside?
#                                 -> dnl_inl.tcl: dict max k -> {max|DNL| max|INL|}, pmax
#                                    k -> {..} (the P side's `p k ..` lines: only with pside
#                                    1, else such a line is an error), worst {k seed {255
#                                    DNL} {256 INL}}
#   chk::choose ctx bench         -> {ks seed_base}: the samples to re-run, N = the mode's
#                                    count in nchecked (ci 3, full 5): the bench's worst
#                                    sample (its detail worst_sample) first, then the first
#                                    not yet taken of 0, n-1, n/2, n/4, 3n/4, 1, 2, ...
#                                    (n = the bench's sample count)
# What ran (the check's own decks and logs):
#   chk::deck_sample run          -> {k seed} from the deck's setseed line and its echo
#                                    "@ sample k seed" (an error when none or they differ)
#   chk::clock run                -> seconds between the log's "@ clock start" and
#                                    "@ clock end" (ngspice's rusage lines)
# The DAC's codes (the array's switch gates; sources V<pin> on node <pin>, lower case):
#   chk::gate_state code vg       -> dict source -> level: vt<k> at vg for k <= code / 16,
#                                    vt<k>b its complement; vb<j> at vg for bit j of the
#                                    code's low nibble, vb<j>b its complement
#   chk::gates vg                 -> {gates nodes}: the {{GATES}} and {{GATENODES}} text of
#                                    the array's bias.sp at code 0, the nodes checked
#                                    against the array's gate pins (cells/usrc_array/
#                                    cell.tcl, pin order)
#   chk::code_lines codes vg pre post
#                                 -> the .control lines of a list of codes from the state
#                                    of code 0 (the deck's sources): per code `* code n`,
#                                    its alter lines, the lines pre, `echo "@ code n"`, the
#                                    lines post
#   chk::ucas_replica             -> the {{UCASBIAS}} text of the replica cascode bias:
#                                    ICAS (spec condition ucas_replica) into a diode-
#                                    connected sg13_hv_nmos W/L 1/4 um on node ucas
# Arithmetic:
#   chk::endpoint y               -> {DNL INL}: end-point DNL (255) and INL (256) of a
#                                    256-value output list
#   chk::absmax xs                -> the largest |x|

namespace eval ::hbench::chk {
    variable nchecked {ci 3 full 5}
}

proc ::hbench::chk::bench_dir {ctx bench} {
    return [file join [file dirname [dict get $ctx out]] $bench-[dict get $ctx kind]]
}

proc ::hbench::chk::lines_of {f bench} {
    if {![file readable $f]} { error "$f: missing (run bench $bench first)" }
    return [hovrat::read_lines $f]
}

proc ::hbench::chk::sample_lines {f nwords form bench} {
    set out {}
    foreach l [lines_of $f $bench] {
        lassign $l n line
        if {[llength $line] != $nwords} { error "$f:$n: a line is $form, got [llength $line] words" }
        foreach x $line { if {![string is double -strict $x]} { error "$f:$n: '$x' is not a number" } }
        if {[dict exists $out [lindex $line 0]]} { error "$f:$n: sample [lindex $line 0] twice" }
        dict set out [lindex $line 0] $line
    }
    if {![dict size $out]} { error "$f: no sample" }
    return $out
}

proc ::hbench::chk::read_dnl_inl {f bench {pside 0}} {
    set max {}; set pmax {}; set worst {}
    foreach l [lines_of $f $bench] {
        lassign $l n line
        if {[lindex $line 0] eq "worst"} {
            if {[llength $line] != 5 || [llength [lindex $line 3]] != 255 || [llength [lindex $line 4]] != 256} {
                error "$f:$n: the worst line is 'worst k seed {255 DNL} {256 INL}'"
            }
            set worst [lrange $line 1 end]
        } elseif {$pside && [lindex $line 0] eq "p" && [llength $line] == 4} {
            dict set pmax [lindex $line 1] [lrange $line 2 3]
        } elseif {[llength $line] == 3} {
            dict set max [lindex $line 0] [lrange $line 1 2]
        } else {
            error "$f:$n: a line is 'k max|DNL| max|INL|',[expr {$pside ? { 'p k max|DNL| max|INL|'} : {}}] or 'worst k seed {DNL} {INL}'"
        }
    }
    if {$worst eq ""} { error "$f: no worst line" }
    return [dict create max $max pmax $pmax worst $worst]
}

proc ::hbench::chk::choose {ctx bench} {
    variable nchecked
    set d [bench_dir $ctx $bench]
    set r [hovrat::read_result [file join $d result.tcl]]
    if {![dict exists $r detail worst_sample]} { error "$d/result.tcl: no worst_sample (a -sample run of $bench?)" }
    set n [dict get $r conditions samples]
    set want [dict get $nchecked [dict get $ctx mode]]
    set ks [list [dict get $r detail worst_sample]]
    set cand [list 0 [expr {$n - 1}] [expr {$n / 2}] [expr {$n / 4}] [expr {3 * $n / 4}]]
    for {set i 1} {$i < $n} {incr i} { lappend cand $i }
    foreach k $cand {
        if {[llength $ks] >= $want} break
        if {$k ni $ks} { lappend ks $k }
    }
    return [list $ks [dict get $r conditions seed_base]]
}

proc ::hbench::chk::deck_sample {run} {
    set f [file join [dict get $run dir] deck.sp]
    set s ""; set k ""; set n 0
    foreach line [split [hsim::readfile $f] \n] {
        incr n
        if {[regexp {^\s*setseed\s+(\S+)\s*$} $line -> s]} continue
        if {[regexp {^\s*echo\s+"@ sample (\d+) (\d+)"} $line -> k es]} {
            if {$s eq ""} { error "$f:$n: sample $k without a setseed before it" }
            if {$es != $s} { error "$f:$n: sample $k echoes seed $es, the deck's setseed is $s" }
        }
    }
    if {$k eq ""} { error "$f: no sample drawn" }
    return [list $k $s]
}

proc ::hbench::chk::clock {run} {
    set t {}; set at ""
    foreach line [split [hsim::readfile [dict get $run log]] \n] {
        if {[regexp {^@ clock (start|end)} $line -> at]} continue
        if {$at ne "" && [regexp {^Total elapsed time \(seconds\) = (\S+)} $line -> s]} { dict set t $at $s; set at "" }
    }
    if {![dict exists $t start] || ![dict exists $t end]} { error "[dict get $run log]: no clock (rusage after @ clock start/end)" }
    return [expr {[dict get $t end] - [dict get $t start]}]
}

proc ::hbench::chk::gate_state {code vg} {
    set st {}
    set u [expr {$code / 16}]
    set b [expr {$code % 16}]
    for {set k 1} {$k <= 15} {incr k} {
        set on [expr {$k <= $u}]
        dict set st vt$k [expr {$on ? $vg : 0}]
        dict set st vt${k}b [expr {$on ? 0 : $vg}]
    }
    for {set j 0} {$j < 4} {incr j} {
        set on [expr {($b >> $j) & 1}]
        dict set st vb$j [expr {$on ? $vg : 0}]
        dict set st vb${j}b [expr {$on ? 0 : $vg}]
    }
    return $st
}

proc ::hbench::chk::gates {vg} {
    set gl {}; set gn {}
    dict for {src v} [gate_state 0 $vg] {
        lappend gl "[string toupper $src] [string range $src 1 end] 0 dc $v"
        lappend gn [string range $src 1 end]
    }
    set pins [lmap p [dict get [hovrat::cell usrc_array] pins] { if {[regexp {^(T\d+B?|B\dB?)$} $p]} { string tolower $p } else continue }]
    if {$pins ne $gn} { error "cells/usrc_array/cell.tcl: gate pins {$pins}, the checks drive {$gn}" }
    return [list [join $gl \n] [join $gn { }]]
}

proc ::hbench::chk::code_lines {codes vg pre post} {
    set prev [gate_state 0 $vg]
    set out {}
    foreach n $codes {
        set st [gate_state $n $vg]
        lappend out "* code $n"
        dict for {src v} $st {
            if {[dict get $prev $src] != $v} { lappend out "alter $src dc=$v" }
        }
        set prev $st
        lappend out {*}$pre "echo \"@ code $n\"" {*}$post
    }
    return [join $out \n]
}

proc ::hbench::chk::ucas_replica {} {
    set icas [dict get [hovrat::spec_load] conditions ucas_replica]
    return "ICAS vdd ucas dc $icas\nXMBC ucas ucas 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1"
}

proc ::hbench::chk::endpoint {y} {
    set l [expr {([lindex $y 255] - [lindex $y 0]) / 255.0}]
    set d {}; set i {}
    set y0 [lindex $y 0]
    for {set n 0} {$n < 256} {incr n} {
        set yn [lindex $y $n]
        lappend i [expr {($yn - $y0) / $l - $n}]
        if {$n < 255} { lappend d [expr {([lindex $y [expr {$n + 1}]] - $yn) / $l - 1.0}] }
    }
    return [list $d $i]
}

proc ::hbench::chk::absmax {xs} {
    set m 0.0
    foreach x $xs { set m [expr {max($m, abs($x))}] }
    return $m
}
