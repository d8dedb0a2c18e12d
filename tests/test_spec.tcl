# cells: none
# test_spec.tcl: the spec table, its reader and the row gates.
#  - the table loads; the specification's rows keep the specification's figures (no revision yet)
#  - malformed tables (tests/cases/spec_bad*.tcl, written out to build/tests/cases/) fail
#    with file and line, malformed items among them
#  - every binding row of a built cell: a value just past its limit fails the gate, one
#    just inside passes, end to end through result files and `report.tcl gates`
#  - the unmet list holds every binding row of the DAC (not built yet)
#  - items (spec/spec.tcl section items): each criterion kind met and not met; an item
#    listed exactly when not done; one release item alone refuses the release, a
#    next-release item is printed apart and does not; the acceptance items not built
#    (run_carries, fault_rf_rsil) are listed and block
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set root [hovrat::root]
set spec [hovrat::spec_load]
set rows [dict get $spec rows]

# ---- the table itself
check spec_loads {[llength [dict get $spec order]] >= 20} "rows: [llength [dict get $spec order]]"
foreach id [dict get $spec order] {
    set r [dict get $rows $id]
    if {[dict exists $r fig]} {
        check "brief_figure_kept:$id" {[dict get $r limit] == [dict get $r fig]} \
            "limit [dict get $r limit] vs the specification's [dict get $r fig]"
    }
}
foreach need {dnl inl fs_err settling power vocm sndr sfdr area iref_acc mirror_rout} {
    check "brief_row_present:$need" {[dict exists $rows $need]} "row $need missing"
}
# every limit the hand analysis derives (sizing.tcl, dict key limits: row -> SI value) is
# the spec table's limit of that row, within 0.5 % (the table's rounding); a limit moved in
# the table alone (loosened or tightened by 2) fails
set sizings {}
foreach cell [hovrat::built_cells] { dict set sizings $cell [hovrat::cell_sizing $cell [hovrat::kitdir]] }
proc limit_ties {rows sz} {
    set out {}
    dict for {id si} [dict get $sz limits] {
        if {![dict exists $rows $id]} { lappend out [list $id 0 "no row $id in the table"]; continue }
        set r [dict get $rows $id]
        set want [hovrat::to_unit $r $si]
        set got [dict get $r limit]
        lappend out [list $id [expr {abs($got - $want) <= 0.005 * abs($want)}] \
            "spec limit $got [dict get $r unit], sizing.tcl [format %.5g $want] [dict get $r unit]"]
    }
    return $out
}
dict for {cell sz} $sizings {
    foreach t [limit_ties $rows $sz] {
        lassign $t id ok why
        check "limit_is_sizing:$id" {$ok} $why
        check "limit_row_of_cell:$id" {[dict exists $rows $id] && [dict get $rows $id cell] eq $cell} \
            "row $id is not a row of $cell"
    }
    check "limits_cover_rows:$cell" {[llength [dict keys [dict get $sz limits]]] >= 7} [dict keys [dict get $sz limits]]
    # limits the cell's analysis sets for a block not built yet (sizing key limits_other):
    # tied like the cell's own, the row belongs to a cell without a folder
    if {[dict exists $sz limits_other]} {
        foreach t [limit_ties $rows [dict create limits [dict get $sz limits_other]]] {
            lassign $t id ok why
            check "limit_is_sizing:$id" {$ok} $why
            check "limit_row_of_unbuilt:$id" {[dict exists $rows $id] && ![hovrat::cell_built [dict get $rows $id cell]]} \
                "row $id belongs to a built cell: it goes in the limits of that cell's sizing"
        }
    }
    # proof: each limit loosened by 2 (and tightened by 2) in a copy of the table fails its tie
    foreach id [dict keys [dict get $sz limits]] {
        set r [dict get $rows $id]
        foreach {how f} {loosened 2.0 tightened 0.5 loosened_1pct 1.01 tightened_1pct 0.99} {
            set k [expr {[dict get $r side] eq "max" ? $f : 1.0 / $f}]
            set r2 [dict replace $rows $id [dict replace $r limit [expr {[dict get $r limit] * $k}]]]
            set t [lsearch -index 0 -inline [limit_ties $r2 $sz] $id]
            check "limit_tie_catches_$how:$id" {![lindex $t 1]} "limit x $k still tied: [lindex $t 2]"
        }
    }
    check "sizing_predicts_inside_budget:$cell" {[dict get $sz sigpair_pred] < [dict get $sz sigpair_max]} \
        "predicted [dict get $sz sigpair_pred] vs budget [dict get $sz sigpair_max]"
}

