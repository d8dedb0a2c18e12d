# report.tcl: the unmet list (rows and items), the gates of the built cells, the datasheet, the release check.
#
#   tclsh flow/report.tcl unmet     <ci|full>            (rows of cells left out of the run,
#                                                        $HOVRAT_CELLS, are marked so)
#   tclsh flow/report.tcl gates     <ci|full> ?cell?     exit 1 when a binding row of a built
#                                                        cell (the run's cells by default:
#                                                        $HOVRAT_CELLS, else all) misses
#   tclsh flow/report.tcl datasheet <ci|full> <cell> <out.md>
#   tclsh flow/report.tcl times     <ci|full> <cell> <out.md>   flow step times (a record)
#   tclsh flow/report.tcl release   <ci|full>            exit 1, naming every blocker, while the
#                                                        unmet list holds a row (a built cell's
#                                                        missed gate is one) or an item of kind
#                                                        release (spec/spec.tcl section items)
#
# HOVRAT_SPEC overrides the spec table (tests use it for altered tables). The datasheet
# holds only what the seeds and the table determine (no times, no dates), so the same
# seed gives a byte-identical file; step times go to the separate `times` report.
# The datasheet also holds the sections a cell adds (cells/<cell>/datasheet_notes.tcl, proc
# cell_notes) and links the plots it declares as flow/plot.tcl recorded them (plots_part).

source [file join [file dirname [info script]] .. lib hovrat.tcl]

proc spec_path {} { return [hovrat::spec_file] }

# A value of a row as the datasheet prints it: 5 significant digits, or, for a row that
# states its resolution (res: the numerical noise floor, in the row's unit), rounded to it
# and "< res" below it, so that noise never changes the file.
proc fmtnum {row v {digits 5}} {
    if {[dict exists $row res]} {
        set r [dict get $row res]
        if {abs($v) < $r} { return "< $r" }
        set v [expr {round($v / $r) * $r}]
    }
    return [format %.${digits}g $v]
}

proc fmtv {m row} {
    if {[dict get $m state] ne "measured"} { return "-" }
    return "[fmtnum $row [dict get $m value]] [dict get $row unit]"
}

proc fmtmargin {m row} {
    if {[dict get $m state] ne "measured"} { return "-" }
    return [fmtnum $row [dict get $m margin] 4]
}

# The conditions of a figure's worst case; for a post-layout figure also the RC corner its
# run took (hovrat::row_measure rc_corner, from the result's rc_runs).
proc where_text {m} {
    if {[dict get $m state] ne "measured"} { return "" }
    set parts {}
    dict for {k v} [dict get $m where] { lappend parts "$k $v" }
    if {[dict exists $m rc_corner] && [llength [dict get $m rc_corner]]} { lappend parts "RC [join [dict get $m rc_corner] /]" }
    if {![llength $parts]} { return "" }
    return " ([join $parts {, }])"
}

# The cell's own datasheet sections: cells/<cell>/datasheet_notes.tcl, when the cell has
# one, defines proc <cell>::datasheet_notes {ctx} (ctx: cell, mode, sizing) returning
# markdown lines (its sections, each starting with a "## " heading); they follow the
# sizing table. Figures there come from the sizing dict or result files, never a clock.
proc cell_notes {mode cell sz} {
    set f [file join [hovrat::root] cells $cell datasheet_notes.tcl]
    if {![file exists $f]} { return {} }
    if {[info commands ::${cell}::datasheet_notes] eq ""} { uplevel #0 [list source $f] }
    if {[info commands ::${cell}::datasheet_notes] eq ""} { error "$f: defines no proc ${cell}::datasheet_notes" }
    if {[catch {::${cell}::datasheet_notes [dict create cell $cell mode $mode sizing $sz]} lines]} {
        error "$f: $lines"
    }
    return [concat [list ""] $lines]
}

# A path relative to a folder (both made absolute): the datasheet's links.
proc relpath {dir path} {
    set a [file split [file normalize $dir]]
    set b [file split [file normalize $path]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $a] - $i}] ..]
    return [join [concat $up [lrange $b $i end]] /]
}

