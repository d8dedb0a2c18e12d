# cells: none
# test_rc_corners.tcl: the RC corners of the post-layout runs, on made-up inputs (no flow
# result needed; tests/test_consistency.tcl holds the flow's own results against the spec):
#  - hovrat::rc_corner_of: the RC corner of a job from its bench's set and deck sections;
#  - consist::rc_pairs: the pairs that ran against the spec's; for each kind of pair
#    (device corner, resistor corner, Monte Carlo) one run alone at a wrong RC corner
#    fails, the spec's pairs pass;
#  - hsim::rc_jobs: a job list mapped to the netlists of its RC corners (this cell's and a
#    used cell's); a missing corner netlist is an error, upstream when the extraction failed;
#  - hsim::rc_runs: the RC corner read back from the netlists a deck included; a deck with
#    two RC corners, or none named, is an error naming the deck;
#  - ext::rc_moved: an RC corner whose total R or C did not move from nom the way its name
#    says fails the extraction, one that moved by the least amount passes;
#  - ext::kit_rc_corners: an RC corner the kit's extraction tech lacks is bad input.
#   tclsh tests/test_rc_corners.tcl
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
source [file join $root tests consist.tcl]
set ::hsim_noauto 1
source [file join $root flow sim.tcl]
source [file join $root flow extract.tcl]

set want [hovrat::spec_conditions ci]
set pairs [dict get $want rc_pairs]
set rpairs [dict get $want rc_res_pairs]
set mcrc [dict get $want mc_rc_corner]
# an RC corner other than the given one
proc other {rc} { return [expr {$rc eq "hrhc" ? "lrlc" : "hrhc"}] }

# ---- rc_corner_of
foreach c [dict get $want corners] {
    check "rc_corner_of:mos_$c" {[hovrat::rc_corner_of $want corners [list mos_$c]] eq [dict get $pairs $c]} ""
}
foreach c [dict get $want res_corners] {
    check "rc_corner_of:res_$c" {[hovrat::rc_corner_of $want corners [list res_$c]] eq [dict get $rpairs $c]} ""
}
check rc_corner_of:mixed_takes_mos {[hovrat::rc_corner_of $want corners {mos_ss res_bcs}] eq [dict get $pairs ss]} ""
check rc_corner_of:mismatch {[hovrat::rc_corner_of $want corners {mos_tt_mismatch}] eq $mcrc} ""
check rc_corner_of:mc_set {[hovrat::rc_corner_of $want mc {mos_ss}] eq $mcrc} ""
check rc_corner_of:no_section {[catch {hovrat::rc_corner_of $want corners {}}]} ""

# ---- consist::rc_pairs: made-up results of a corner bench (MOS), a resistor bench and
# a Monte Carlo bench, each with the spec's pairs, then one run alone moved off its pair
proc result_of {runs} { return [dict create rc_runs $runs] }
set mosruns {}
foreach c [dict get $want corners] {
    dict set mosruns $c [dict create corner $c sections [list mos_$c] rc [dict get $pairs $c] files {}]
}
set resruns {}
foreach c [dict get $want res_corners] {
    dict set resruns $c [dict create corner $c sections [list res_$c] rc [dict get $rpairs $c] files {}]
}
set mcruns [dict create k0-19 [dict create corner tt sections {mos_tt_mismatch} rc $mcrc files {}] \
    k20-39 [dict create corner tt sections {mos_tt_mismatch} rc $mcrc files {}]]
set decl [dict create runs [dict create dcr {set corners models res} mcr {set mc models {mos res}}]]
set cases [list dc $mosruns dcr $resruns mc $mcruns mcr [dict create nom [dict create corner tt sections {mos_tt res_typ} rc $mcrc files {}]]]
foreach {bench runs} $cases {
    set bad [consist::rc_pairs $bench [result_of $runs] $want $decl]
    check "rc_pairs_spec_passes:$bench" {![llength $bad]} [join $bad {; }]
    dict for {job r} $runs {
        set moved $runs
        dict set moved $job rc [other [dict get $r rc]]
        set bad [consist::rc_pairs $bench [result_of $moved] $want $decl]
        check "rc_pairs_planted_wrong:$bench:$job" {[llength $bad] == 1 && [string match "*run $job *" [lindex $bad 0]]} \
            "run $job alone at [dict get $moved $job rc]: [join $bad {; }]"
    }
}
check rc_pairs_no_record_fails {[llength [consist::rc_pairs dc [dict create] $want $decl]] == 1} ""

# ---- hsim::rc_jobs and hsim::rc_runs on made-up netlists in a build folder of their own
set B [file join [hovrat::build_dir] tests rc_corners]
file delete -force $B
set keepbuild [expr {[info exists ::env(HOVRAT_BUILD)] ? $::env(HOVRAT_BUILD) : ""}]
set ::env(HOVRAT_BUILD) $B
foreach c {cella cellb} {
    foreach rc {nom hrhc} {
        hovrat::write_file [hovrat::rc_netlist [file join $B $c extract] $c $rc] \
            "* $c post-layout netlist (R+C) from Magic\n* rc_corner $rc: Magic extract style [hovrat::rc_style $rc]\n.subckt $c A\n.ends\n"
    }
}
set nom_a [file normalize [hsim::std_netlist rc cella]]
set nom_b [file normalize [hsim::std_netlist rc cellb]]
proc deck {sec} {
    global nom_a nom_b
    return ".lib /kit/cornerMOShv.lib $sec\n.include $nom_b\n.include $nom_a\n* $nom_a in a comment stays\n.end\n"
}
set ctx [dict create cell cella bench dc netlist $nom_a uses [dict create cellb $nom_b] cond $want \
    runs [dict create set corners models mos supply 1]]
