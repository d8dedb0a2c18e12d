# mutlib.tcl: what the mutation proofs share (sourced by tests/test_mut_*.tcl).
#
#   mut::copy_benches name {file from to ...}
#       a copy of cells/<cell>/benches in build/tests/mut/<name>/benches with each
#       (regexp) mutation applied once to its file; an error when a pattern is not found
#       (the mutation would silently test nothing)
#   mut::sim args          runs tclsh flow/sim.tcl <cell> args -> {rc output}
#   mut::rereduce bench kind mode benchdir runsdir out
#       reduces the ngspice logs already in runsdir/run/ with the bench scripts of benchdir
#       (flow/sim.tcl -benchdir -runs): no simulation; returns the result dict, or an error
#   mut::simdir bench kind mode   the flow's own result folder of a bench
#   mut::mode argv script  the -mode ci|full argument of a proof script (default ci)
#   mut::failing checks    the names of the failing comparisons of a list of {name ok why}
#   mut::gate row si       the verdict (pass/fail) of spec row `row` on an SI value
#   mut::fig res name      a figure of a result, or an error naming the bench
#   mut::runbench bench netlist dir prefix
#       runs a bench of mut::cell on a planted netlist (schematic, mode mut::runmode) into
#       dir; the result, or "" after a FAIL check named <prefix><tag> (tag: dir's name)
#   mut::plant cell name what text ?users?
#       writes a planted netlist tests/cases/<cell>_<name>.sim.spice (plant_netlist of
#       testlib.tcl: what was changed and the other tests that use it, in its first lines)
#   mut::before_ends cell text lines   lines inserted before `.ends <cell>`; "" if none
#   mut::leak_cases name nl i want row nsw_side runbench agree prefix
#       a planted leak (nl, i A per off switch at OUTN) run through dc and dc_check: the
#       row's verdict want, side OUTN and the size on each, then the agreement; the pair
#       of results (dict dc .. dc_check ..) or "" when a run failed
#   mut::prove name bench muts base mode out agree
#       one mutation proof on both netlists: a copy of the benches with the mutations
#       muts (as copy_benches), the flow's runs of bench re-reduced by it, put in place of
#       bench in the control pair base (dict kind -> bench -> result) and judged by the
#       command prefix agree (pair dict -> list of {name ok why}): the proof passes when
#       some comparison fails. Returns a list of {mut_<name>_<kind> ok why}.
source [file join [file dirname [info script]] .. lib hovrat.tcl]

namespace eval mut {
    variable root [hovrat::root]
    variable runmode ci          ;# the mode planted netlists run in (mut::mode sets it)
    variable cell usrc_mini      ;# the cell whose benches the proofs mutate
}

proc mut::copy_benches {name mutations} {
    variable root; variable cell
    set src [file join $root cells $cell benches]
    set dst [file join [hovrat::build_dir] tests mut $name benches]
    file delete -force $dst
    file mkdir [file dirname $dst]
    file copy $src $dst
    foreach {f from to} $mutations {
        set p [file join $dst $f]
        set fh [open $p]; set t [read $fh]; close $fh
        set n [regsub -- $from $t $to t2]
        if {$n == 0} { error "mutation $name: pattern '$from' not found in $f" }
        hovrat::write_file $p $t2
    }
    return $dst
}

proc mut::sim {args} {
    variable root; variable cell
    set rc [catch {exec [info nameofexecutable] [file join $root flow sim.tcl] $cell {*}$args < /dev/null 2>@1} out opts]
    if {$rc == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 99 $out]
}

proc mut::simdir {bench kind mode} {
    variable cell
    return [file dirname [hovrat::result_path $cell $bench $kind $mode]]
}

proc mut::rereduce {bench kind mode benchdir runsdir out} {
    lassign [mut::sim $bench $kind $mode -benchdir $benchdir -runs $runsdir -out $out] rc msg
    if {$rc != 0} { error "re-reduction of $bench failed (exit $rc): [string range $msg 0 400]" }
    return [hovrat::read_result [file join $out result.tcl]]
}