# The plots a cell declares (cell.tcl key plots), as the plot step (flow/plot.tcl) of this
# mode recorded them in build/<cell>/plots/<mode>/<name>/result.tcl: a drawn plot is
# linked relative to the datasheet (out), a skipped one named with its reason. Nothing
# for a cell without plots.
proc plots_part {mode cell out} {
    set d [hovrat::cell $cell]
    if {![dict exists $d plots] || ![llength [dict get $d plots]]} { return {} }
    set L [list "" "## Plots (flow/plot.tcl, cells/$cell/plots/; mode $mode)" ""]
    foreach name [dict get $d plots] {
        set f [file join [hovrat::build_dir] $cell plots $mode $name result.tcl]
        if {![file exists $f]} {
            lappend L "- $name: not drawn (the plot step has not run in mode $mode)" ""
            continue
        }
        set r [hovrat::read_result $f]
        set png [expr {[dict exists $r detail png] ? [dict get $r detail png] : ""}]
        if {[dict get $r state] eq "drawn" && [file exists $png]} {
            lappend L "!\[$name\]([relpath [file dirname $out] $png])" "" \
                "[dict get $r detail caption]." ""
        } elseif {[dict get $r state] eq "skipped"} {
            lappend L "- $name: not drawn: [dict get $r detail reason]" ""
        } else {
            lappend L "- $name: not drawn (its PNG is missing: run the plot step again)" ""
        }
    }
    return [lrange $L 0 end-1]
}

