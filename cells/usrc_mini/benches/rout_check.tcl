# Check rout_check: output resistance by another route (AC small signal at 1 kHz instead
# of a DC central difference), at every condition; and comp_check: at the condition
# where bench rout reported comp_max, operating points 20 mV below and above comp_max
# must fall below and above the comp_drop threshold (spec/spec.tcl) (figure comp_bracket 1, else 0).
# Decks: rout_check.sp (one process per corner), comp_check.sp (one process).
# Reads bench rout's result from the sibling folder rout-<netlist>/ of the output folder.

namespace eval usrc_bench::rout_check {
    variable delta 0.020
}

proc usrc_bench::rout_check::rout_result {ctx} {
    set f [file join [file dirname [dict get $ctx out]] rout-[dict get $ctx kind] result.tcl]
    if {![file exists $f]} {
        error "$f: no result of bench rout (run 'tclsh flow/sim.tcl rout [dict get $ctx kind] [dict get $ctx mode]' first)"
    }
    set r [hovrat::read_result $f]
    set nl [dict get $r netlist_file]
    if {[file normalize $nl] ne [dict get $ctx netlist]} {
        error "$f: bench rout ran on $nl, this check on [dict get $ctx netlist]"
    }
    return [list $f $r]
}

proc usrc_bench::rout_check::jobs {ctx} {
    variable delta
    set vref [dict get $ctx cond comp_vref]
    lassign [rout_result $ctx] f r
    set comp [dict get $r figures comp_max]
    set w [dict get $r where comp_max]
    set jobs {}
    foreach c [dict get $ctx cond corners] {
        lappend jobs [dict create name $c deck [usrc_sim::deck $ctx rout_check.sp [dict create CORNER $c]]]
    }
    set map [dict create CORNER [dict get $w corner] TEMP [dict get $w temp] VDD [dict get $w vdd] \
        VREF $vref VBELOW [format %.9g [expr {$comp - $delta}]] \
        VABOVE [format %.9g [expr {$comp + $delta}]]]
    lappend jobs [dict create name comp deck [usrc_sim::deck $ctx comp_check.sp $map]]
    return $jobs
}

proc usrc_bench::rout_check::reduce {ctx runs} {
    variable delta
    set tol [dict get $ctx cond comp_drop]
    set cond [dict get $ctx cond]
    set acc {}
    set table {}
    foreach c [dict get $cond corners] {
        set run [dict get $runs $c]
        usrc_sim::rec $run end {}
        foreach t [dict get $cond temps] {
            foreach v [dict get $cond supplies] {
                set y [dict get [usrc_sim::rec $run "$c $t $v ac" yac] yac]
                set rout [expr {$y > 0 ? 1.0 / $y : Inf}]
                usrc_sim::worst acc rout_min $rout [list corner $c temp $t vdd $v state S1] min
                lappend table [list $c $t $v $rout]
            }
        }
    }
    lassign [rout_result $ctx] f r
    set comp [dict get $r figures comp_max]
    set run [dict get $runs comp]
    usrc_sim::rec $run end {}
    set iref [dict get [usrc_sim::rec $run ref ip] ip]
    set ibelow [dict get [usrc_sim::rec $run below ip] ip]
    set iabove [dict get [usrc_sim::rec $run above ip] ip]
    set thr [expr {(1.0 - $tol) * $iref}]
    set bracket [expr {($ibelow < $thr && $iabove >= $thr) ? 1 : 0}]
    set cw [dict get $r where comp_max]
    return [dict create \
        conditions [dict create corners [dict get $cond corners] temps [dict get $cond temps] \
            supplies [dict get $cond supplies] seed_base {} samples 0] \
        figures [dict create rout_min [lindex [dict get $acc rout_min] 0] comp_bracket $bracket] \
        where [dict create rout_min [lindex [dict get $acc rout_min] 1] comp_bracket $cw] \
        detail [dict create columns {corner temp vdd rout_ac} table $table \
            comp_check [dict create comp_max $comp from $f i_ref165 $iref threshold $thr \
                v_below [expr {$comp - $delta}] i_below $ibelow \
                v_above [expr {$comp + $delta}] i_above $iabove]]]
}
