# cells: each
# test_rc_wire_r.tcl: the wiring resistance of every R+C netlist the post-layout benches
# ran on is Magic's own for the same GDS and RC corner. Per cell of the run, the decks its
# rc benches left (build/<cell>/sim/ci/<bench>-rc*/run/<job>/deck.sp, and one folder deeper
# for the Monte Carlo conditions) name the extracted netlists they included (headed
# `* rc_corner <corner>:`; the cell a netlist is of is its .subckt, so a used cell's
# netlist, the array's in the divider's current-path benches, is held too). For each
# (cell, RC corner) Magic runs here on its own (tests/rcwire.tcl: its own script with the
# commands flow/extract.tcl's header documents, the style derived here from the corner
# name, nom -> ngspice(), X -> ngspice(X); the kit's magicrc, not staged) on the cell's
# signed-off layout build/<cell>/layout/ok/<cell>.gds, its resistor cells flattened on read
# as the flow does (hovrat::flat_on_read: without it the resistors vanish). Each included
# netlist's R elements must be Magic's: count within 1 %, sum within 2 % (Magic's network
# moves by about 0.3 % from run to run; a wrong unit, factor, style or netlist does not
# fit). Magic runs two at a time (tests/pool.tcl).
#   tclsh tests/test_rc_wire_r.tcl
# Measured cost (Magic, one run each nom / hrhc): usrc_mini 1.4 s, idiv 4.8 s, usrc_array
# 9 s; the three cells about 16 s on two cores. The planted faults of flow/extract.tcl it
# must catch: tests/test_mut_rc_wire.tcl. Writes below build/tests/rc_wire_r/.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] rcwire.tcl]
set B [hovrat::build_dir]
set T [file join $B tests rc_wire_r]
if {[catch {hovrat::kitdir; hovrat::need_tool magic} msg]} { check setup_tools 0 $msg; done }
file delete -force $T

# ---- the netlists the rc benches included, by (cell, RC corner)
set targets {}
foreach cell [hovrat::run_cells] {
    set decl [hovrat::cell $cell]
    set rcb {}
    dict for {b nls} [dict get $decl bench_netlists] { if {"rc" in $nls} { lappend rcb $b } }
    if {![llength $rcb]} continue
    if {[catch {rcw::bench_netlists $cell} nl]} { check "decks_read:$cell" 0 $nl; continue }
    if {![check "decks_found:$cell" {[dict size $nl] > 0} \
            "no deck of the rc benches {$rcb} under $B/$cell/sim/ci included an extracted netlist (has make test run them?)"]} continue
    dict for {f d} $nl {
        set key [list [dict get $d cell] [dict get $d rc]]
        if {![dict exists $targets $key] || $f ni [dict get $targets $key]} { dict lappend targets $key $f }
    }
}

# ---- Magic's own extraction of each (cell, RC corner)
set jobs {}
dict for {key files} $targets {
    lassign $key c rc
    set gds [file join $B $c layout ok $c.gds]
    if {![check "layout:$c:$rc" {[file exists $gds]} "no $gds: the netlists {$files} cannot be held against it"]} continue
    if {[catch {hovrat::flat_on_read $gds $c} flat]} { check "flat_on_read:$c" 0 $flat; continue }
    dict set jobs $c:$rc [rcw::magic_job $gds $c $rc [file join $T $c.$rc] $flat]
}
set t0 [clock milliseconds]
set codes [pool::run $jobs 2]
puts "INFO Magic's own extractions: [dict size $jobs] runs, [hovrat::since $t0] s (two at a time)"

# ---- each netlist against Magic's
dict for {key files} $targets {
    lassign $key c rc
    if {![dict exists $jobs $c:$rc]} continue
    if {[catch {rcw::magic_read [file join $T $c.$rc] [rcw::style $rc]} mag]} {
        check "magic_own:$c:$rc" 0 "Magic on $c at [rcw::style $rc] (exit [dict get $codes $c:$rc]): $mag"
        continue
    }
    foreach f $files {
        if {[catch {rcw::rsum $f} flow]} { check "wire_r:$c:$rc:[file tail $f]" 0 $flow; continue }
        set why [rcw::compare $flow $mag]
        check "wire_r:$c:$rc:[file tail $f]" {$why eq ""} "$f (included by the rc benches' decks): $why"
        puts [format "INFO %s %s %s: %d R, %.6g ohm; Magic's own %d R, %.6g ohm" $c $rc [file tail $f] {*}$flow {*}$mag]
    }
}