proc datasheet {mode cell out} {
    set s [hovrat::spec_load [spec_path]]
    set status [hovrat::spec_status $mode [spec_path]]
    set L {}
    lappend L "# $cell datasheet" ""
    lappend L "Generated by `make` (flow/report.tcl datasheet) from spec/spec.tcl and the results of"
    lappend L "this run (mode `$mode`); do not edit by hand. Hand analysis and sizing:"
    lappend L "cells/$cell/sizing.tcl. Values are SI figures converted to the row's unit; margin is"
    lappend L "positive inside the limit. `specified` is the specification's figure, printed beside the limit."
    lappend L "A post-layout value names the RC corner (Magic extraction style) its worst case ran on;"
    lappend L "the pairs of RC and device corners are the spec's conditions rc_pairs, rc_res_pairs and"
    lappend L "mc_rc_corner."
    lappend L ""
    lappend L "| row | kind | condition | schematic | post-layout (R+C) | limit | margin (sch / rc) | verdict | specified |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    foreach item $status {
        lassign $item id row meas
        if {[dict get $row cell] ne $cell} continue
        set unit [dict get $row unit]
        set lim "[expr {[dict get $row side] eq {min} ? {>=} : {<=}}] [dict get $row limit] $unit"
        set cols {}
        set margins {}
        set verdict [expr {[hovrat::row_met $meas] ? "pass" : "FAIL"}]
        if {[dict get $row kind] eq "stretch"} { set verdict "(stretch) $verdict" }
        if {[dict exists $meas layout]} {
            set m [dict get $meas layout]
            set sch "[fmtv $m $row] (layout)"
            set rc "[fmtv $m $row] (layout)"
            set margins [fmtmargin $m $row]
        } else {
            array unset v; array unset mg
            foreach nl {schematic rc} {
                if {![dict exists $meas $nl]} { set v($nl) "n/a"; set mg($nl) "-"; continue }
                set m [dict get $meas $nl]
                set v($nl) "[fmtv $m $row][where_text $m]"
                set mg($nl) [fmtmargin $m $row]
            }
            set sch $v(schematic); set rc $v(rc)
            set margins "$mg(schematic) / $mg(rc)"
        }
        set cells [list $id [dict get $row kind] [dict get $row cond] $sch $rc $lim $margins \
            $verdict [dict get $row specified]]
        lappend L "| [join [lmap x $cells {string map {| \\|} $x}] { | }] |"
    }
    set szf [file join [hovrat::root] cells $cell sizing.tcl]
    if {[file exists $szf]} {
        source $szf
        set sz [${cell}::sizing [hovrat::kitdir]]
        lappend L "" "## Sizing (from the hand analysis)" ""
        lappend L "| quantity | value |" "|---|---|"
        # the Monte Carlo sigma the cell's budget is on: the unit pair's, or the figure its
        # sizing names (key hand_sigma: the divider's ratio error)
        set sigwhat pair
        if {[dict exists $sz hand_sigma figure]} { set sigwhat [string map {_ " "} [dict get $sz hand_sigma figure]] }
        foreach {k what} {w_s "array half W (um)" l_s "array half L (um)" w_c "cascode W (um)"
                          l_c "cascode L (um)" w_sw "switch W (um)" l_sw "switch L (um)"
                          Vov "design overdrive (V)" A_VT "kit A_VT (V um)" A_beta "kit A_beta (um)"
                          sigpair_max "@ budget" sigpair_pred "@ predicted"
                          w_r "divider unit W (um)" l_r "divider unit L (um)" R_u "divider unit R typ (ohm)"} {
            set what [string map [list @ [expr {$sigwhat eq "pair" ? "pair sigma" : $sigwhat}]] $what]
            if {[dict exists $sz $k]} { lappend L "| $what | [format %.4g [dict get $sz $k]] |" }
        }
    }
    if {![info exists sz]} { set sz {} }
    lappend L {*}[cell_notes $mode $cell $sz]
    lappend L {*}[plots_part $mode $cell $out]
    lappend L "" "## Conditions of this run (spec table, mode $mode)" ""
    set c [hovrat::spec_conditions $mode [spec_path]]
    dict for {k val} $c { lappend L "- $k: $val" }
    lappend L "" "## Conditions the benches ran (read back from ngspice: model section of the deck," \
        "sensor temperature, supply; I_REF and v_sum of the deck; other: what the bench read back" \
        "besides)" ""
    lappend L "| bench | netlist | sections | temps (C) | supplies (V) | I_REF (A) | v_sum (V) | samples | other |" \
        "|---|---|---|---|---|---|---|---|---|"
    set decl [hovrat::cell $cell]
    set std {corners sections temps supplies i_ref v_sum samples seed_base}
    dict for {b nls} [dict get $decl bench_netlists] {
        foreach nl $nls {
            set f [hovrat::result_path $cell $b $nl $mode]
            if {![file exists $f] || [catch {hovrat::read_result $f} r] || ![dict exists $r conditions]} continue
            set rc [dict get $r conditions]
            set cols [list [dict get $r step] [dict get $r netlist]]
            foreach k {sections temps supplies i_ref v_sum samples} {
                lappend cols [expr {[dict exists $rc $k] ? [dict get $rc $k] : "-"}]
            }
            set other {}
            dict for {k kv} $rc { if {$k ni $std && $kv ne ""} { lappend other "$k {$kv}" } }
            lappend cols [expr {[llength $other] ? [join $other {, }] : "-"}]
            lappend L "| [join $cols { | }] |"
        }
    }
    lappend L {*}[mc_part $mode $cell $s]
    lappend L ""
    hovrat::write_file $out [join $L \n]
}

# Each Monte Carlo condition's own figures of the rows gated on a Monte Carlo bench
# (flow/sim.tcl: one result per condition; the row's value above is the worst of them,
# named there by mc_condition), in the row's unit.
proc mc_part {mode cell s} {
    set L {}
    foreach id [dict get $s order] {
        set row [dict get $s rows $id]
        if {[dict get $row cell] ne $cell || [dict get $row bench] eq "-"} continue
        foreach nl [dict get $row netlists] {
            if {$nl eq "layout"} continue
            set f [hovrat::result_path $cell [dict get $row bench] $nl $mode]
            if {![file exists $f] || [catch {hovrat::read_result $f} r] || ![dict exists $r detail mc_conditions]} continue
            set fig [dict get $row figure]
            set vals {}
            foreach q [dict get $r detail mc_conditions] {
                set v [expr {[dict exists $q figures $fig] ? "[fmtnum $row [hovrat::to_unit $row [dict get $q figures $fig]]]" : "-"}]
                lappend vals "[expr {[dict exists $q ran] ? [dict get $q ran] : [dict get $q condition]}]: $v"
            }
            if {[dict exists $r conditions mc_skipped]} {
                foreach q [dict get $r conditions mc_skipped] { lappend vals "$q: not run (mc_skip_rc_ci)" }
            }
            lappend rows_out "| $id | $nl | [join $vals {; }] |"
        }
    }
    if {![info exists rows_out]} { return {} }
    set c [dict get $s conditions]
    set ci [expr {[dict exists $c mc_conditions_ci] ? [dict get $c mc_conditions_ci] : [dict get $c mc_conditions]}]
    set skip [expr {[dict exists $c mc_skip_rc_ci] ? [dict get $c mc_skip_rc_ci] : {}}]
    set runs [list "make runs [join [lmap q [dict get $c mc_conditions] {string cat "{$q}"}] { }];" \
        "make test runs [join [lmap q $ci {string cat "{$q}"}] { }][expr {[llength $skip] ? ", on the R+C netlist less [join [lmap q $skip {string cat "{$q}"}] { }] (named in the unmet list as not run)" : ""}]."]
    lappend L "" "## Monte Carlo conditions (each condition's own figure; the table above gates the worst)" "" \
        "The spec table's conditions (mc_conditions; mode ci: mc_conditions_ci: MOS mismatch corner," \
        "resistor mismatch corner, temperature, supply), each cut to what the bench's decks hold, the" \
        "same seeds at each; values in the row's unit. [join $runs { }]" "" "| row | netlist | per condition |" "|---|---|---|"
    lappend L {*}$rows_out
    return $L
}