# ---- malformed tables: each one generated from the real table by one change
set fh [open [hovrat::spec_file]]; set text [read $fh]; close $fh
set lines [split $text \n]
proc line_of {lines pattern} {
    set i 0
    foreach l $lines { incr i; if {[regexp -- $pattern $l]} { return $i } }
    error "no line matches $pattern"
}
# the cases: tests/cases/spec_bad*.tcl (one change each to the real table: spec_bad.tcl
# the rows and conditions, spec_bad_items.tcl the items); the changed tables are written
# to build/tests/cases/ at run time, never committed
set allbad {}
foreach f [lsort [glob -directory [file join $root tests cases] spec_bad*.tcl]] {
    source $f
    lappend allbad {*}$bad
}
set bad $allbad
set casedir [file join $root build tests cases]
file mkdir $casedir
foreach {name pat from to want} $bad {
    set ln [line_of $lines $pat]
    # the command runs on while its lines end in a backslash
    set last [expr {$ln - 1}]
    while {[string index [lindex $lines $last] end] eq "\\"} { incr last }
    set old [join [lrange $lines [expr {$ln - 1}] $last] \n]
    set new [regsub -- $from $old $to]
    if {$new eq $old} { error "case $name: '$from' not found in the command at line $ln" }
    set l2 [lreplace $lines [expr {$ln - 1}] $last $new]
    set f [file join $casedir spec_bad_$name.tcl]
    hovrat::write_file $f [join $l2 \n]
    set rc [catch {hovrat::spec_load $f} msg]
    # a row spans several lines; the error names the line the command starts on
    set okline [regexp -- "spec_bad_$name.tcl:(\\d+):" $msg -> got]
    if {$name eq "unbalanced"} {
        check "malformed:$name" {$rc && [string match "*$want*" $msg] && $okline} $msg
    } else {
        check "malformed:$name" {$rc && [string match "*$want*" $msg] && $okline && $got == $ln} \
            "line $ln expected: $msg"
    }
    # the report names the file and line too, and exits 2 (not a gate failure)
    if {$name in {bad_side item_unknown_criterion}} {
        foreach cmd {unmet release} {
            set r [run_tcl [list env HOVRAT_SPEC=$f] flow/report.tcl $cmd ci]
            check "malformed_report:$cmd:$name" {[dict get $r rc] == 2 && [string match "*spec_bad_$name.tcl:$ln:*$want*" [dict get $r out]]} \
                [dict get $r out]
        }
    }
}