set jobs {}
foreach c [dict get $want corners] { lappend jobs [dict create name $c deck [deck mos_$c]] }
set got [hsim::rc_jobs $ctx $jobs]
foreach j $got {
    set c [dict get $j name]
    set rc [dict get $pairs $c]
    set wa [file normalize [hovrat::rc_netlist [file join $B cella extract] cella $rc]]
    set wb [file normalize [hovrat::rc_netlist [file join $B cellb extract] cellb $rc]]
    set d [dict get $j deck]
    check "rc_jobs_netlists:$c" {[string first ".include $wa\n" $d] >= 0 && [string first ".include $wb\n" $d] >= 0
        && [string first "* $nom_a in a comment stays" $d] >= 0} $d
}
# the runs as they would have run: deck.sp in run folders; read back
set runs {}
foreach j $got {
    set dir [file join $B run [dict get $j name]]
    hovrat::write_file [file join $dir deck.sp] [dict get $j deck]
    dict set runs [dict get $j name] [dict create dir $dir]
}
set rr [hsim::rc_runs $runs]
foreach c [dict get $want corners] {
    check "rc_runs_read_back:$c" {[dict get $rr $c rc] eq [dict get $pairs $c] && [dict get $rr $c corner] eq $c} [dict get $rr $c]
}
check rc_runs_pass_consist {![llength [consist::rc_pairs dc [dict create rc_runs $rr] $want]]} ""
# a deck that mixes two RC corners, and one whose netlist names none
set dir [file join $B run mixed]
hovrat::write_file [file join $dir deck.sp] ".lib /kit/cornerMOShv.lib mos_ss\n.include $nom_a\n.include [hovrat::rc_netlist [file join $B cellb extract] cellb hrhc]\n"
set rc [catch {hsim::rc_runs [dict create mixed [dict create dir $dir]]} msg]
check rc_runs_mixed_fails {$rc && [string match "*deck.sp*{nom hrhc}*" $msg]} $msg
set plain [hovrat::write_file [file join $B plain.spice] ".subckt cella A\n.ends\n"]
hovrat::write_file [file join $dir deck.sp] ".lib /kit/cornerMOShv.lib mos_ss\n.include $plain\n"
set rc [catch {hsim::rc_runs [dict create mixed [dict create dir $dir]]} msg]
check rc_runs_unnamed_fails {$rc && [string match "*deck.sp*{}*" $msg]} $msg
# a missing corner netlist: an error naming it; upstream when the extraction gate failed
file delete [hovrat::rc_netlist [file join $B cellb extract] cellb hrhc]
set rc [catch {hsim::rc_jobs $ctx $jobs} msg]
check rc_jobs_missing_corner {$rc && [string match "*cellb.rc_hrhc.spice*" $msg] && ![string match upstream:* $msg]} $msg
hovrat::write_result [file join $B cellb extract result.tcl] [dict create step extract verdict fail detail {error planted}]
set rc [catch {hsim::rc_jobs $ctx $jobs} msg]
check rc_jobs_missing_upstream {$rc && [string match upstream:* $msg]} $msg
if {$keepbuild eq ""} { unset ::env(HOVRAT_BUILD) } else { set ::env(HOVRAT_BUILD) $keepbuild }

# ---- ext::rc_moved: each term alone at nom's value fails, one step past it passes
set fig [dict create r_total 1000.0 ccap_total 1e-12]
foreach {rc rdir cdir} {hrhc 1 1 lrlc -1 -1 hrlc 1 -1 lrhc -1 1} {
    set ok [dict merge $fig [dict create r_total_$rc [expr {1000.0 * (1 + $rdir * 1e-6)}] ccap_total_$rc [expr {1e-12 * (1 + $cdir * 1e-6)}]]]
    check "rc_moved_inside:$rc" {![llength [ext::rc_moved $rc $ok]]} [ext::rc_moved $rc $ok]
    foreach key {r_total ccap_total} {
        set past [dict replace $ok ${key}_$rc [dict get $fig $key]]
        set m [ext::rc_moved $rc $past]
        check "rc_moved_planted_equal:$rc:$key" {[llength $m] == 1 && [lindex $m 0 1] eq $key} $m
        set d [expr {$key eq "r_total" ? $rdir : $cdir}]
        set past [dict replace $ok ${key}_$rc [expr {[dict get $fig $key] * (1 - $d * 1e-6)}]]
        set m [ext::rc_moved $rc $past]
        check "rc_moved_planted_wrong_way:$rc:$key" {[llength $m] == 1 && [lindex $m 0 1] eq $key} $m
    }
}

# ---- ext::kit_rc_corners against the kit's extraction tech
if {[catch {hovrat::kitdir} kit]} {
    check kit_rc_corners 0 $kit
} else {
    check kit_rc_corners_known {![catch {ext::kit_rc_corners $kit $hovrat::rc_corners}]} ""
    set rc [catch {ext::kit_rc_corners $kit {nom nokit}} msg]
    check kit_rc_corners_unknown {$rc && [string match "bad input: RC corner nokit*ihp-sg13g2-extract.tech*" $msg]} $msg
    check kit_rc_corners_lvs_is_none {[catch {ext::kit_rc_corners $kit {lvs}}]} ""
}
done