# The time each flow step took (a record, never a gate): its own file, never the datasheet.
proc times {mode cell out} {
    set times {}
    set b [file join [hovrat::build_dir] $cell]
    foreach f [lsort [glob -nocomplain -directory [file join $b times] *.tcl]] {
        set r [hovrat::read_result $f]
        dict set times [dict get $r step] [dict get $r seconds]
    }
    foreach f [lsort [glob -nocomplain -directory [file join $b sim $mode] */result.tcl]] {
        set r [hovrat::read_result $f]
        dict set times "[dict get $r step] ([dict get $r netlist])" [dict get $r seconds]
    }
    foreach step {drc lvs geom extract} {
        foreach f [list [file join $b $step ok result.tcl] [file join $b $step result.tcl]] {
            if {[file exists $f]} { dict set times "$step (ok)" [dict get [hovrat::read_result $f] seconds] }
        }
    }
    set L [list "# $cell: time of each flow step (mode $mode; a record, never a gate)" "" \
        "| step | seconds |" "|---|---|"]
    foreach k [lsort [dict keys $times]] { lappend L "| $k | [dict get $times $k] |" }
    hovrat::write_file $out "[join $L \n]\n"
}

set cmd [lindex $argv 0]
set mode [lindex $argv 1]
if {$mode ni {ci full}} {
    puts stderr "usage: tclsh flow/report.tcl unmet|gates|datasheet|times|release ci|full ?cell? ?out?"
    exit 2
}
if {[catch {
    switch -- $cmd {
        unmet { puts [hovrat::format_unmet $mode [spec_path]] }
        gates {
            set cells [lrange $argv 2 end]
            if {![llength $cells]} { set cells [hovrat::run_cells] }
            set bad 0
            foreach cell $cells {
                set miss [hovrat::gate_misses $mode $cell [spec_path]]
                if {[llength $miss]} {
                    puts "gates of $cell: [llength $miss] missed"
                    foreach m $miss { puts "  $m" }
                    set bad 1
                } else {
                    puts "gates of $cell: all binding rows met"
                }
            }
            if {$bad} { exit 1 }
        }
        datasheet {
            lassign [lrange $argv 2 3] cell out
            datasheet $mode $cell $out
            puts "datasheet: $out"
        }
        times {
            lassign [lrange $argv 2 3] cell out
            times $mode $cell $out
            puts "times: $out"
        }
        release {
            puts [hovrat::format_unmet $mode [spec_path]]
            set b [hovrat::release_blockers $mode [spec_path]]
            if {[llength $b]} {
                puts "no release: [llength $b] blockers (the rows of the unmet list, a built cell's missed gate among them, and the items not done):"
                foreach x $b { puts "  $x" }
                exit 1
            }
            puts "release: no row unmet, every item of kind release done"
        }
        default { error "unknown command '$cmd'" }
    }
} msg]} {
    puts stderr "report: $msg"
    exit 2
}
