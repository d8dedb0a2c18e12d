# cells: each
# test_repro.tcl: results and datasheets are reproducible: the same runs give
# byte-identical figures, worst-case conditions, Monte Carlo samples and datasheet.
#   tclsh tests/test_repro.tcl          the short form (make test): every bench of the run's
#                                       cells reduced again from the flow's own ngspice runs
#   tclsh tests/test_repro.tcl -full    (make repro) every bench simulated again
# Copies the sign-off results of the flow's own tree (layouts, DRC, LVS, geometry, netlists
# and the R+C extraction) into build/tests/repro/; the extraction is copied, not re-run (its
# own repeatability, Magic run staged, is tests/test_extract_repeat.tcl's). The short form
# reduces every bench again there from the flow's runs (flow/sim.tcl -runs), a bench after
# the benches it reads; that a sample re-run alone by its seed repeats its draw is checked
# by tests/test_benches.tcl and test_mut_*. Every bench's figures and where-dicts (and
# the Monte Carlo samples file) must be byte-identical to the flow's own, then the plots
# and datasheets of both trees are written and compared byte for byte. The datasheet holds
# no time, date or path; ties between worst-case conditions are broken in a fixed order
# (flow/sim.tcl hsim::worst), so any difference is a reproducibility fault, named by its
# first line.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
cd $root