# ---- the extraction check's DC figures (cells/<cell>/extract_check.sp, RC corner nom): the
# wiring part (R+C less schematic) of each declared figure on the nom netlist the benches
# ran on against the same on Magic's own netlist (rcw::own_subckt), ngspice's full digits
set jobs {}; set dc {}
foreach cell [hovrat::run_cells] {
    set decl [hovrat::cell $cell]
    if {![dict exists $decl extract deck] || ![dict exists $codes $cell:nom]} continue
    if {[catch {rcw::magic_read [file join $T $cell.nom] ngspice()}]} continue
    set d [file join $T $cell.dc]
    set own [hovrat::write_file [file join $d own.spice] \
        [rcw::own_subckt [file join $T $cell.nom own_rc.spice] $cell [dict get $decl pins]]]
    set nets [list sch [file join $B $cell netlist $cell.sim.spice] own $own]
    foreach f [dict get $targets [list $cell nom]] { lappend nets flow:[file tail $f] $f }
    set ok 1
    dict for {tag f} $nets { if {![check "dc_netlist:$cell:$tag" {[file exists $f]} "no $f"]} { set ok 0 } }
    if {!$ok} continue
    lassign [rcw::dc_jobs $cell $nets $d] j r
    set jobs [dict merge $jobs $j]
    dict set dc $cell $r
}
set t0 [clock milliseconds]
pool::run $jobs 2
puts "INFO extraction check decks: [dict size $jobs] ngspice runs, [hovrat::since $t0] s (two at a time)"
dict for {cell runs} $dc {
    set figs [dict get [hovrat::cell $cell] extract figures]
    set r {}
    dict for {tag lk} $runs { dict set r $tag [rcw::check_read {*}$lk] }
    if {![dict exists $r sch] || ![dict exists $r own]} continue
    dict for {tag v} $r {
        if {![string match flow:* $tag]} continue
        set j [rcw::wiring_judge $figs [dict get $r sch] $v [dict get $r own]]
        check "dc_wiring:$cell:[string range $tag 5 end]" {![llength [dict get $j why]] && [llength [dict get $j held]]} \
            "[string range $tag 5 end]: [expr {[llength [dict get $j held]] ? [join [dict get $j why] {; }] : {no figure with a wiring part to hold}}]"
        puts [format "INFO %s %s: wiring part held for {%s} of {%s}, the largest difference %.2f %%" $cell [string range $tag 5 end] \
            [dict get $j held] [dict keys $figs] [expr {100 * [dict get $j worst]}]]
    }
}

# ---- the comparison itself: R sum alone or count alone just past the limit fails, just
# inside passes (Magic's own figures of usrc_mini at nom)
set m {1324 9160.95}
check compare_inside {[rcw::compare [list 1337 [expr {9160.95 * 1.0199}]] $m] eq ""} "1 % count, 1.99 % sum failed"
check compare_inside_low {[rcw::compare [list 1311 [expr {9160.95 * 0.9801}]] $m] eq ""} "-1 % count, -1.99 % sum failed"
check compare_planted_sum_high {[rcw::compare [list 1324 [expr {9160.95 * 1.0201}]] $m] ne ""} "2.01 % sum passed"
check compare_planted_sum_low {[rcw::compare [list 1324 [expr {9160.95 * 0.9799}]] $m] ne ""} "-2.01 % sum passed"
check compare_planted_half {[rcw::compare [list 1324 [expr {9160.95 * 0.5}]] $m] ne ""} "half the sum passed"
check compare_planted_count_high {[rcw::compare [list 1338 9160.95] $m] ne ""} "1.06 % more R passed"
check compare_planted_count_low {[rcw::compare [list 1310 9160.95] $m] ne ""} "1.06 % fewer R passed"
# the wiring judge: one figure alone 16 % off (either way) or halved fails, 14 % passes, a
# figure whose wiring part is below the floor is not held
set figs {F1 {a {1 X}} F2 {b {1 X}}}
set sch {a 1.0 b 2.0}; set own {a 1.001 b 2.002}
proc wj {fl} { return [rcw::wiring_judge $::figs $::sch $fl $::own] }
check wiring_inside {[dict get [wj {a 1.00114 b 2.00172}] why] eq "" && [dict get [wj {a 1.00114 b 2.00172}] held] eq {F1 F2}} [wj {a 1.00114 b 2.00172}]
foreach {tag fl} {past_high {a 1.00116 b 2.002} past_low {a 1.00084 b 2.002} half {a 1.0005 b 2.002} b_alone {a 1.001 b 2.0005}} {
    set j [wj $fl]
    set who [expr {$tag eq "b_alone" ? "F2" : "F1"}]
    check "wiring_planted_$tag" {[llength [dict get $j why]] == 1 && [string match "$who:*" [lindex [dict get $j why] 0]]} $j
}
check wiring_floor {[dict get [rcw::wiring_judge $figs $sch {a 1.5 b 2.5} {a 1.0000009 b 2.0000019}] held] eq ""} "a wiring part below 1e-6 was held"
check compare_planted_none {[rcw::compare {0 0.0} $m] ne "" && [rcw::compare $m {0 0.0}] ne ""} "an empty netlist passed"
done