# ---- gates: just past and just inside every binding row of every built cell, end to end
array set scale [dict get $hovrat::units]
# write one result per bench with every figure at a chosen value
proc fake_build {dir cell values} {
    global rows
    file delete -force $dir
    set byres {}
    dict for {id si} $values {
        set r [dict get $rows $id]
        foreach nl [dict get $r netlists] {
            set p [hovrat::result_path $cell [dict get $r bench] $nl ci]
            dict set byres $p [dict get $r figure] $si
        }
    }
    dict for {p figs} $byres {
        hovrat::write_result $p [dict create step fake figures $figs seconds 0]
    }
}
proc at {id where} {
    # SI value just inside (in) or just past (out) the limit of row id
    global rows scale
    set r [dict get $rows $id]
    set lim [dict get $r limit]
    set s $scale([dict get $r unit])
    set eps [expr {$lim == 0 ? 0.5 : 0.001 * abs($lim)}]
    set sign [expr {([dict get $r side] eq "min") == ($where eq "in") ? 1 : -1}]
    # a count is whole: inside is the limit itself, past is one more (or one less)
    if {[dict get $r unit] eq "count"} { return [expr {$where eq "in" ? $lim : $lim + $sign}] }
    return [expr {($lim + $sign * $eps) / $s}]
}
set fake [file join $root build tests fake]
set ::env(HOVRAT_BUILD) $fake
set allinside {}
foreach cell [hovrat::built_cells] {
    set cellrows {}
    foreach id [dict get $spec order] {
        set r [dict get $rows $id]
        if {[dict get $r cell] eq $cell && [dict get $r kind] eq "binding"} { lappend cellrows $id }
    }
    check "gate_rows_present:$cell" {[llength $cellrows] >= 11} "$cell rows: $cellrows"
    set inside {}
    foreach id $cellrows { dict set inside $id [at $id in] }
    dict set allinside $cell $inside
    fake_build $fake $cell $inside
    set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl gates ci $cell]
    check "gates_all_inside_pass:$cell" {[dict get $r rc] == 0} [dict get $r out]
    foreach id $cellrows {
        set row [dict get $rows $id]
        set v [dict replace $inside $id [at $id out]]
        fake_build $fake $cell $v
        set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl gates ci $cell]
        check "gate_past_limit:$id:[dict get $row side]" \
            {[dict get $r rc] == 1 && [string match "*$id*" [dict get $r out]]} [dict get $r out]
        # the verdict in both directions, directly
        check "verdict:$id:inside" {[dict get [hovrat::verdict $row [at $id in]] verdict] eq "pass"} ""
        check "verdict:$id:past"   {[dict get [hovrat::verdict $row [at $id out]] verdict] eq "fail"} ""
    }
    # a gate also fails on a missing figure and on a missing netlist pair
    set id0 [lindex $cellrows 0]
    fake_build $fake $cell [dict remove $inside $id0]
    set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl gates ci $cell]
    check "gate_missing_figure_fails:$cell" {[dict get $r rc] == 1} [dict get $r out]
    fake_build $fake $cell $inside
    file delete -force [file dirname [hovrat::result_path $cell [dict get $rows $id0 bench] rc ci]]
    set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl gates ci $cell]
    check "gate_missing_rc_run_fails:$cell" {[dict get $r rc] == 1 && [string match "*$id0 (rc)*" [dict get $r out]]} \
        [dict get $r out]
}
# every stretch row is printed but never gates: past its limit, `gates dac` ignores it
foreach id [dict get $spec order] {
    set row [dict get $rows $id]
    if {[dict get $row kind] eq "stretch"} {
        check "stretch_not_in_unmet:$id" {[lsearch -index 0 [hovrat::unmet ci] $id] < 0} ""
    }
}
# the unmet list of the real table holds every binding row of a block not built yet (dac,
# bias, amp)
file delete -force $fake
dict for {cell inside} $allinside {
    set byres {}
    dict for {id si} $inside {
        foreach nl [dict get $rows $id netlists] {
            dict set byres [hovrat::result_path $cell [dict get $rows $id bench] $nl ci] [dict get $rows $id figure] $si
        }
    }
    dict for {p figs} $byres { hovrat::write_result $p [dict create step fake figures $figs seconds 0] }
}
set u [hovrat::unmet ci]
foreach id [dict get $spec order] {
    set row [dict get $rows $id]
    if {![hovrat::cell_built [dict get $row cell]] && [dict get $row kind] eq "binding"} {
        check "unmet_holds:$id" {[lsearch -index 0 $u $id] >= 0} $u
    }
}
foreach cell [hovrat::built_cells] {
    check "unmet_without_met_rows:$cell" {![llength [lsearch -all -index 1 $u $cell]]} $u
}
set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl release ci]
check release_refused_while_unmet {[dict get $r rc] == 1} [dict get $r out]