# ties: hsim::worst keeps the first condition among values equal within noise
set ::hsim_noauto 1
source [file join $root flow sim.tcl]
set acc {}
hsim::worst acc f 1.0 first max
hsim::worst acc f [expr {1.0 + 1e-12}] second max
check tie_keeps_first {[lindex [dict get $acc f] 1] eq "first"} "kept [dict get $acc f]"
hsim::worst acc f 1.001 third max
check worse_replaces {[lindex [dict get $acc f] 1] eq "third"} "kept [dict get $acc f]"
set acc {}
hsim::worst acc g 2.0e-13 first max 1e-6
hsim::worst acc g 3.0e-13 second max 1e-6
check tie_within_res_keeps_first {[lindex [dict get $acc g] 1] eq "first"} "kept [dict get $acc g]"
hsim::worst acc g 5.0e-6 third max 1e-6
check beyond_res_replaces {[lindex [dict get $acc g] 1] eq "third"} "kept [dict get $acc g]"
set acc {}
hsim::worst acc h 1.0 first min
hsim::worst acc h [expr {1.0 - 1e-12}] second min
hsim::worst acc h 0.9 third min
check min_ties_and_replaces {[lindex [dict get $acc h] 1] eq "third"} "kept [dict get $acc h]"
set main [hovrat::build_dir]
set rep [file join $main tests repro]
file delete -force $rep
set cells [hovrat::run_cells]
# the run's cells, and the netlists and extractions of the cells their benches include
# (cell.tcl uses), so the second run extracts nothing
set copy {}
foreach cell $cells {
    dict lappend copy $cell netlist layout/ok drc/ok lvs/ok geom/ok extract
    set decl [hovrat::cell $cell]
    if {[dict exists $decl uses]} {
        foreach o [concat {*}[dict values [dict get $decl uses]]] { dict lappend copy $o netlist layout/ok extract }
    }
}
dict for {cell ds} $copy {
    file mkdir [file join $rep $cell]
    foreach d [lsort -unique $ds] {
        set src [file join $main $cell $d]
        if {![file isdirectory $src]} { check repro_setup 0 "no $src (run make test first)"; done }
        file mkdir [file dirname [file join $rep $cell $d]]
        exec cp -a $src [file join $rep $cell $d]
    }
}
proc readf {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
if {"-full" in $argv} {
    set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
    set rc [catch {exec make -s -C $root BUILD=$rep MODE=ci CELL=$cells -j$jobs flow < /dev/null 2>@1} out]
    check repro_flow_ran {$rc == 0} [string range $out end-600 end]
} else {
    foreach cell $cells {
        set runs [exec tclsh [file join $root flow cellinfo.tcl] $cell benchruns]
        set deps {}
        foreach d [exec tclsh [file join $root flow cellinfo.tcl] $cell benchdeps] {
            lassign [split $d :] a b
            dict lappend deps $a $b
        }
        set done {}
        while {[llength $done] < [llength $runs]} {
            set before [llength $done]
            foreach run $runs {
                if {$run in $done} continue
                if {[dict exists $deps $run] && [llength [lmap b [dict get $deps $run] { if {$b in $done} continue; set b }]]} continue
                regexp {^(.+)-(schematic|rc)$} $run -> bench nl
                set r [run_tcl [list env HOVRAT_BUILD=$rep] flow/sim.tcl $cell $bench $nl ci \
                    -runs [file join $main $cell sim ci $run] -out [file join $rep $cell sim ci $run]]
                check repro_reduced:$cell:$run {[dict get $r rc] <= 1} [string range [dict get $r out] end-400 end]
                lappend done $run
            }
            if {[llength $done] == $before} { check repro_order:$cell 0 "the benches read one another in a cycle: $deps"; break }
        }
    }
}
set texts {}
foreach cell $cells {
    # every bench run the flow made (cell.tcl), and each Monte Carlo condition's own
    # result (<label>/<bench>-<netlist>/, named by the bench's result)
    set sd [file join $main $cell sim ci]
    set fs {}
    foreach run [exec tclsh [file join $root flow cellinfo.tcl] $cell benchruns] {
        set f [file join $sd $run result.tcl]
        lappend fs $f
        if {[file exists $f] && ![catch {hovrat::read_result $f} r] && [dict exists $r detail mc_conditions]} {
            foreach q [dict get $r detail mc_conditions] {
                set d [dict get $q dir]
                lappend fs [file join $sd [file tail [file dirname $d]] [file tail $d] result.tcl]
            }
        }
    }
    foreach f $fs {
        if {![file exists $f]} { check repeat:$cell:$f 0 "the flow wrote no $f"; continue }
        set run [string range [file dirname $f] [string length $sd]+1 end]
        set g [file join $rep $cell sim ci $run result.tcl]
        if {![file exists $g]} { check repeat:$cell:$run 0 "the second run wrote no $g"; continue }
        set r1 [hovrat::read_result $f]; set r2 [hovrat::read_result $g]
        check repeat_figures:$cell:$run {[dict get $r1 figures] eq [dict get $r2 figures]} \
            "{[dict get $r2 figures]} vs the flow's {[dict get $r1 figures]}"
        check repeat_where:$cell:$run {[dict get $r1 where] eq [dict get $r2 where]} \
            "{[dict get $r2 where]} vs the flow's {[dict get $r1 where]}"
        set s1 [file join [file dirname $f] samples.tcl]
        if {[file exists $s1]} {
            set s2 [file join [file dirname $g] samples.tcl]
            check repeat_samples:$cell:$run {[file exists $s2] && [readf $s1] eq [readf $s2]} "samples.tcl differs"
        }
    }
    # each tree's plots and datasheet at the same place in the tree (as make test writes
    # them), so their links to the plots read alike
    set a [file join $main $cell datasheet.ci.md]
    set b [file join $rep $cell datasheet.ci.md]
    foreach tree [list $main $rep] {
        set r [run_tcl [list env HOVRAT_BUILD=$tree] flow/plot.tcl ci $cell [file join $tree $cell datasheet.ci]]
        check repro_plots_drawn:$cell:[expr {$tree eq $main ? "main" : "repro"}] {[dict get $r rc] == 0} [dict get $r out]
    }
    set r1 [run_tcl [list env HOVRAT_BUILD=$main] flow/report.tcl datasheet ci $cell $a]
    set r2 [run_tcl [list env HOVRAT_BUILD=$rep] flow/report.tcl datasheet ci $cell $b]
    check repro_datasheets_written:$cell {[dict get $r1 rc] == 0 && [dict get $r2 rc] == 0} "[dict get $r1 out] [dict get $r2 out]"
    foreach png [lsort [glob -nocomplain -directory [file join $main $cell datasheet.ci] *.png]] {
        set q [file join $rep $cell datasheet.ci [file tail $png]]
        check "plot_byte_identical:$cell:[file tail $png]" {[file exists $q] && [readf $png] eq [readf $q]} "$q differs"
    }
    set ta [readf $a]; set tb [readf $b]
    set first ""
    foreach la [split $ta \n] lb [split $tb \n] {
        if {$la ne $lb} { set first "main: $la | repro: $lb"; break }
    }
    check datasheet_byte_identical:$cell {$ta eq $tb} $first
    dict set texts $cell $ta
}
# nothing in it that changes from run to run by itself: no time, no date, no path of
# this machine (the checkout, the build folder, the kit)
set bad {}
foreach line [split [join [dict values $texts] \n] \n] {
    if {[regexp -nocase {seconds|\m20[0-9][0-9]-[0-9][0-9]-} $line]} { lappend bad $line }
    foreach p [list $root $main $::env(PDK_ROOT)] {
        if {$p ne "" && [string first $p $line] >= 0} { lappend bad $line }
    }
}
# a row with a stated resolution prints below it as "< res" (its noise never shows): row
# usrc_ab_sys, whose figure is noise, when its cell is in the run
set abrow [dict get [hovrat::spec_load] rows usrc_ab_sys]
if {[dict exists $texts [dict get $abrow cell]]} {
    set abline [lindex [regexp -inline -line {^\| usrc_ab_sys .*$} [dict get $texts [dict get $abrow cell]]] 0]
    check datasheet_res_rounding {[string match "*< [dict get $abrow res] %*" $abline]} $abline
}
check datasheet_no_times_or_paths {![llength $bad]} [lindex $bad 0]
done