proc mut::mode {argv script} {
    set mode ci
    foreach {k v} $argv {
        switch -- $k {
            -mode { set mode $v }
            default { puts stderr "usage: tclsh tests/$script ?-mode ci|full?"; exit 2 }
        }
    }
    if {$mode ni {ci full}} { puts stderr "mode must be ci or full"; exit 2 }
    variable runmode $mode
    return $mode
}

proc mut::failing {checks} {
    set f {}
    foreach c $checks { if {![lindex $c 1]} { lappend f [lindex $c 0] } }
    return $f
}

proc mut::prove {name bench muts base mode out agree} {
    if {[catch {mut::copy_benches $name $muts} bd]} { return [list [list mut_$name 0 $bd]] }
    set out_l {}
    foreach kind {schematic rc} {
        set tag mut_${name}_$kind
        if {![dict exists $base $kind]} { lappend out_l [list $tag 0 "no control pair for $kind"]; continue }
        if {[catch {mut::rereduce $bench $kind $mode $bd [mut::simdir $bench $kind $mode] \
                [file join $out $name $bench-$kind]} res]} {
            lappend out_l [list $tag 0 $res]
            continue
        }
        set pair [dict get $base $kind]
        dict set pair $bench $res
        if {[catch {mut::failing [{*}$agree $pair]} f]} { lappend out_l [list $tag 0 "agreement error: $f"]; continue }
        if {[llength $f]} { puts "  $name ($kind) caught by: $f" }
        lappend out_l [list $tag [expr {[llength $f] > 0}] "the agreement accepts the mutated $bench"]
    }
    return $out_l
}

proc mut::gate {row si} {
    variable spec_rows
    if {![info exists spec_rows]} { set spec_rows [dict get [hovrat::spec_load] rows] }
    return [dict get [hovrat::verdict [dict get $spec_rows $row] $si] verdict]
}

proc mut::fig {res name} {
    if {![dict exists $res figures $name]} { error "no figure $name in [dict get $res step]" }
    return [dict get $res figures $name]
}

proc mut::runbench {bench netlist dir prefix} {
    variable runmode
    lassign [mut::sim $bench schematic $runmode -netlist $netlist -out $dir] rc msg
    if {$rc != 0} {
        check $prefix[file tail $dir] 0 "exit $rc: [string range $msg 0 600]"
        return ""
    }
    return [hovrat::read_result [file join $dir result.tcl]]
}

proc mut::plant {cell name what text {users {}}} {
    variable root
    return [plant_netlist [file join $root tests cases ${cell}_$name.sim.spice] $cell $what $text $users]
}

proc mut::before_ends {cell text lines} {
    set t [regsub "\n\\.ends $cell" $text "\n[join $lines \n]\n.ends $cell"]
    return [expr {$t eq $text ? "" : $t}]
}

# The planted-leak case both cells' dc proofs run: check names <prefix><name>_<row>_<b>,
# <prefix><name>_side_<b>, <prefix><name>_size_<b>, then <prefix><name>_<agreement case>.
proc mut::leak_cases {name nl i want row runbench agree prefix} {
    set rr {}
    foreach b {dc dc_check} {
        # the caller's commands (its runbench is not mut::runbench)
        set res [uplevel 1 [list {*}$runbench $b $nl $b-$name]]
        if {$res eq ""} continue
        dict set rr $b $res
        set lk [fig $res i_leak_max]
        check $prefix${name}_${row}_$b {[gate $row $lk] eq $want} \
            "$b: i_leak_max $lk A with $i A planted per off switch gives [gate $row $lk], expected $want"
        check $prefix${name}_side_$b {[dict get $res where i_leak_max side] eq "OUTN"} \
            "$b: worst leak at side [dict get $res where i_leak_max side], planted at OUTN"
        check $prefix${name}_size_$b {abs($lk / $i - 1.0) < 0.01} \
            "$b: i_leak_max $lk A, planted $i A per off switch"
    }
    if {[dict size $rr] != 2} { return "" }
    foreach c [uplevel 1 [list {*}$agree [dict get $rr dc] [dict get $rr dc_check]]] {
        lassign $c cname ok why
        check $prefix${name}_$cname {$ok} $why
    }
    return $rr
}