# ---- items (spec/spec.tcl section items): the criteria, the unmet list, the release check
# The fake build above holds every binding row of every built cell just inside its limit.
set sitems [dict get $spec items]
set rel [hovrat::release_blockers ci]
foreach st [hovrat::item_status ci] {
    lassign $st id it isdone whys
    set listed [expr {[lsearch -index 0 [hovrat::unmet_items ci] $id] >= 0}]
    check "item_listed_iff_not_done:$id" {$listed == !$isdone} "done $isdone, listed $listed: $whys"
    set blocks [expr {[lsearch -glob $rel "item $id: *"] >= 0}]
    check "item_blocks_iff_release_not_done:$id" \
        {$blocks == (!$isdone && [dict get $it kind] eq "release")} "blocks $blocks: $whys"
}
# the acceptance items not built yet are listed and block the release; a block with rows but
# no folder (dac, amp, bias) has an item that asks for its cell
foreach id {run_carries fault_rf_rsil} {
    check "acceptance_item_blocks:$id" {[lsearch -glob $rel "item $id: *"] >= 0} $rel
}
set cellcrit {}
dict for {id it} $sitems {
    foreach c [dict get $it done] { if {[lindex $c 0] eq "cell"} { lappend cellcrit [lindex $c 1] } }
}
foreach id [dict get $spec order] {
    set c [dict get $rows $id cell]
    if {![hovrat::cell_built $c]} {
        check "unbuilt_cell_has_item:$c:$id" {$c in $cellcrit} "row $id of cell $c: no item asks for cells/$c"
    }
}
set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl release ci]
foreach id {run_carries fault_rf_rsil} {
    check "release_names_item:$id" {[dict get $r rc] == 1 && [string match "*item $id: *" [dict get $r out]]} [dict get $r out]
}
set r [run_tcl [list env HOVRAT_BUILD=$fake] flow/report.tcl unmet ci]
# the items after the rows, the next-release items in a part of their own below them
set ol [split [dict get $r out] \n]
set i_items [lsearch -regexp $ol {^items not done \(}]
set i_next [lsearch -regexp $ol {^next release, not done \(}]
set i_gates [lsearch -regexp $ol {^gates of built cell }]
proc at_line {ol pat} { return [lsearch -regexp $ol $pat] }
check unmet_prints_items {[dict get $r rc] == 0 && $i_items > [at_line $ol {^  bias_ucas_hi }]
    && $i_items < [at_line $ol {^  run_carries }] && [at_line $ol {^  fault_rf_rsil }] < $i_next
    && [at_line $ol {^  run_carries }] < $i_next
    && $i_next < [at_line $ol {^  opt_10bit }] && [at_line $ol {^  port_sky130 }] < $i_gates} [dict get $r out]
check unmet_count_first {[regexp {^unmet list \((\d+): (\d+) binding rows [^,]*, (\d+) items not done\):} [dict get $r out] -> n nr ni]
    && $n == $nr + $ni && $nr == [llength [hovrat::unmet ci]] && $ni == [llength [hovrat::unmet_items ci {} release]]} \
    [lindex [split [dict get $r out] \n] 0]

# each criterion kind, met and not met, on the fake build
proc crit {c} { return [lindex [hovrat::criterion_met $c ci] 0] }
check crit_cell_met      {[crit {cell usrc_mini}]} ""
check crit_cell_unmet    {![crit {cell nocell}]} ""
check crit_file_met      {[crit {file README.md}]} ""
check crit_file_unmet    {![crit {file docs/nofile.md}]} ""
check crit_case_met      {[crit {case idiv ratio14}]} ""
check crit_case_unmet    {![crit {case idiv ratio13}]} ""
check crit_bench_met     {[crit {bench idiv ipath}]} [hovrat::criterion_met {bench idiv ipath} ci]
check crit_bench_undeclared {![crit {bench idiv carries}]} ""
check crit_bench_unbuilt {![crit {bench nocell ipath}]} ""
# a variant: declared, and its gate gave the declared verdict
set vf [file join $fake usrc_mini geom no_dummy result.tcl]
hovrat::write_result $vf [dict create step geom variant no_dummy verdict fail seconds 0 figures {faults 1}]
check crit_variant_met   {[crit {variant usrc_mini no_dummy}]} [hovrat::criterion_met {variant usrc_mini no_dummy} ci]
hovrat::write_result $vf [dict create step geom variant no_dummy verdict pass seconds 0 figures {faults 0}]
check crit_variant_wrong_verdict {![crit {variant usrc_mini no_dummy}]} ""
file delete $vf
check crit_variant_not_run {![crit {variant usrc_mini no_dummy}]} ""
check crit_variant_undeclared {![crit {variant usrc_mini nosuch}]} ""
check crit_variant_unbuilt {![crit {variant nocell ok}]} ""
# a bench whose row misses, or whose run on one of its netlists is missing, is not done
set pr [hovrat::result_path idiv ipath rc ci]
set keep [hovrat::read_result $pr]
hovrat::write_result $pr [dict replace $keep figures [dict replace [dict get $keep figures] dnl_m3s [at ipath_dnl out]]]
check crit_bench_row_missed {![crit {bench idiv ipath}]
    && [string match "*row ipath_dnl*" [lindex [hovrat::criterion_met {bench idiv ipath} ci] 1]]} ""
file delete $pr
check crit_bench_not_run {![crit {bench idiv ipath}]} ""
hovrat::write_result $pr $keep

# a table with no unmet row (the built cells' rows, all inside; no row of an unbuilt block):
# the release is cut with every item done, refused by one release item alone, and not by
# a next-release item (printed apart)
proc commands_of {lines pattern} {
    # the first lines of the commands whose first line matches
    set out {}; set i 0
    foreach l $lines { incr i; if {[regexp -- $pattern $l]} { lappend out $i } }
    return $out
}
proc drop_commands {lines starts} {
    foreach ln [lsort -integer -decreasing $starts] {
        set last [expr {$ln - 1}]
        while {[string index [lindex $lines $last] end] eq "\\"} { incr last }
        set lines [lreplace $lines [expr {$ln - 1}] $last]
    }
    return $lines
}
set drop [commands_of $lines {^item }]
foreach id [dict get $spec order] {
    set row [dict get $rows $id]
    if {![hovrat::cell_built [dict get $row cell]] && [dict get $row kind] eq "binding"} {
        lappend drop [dict get $row line]
    }
}
set base [drop_commands $lines $drop]
proc table_with {name base items} {
    set f [file join $::casedir items_$name.tcl]
    hovrat::write_file $f "[join $base \n]\n[join $items \n]\n"
    return $f
}
set met   {item t_met kind release what {a done item} done {{cell usrc_mini} {file README.md} {case idiv ratio14} {bench idiv ipath}}}
set unmet {item t_unmet kind release what {a block not built} done {{cell usrc_mini} {cell nocell}}}
set next  {item t_next kind next what {a next-release block} done {{cell nocell_next}}}
set f [table_with met $base [list $met]]
set r [run_tcl [list env HOVRAT_BUILD=$fake HOVRAT_SPEC=$f] flow/report.tcl release ci]
check release_cut_when_all_done {[dict get $r rc] == 0 && ![string match "*t_met*" [dict get $r out]]} [dict get $r out]
check item_met_not_listed {![llength [hovrat::unmet_items ci $f]]} [hovrat::unmet_items ci $f]
set f [table_with unmet $base [list $met $unmet]]
set r [run_tcl [list env HOVRAT_BUILD=$fake HOVRAT_SPEC=$f] flow/report.tcl release ci]
check release_refused_by_one_item {[dict get $r rc] == 1 && [string match "*no release: 1 blocker*item t_unmet: *cell nocell not built*" [dict get $r out]]
    && ![string match "*t_met*" [dict get $r out]]} [dict get $r out]
check unmet_item_listed {[lsearch -index 0 [hovrat::unmet_items ci $f] t_unmet] >= 0 && [lsearch -index 0 [hovrat::unmet_items ci $f] t_met] < 0} ""
set f [table_with next $base [list $met $next]]
set r [run_tcl [list env HOVRAT_BUILD=$fake HOVRAT_SPEC=$f] flow/report.tcl release ci]
check release_not_blocked_by_next {[dict get $r rc] == 0} [dict get $r out]
check next_printed_apart {[regexp {items not done \(0;[^\n]*\nnext release, not done \(1;[^\n]*\n  t_next +a next-release block: cell nocell_next not built} [dict get $r out]]} [dict get $r out]
# one row alone (an unbuilt block's) still refuses it
set f [table_with row [drop_commands $lines [commands_of $lines {^item }]] [list $met]]
set r [run_tcl [list env HOVRAT_BUILD=$fake HOVRAT_SPEC=$f] flow/report.tcl release ci]
check release_refused_by_rows {[dict get $r rc] == 1 && [string match "*row dnl (dac): *" [dict get $r out]]} [dict get $r out]
file delete -force $fake
done
