# cells: none
# test_rc_wire_route.tcl: the wiring resistance of the flow's R+C netlists held against the
# kit's sheet resistance on known routes. A synthetic GDS (tests/gdswrite.tcl): four hv
# nmos, each drain driving a straight wire 1 um wide to a pin, on Metal1 20 and 120 um long
# (pins P1, P2) and on Metal2 (through a Via1 pad) 20 and 120 um long (Q1, Q2). It goes
# through the flow's own extraction procs (flow/extract.tcl, sourced: ext::magic_extract,
# ext::merge_caps, ext::rewrite) at RC corners nom and hrhc; in the rewritten netlist the R
# from each pin to its drain is solved (tests/rcwire.tcl rcw::r_between), and the
# difference of the long and short wire (the contacts, vias and pads cancel: 100 squares of
# wire) must be the kit's sheet resistance of that layer and style times 100 within
# 2 %, the sheet resistance read from the kit's Magic extraction tech (`resist
# (allm1)/metal1` ... in the `variants` sections of style ngspice).
#   tclsh tests/test_rc_wire_route.tcl
# Measured: nom M1 11.000 ohm (0.110 ohm/sq), M2 8.800; hrhc 13.500, 10.300. A factor of 2
# in the netlist's R or an RC corner extracted with another style (lrhc: 0.085) is far out.
# The planted faults of flow/extract.tcl that this check must catch: tests/test_mut_rc_wire.tcl.
# Writes below build/tests/rc_wire_route/. About 2 s.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] gdswrite.tcl]
source [file join [file dirname [info script]] rcwire.tcl]

namespace eval route {
    variable squares 100        ;# long minus short wire, 1 um wide
    variable tol 0.02
}

# One nmos (W 2, L 1 um) at y0 whose drain drives a wire of length wl (nm) on Metal m
# (1, or 2 through a Via1 pad) leftwards to pin P.
proc route::dev {y0 wl P m} {
    set o [gw::box 1 0 -1000 $y0 2000 [expr {$y0 + 2000}]]
    append o [gw::box 5 0 0 [expr {$y0 - 400}] 1000 [expr {$y0 + 2400}]]
    append o [gw::box 44 0 -1300 [expr {$y0 - 700}] 2300 [expr {$y0 + 2700}]]
    foreach y {300 900 1500} {
        set y [expr {$y0 + $y}]
        append o [gw::box 6 0 -700 $y -540 [expr {$y + 160}]] [gw::box 6 0 1540 $y 1700 [expr {$y + 160}]]
    }
    append o [gw::box 8 0 -760 $y0 -480 [expr {$y0 + 2000}]]
    set x1 [expr {-2000 - $wl}]
    if {$m == 1} {
        append o [gw::box 8 0 [expr {$x1 - 1000}] [expr {$y0 + 500}] -760 [expr {$y0 + 1500}]]
    } else {
        append o [gw::box 8 0 -2000 [expr {$y0 + 500}] -760 [expr {$y0 + 1500}]]
        foreach {vx vy} {-1800 700 -1400 700 -1800 1100 -1400 1100} {
            append o [gw::box 19 0 $vx [expr {$y0 + $vy}] [expr {$vx + 190}] [expr {$y0 + $vy + 190}]]
        }
        append o [gw::box 10 0 [expr {$x1 - 1000}] [expr {$y0 + 500}] -1000 [expr {$y0 + 1500}]]
    }
    set ml [expr {$m == 1 ? 8 : 10}]
    append o [gw::box $ml 2 [expr {$x1 - 1000}] [expr {$y0 + 500}] $x1 [expr {$y0 + 1500}]]
    append o [gw::text $ml 25 [expr {$x1 - 500}] [expr {$y0 + 1000}] $P]
    append o [gw::box 8 0 1480 $y0 1760 [expr {$y0 + 2000}]]
    return $o
}

proc route::gds {file} {
    variable squares
    set s 20000; set l [expr {$s + $squares * 1000}]
    set o [dev 0 $s P1 1][dev 6000 $l P2 1][dev 12000 $s Q1 2][dev 18000 $l Q2 2]
    append o [gw::box 8 0 1480 0 1760 20000][gw::box 8 2 1480 19000 1760 20000][gw::text 8 25 1620 19500 S]
    append o [gw::box 5 0 0 2000 1000 18000][gw::box 5 2 0 3000 1000 4000][gw::text 5 25 500 3500 G]
    return [gw::write $file [gw::lib [list route $o]]]
}

# The kit's sheet resistance (ohm/sq) of metal1 and metal2 at an RC corner: the `resist
# (allmN)/metalN <mOhm>` lines of style ngspice in the `variants` section covering it.
proc route::sheet {kit rc} {
    set tf [file join $kit libs.tech magic ihp-sg13g2-extract.tech]
    set fh [open $tf]; set t [read $fh]; close $fh
    set want [expr {$rc eq "nom" ? "()" : "($rc)"}]
    set in 0; set cover 1; set out {}; set n 0
    foreach l [split $t \n] {
        incr n
        if {[regexp {^\s*style\s+(\S+)} $l -> st]} { set in [expr {$st eq "ngspice"}]; set cover 1; continue }
        if {!$in} continue
        if {[regexp {^\s*variants\s+(\S+)} $l -> vs]} { set cover [expr {$vs eq "*" || $want in [split $vs ,]}]; continue }
        if {$cover && [regexp {^\s*resist\s+\(allm([12])\)/metal([12])\s+(\S+)} $l -> a b v] && $a eq $b} {
            if {[dict exists $out m$a]} { error "$tf:$n: a second metal$a sheet resistance for $want" }
            dict set out m$a [expr {$v / 1000.0}]
        }
    }
    foreach m {m1 m2} { if {![dict exists $out $m]} { error "$tf: no $m sheet resistance for style ngspice$want" } }
    return $out
}

# The known routes through the extraction procs of extract (a flow/extract.tcl, or a copy)
# at RC corner rc: dict m1 R m2 R (ohm, long minus short wire), or an error.
proc route::measure {extract gds dir rc} {
    set i [interp create]
    try {
        $i eval [list source $extract]
        set kit [hovrat::kitdir]
        $i eval [list ext::magic_extract $gds route route_flat $dir {} $rc $kit]
        set fh [open [file join $dir magic_rc.spice]]; set mt [read $fh]; close $fh
        set fh [open [file join $dir magic_c.spice]]; set ct [read $fh]; close $fh
        set mt [lindex [$i eval [list ext::merge_caps $mt $ct]] 0]
        $i eval [list set ext::cell route]
        set text [lindex [$i eval [list ext::rewrite $mt route_flat {P1 P2 Q1 Q2 S} magic_rc.spice $rc]] 0]
        hovrat::write_file [file join $dir route.rc.spice] $text\n
    } finally {
        interp delete $i
    }
    set r {}
    foreach p {P1 P2 Q1 Q2} {
        # the pin's drain: the one device terminal on the pin's net
        set term [lsearch -all -inline -regexp [regexp -all -inline {\S+} [join [lsearch -all -inline -regexp [split $text \n] {^X}]]] "^$p\\.t\\d+$"]
        if {[llength $term] != 1} { error "$dir/route.rc.spice: pin $p: drain node {$term} (want one)" }
        dict set r $p [rcw::r_between $text route $p [lindex $term 0]]
    }
    return [dict create m1 [expr {[dict get $r P2] - [dict get $r P1]}] m2 [expr {[dict get $r Q2] - [dict get $r Q1]}]]
}

# What differs from the kit's sheet resistance x squares ("" nothing), per layer.
proc route::judge {got sheet} {
    variable squares; variable tol
    set why {}
    foreach m {m1 m2} {
        set want [expr {[dict get $sheet $m] * $squares}]
        set rel [expr {[dict get $got $m] / $want - 1}]
        if {abs($rel) > $tol} {
            lappend why [format "%s %.4g ohm, the kit's %.4g ohm/sq x %d = %.4g (%+.1f %%, limit %g %%)" \
                $m [dict get $got $m] [dict get $sheet $m] $squares $want [expr {100 * $rel}] [expr {100 * $tol}]]
        }
    }
    return [join $why "; "]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hovrat::kitdir; hovrat::need_tool magic} msg]} { check setup_tools 0 $msg; done }
    set kit [hovrat::kitdir]
    set T [file join [hovrat::build_dir] tests rc_wire_route]
    file delete -force $T
    set g [route::gds [file join $T route.gds]]
    set extract [file join [hovrat::root] flow extract.tcl]
    foreach rc {nom hrhc} {
        if {[catch {route::sheet $kit $rc} sheet]} { check "sheet_read:$rc" 0 $sheet; continue }
        if {[catch {route::measure $extract $g [file join $T $rc] $rc} got]} { check "route_extracted:$rc" 0 $got; continue }
        set why [route::judge $got $sheet]
        check "route_sheet_r:$rc" {$why eq ""} "flow/extract.tcl at $rc: $why"
        puts [format "INFO %s: M1 %.4f ohm (kit %.4f), M2 %.4f ohm (kit %.4f)" $rc [dict get $got m1] \
            [expr {[dict get $sheet m1] * $route::squares}] [dict get $got m2] [expr {[dict get $sheet m2] * $route::squares}]]
    }
    # the judge itself: each layer alone half its value or off by the tolerance and a bit fails;
    # inside the tolerance passes
    set sheet [dict create m1 0.11 m2 0.088]
    set good [dict create m1 11.0 m2 8.8]
    check judge_inside {[route::judge [dict create m1 [expr {11.0 * 1.019}] m2 [expr {8.8 * 0.981}]] $sheet] eq ""} "1.9 % off failed"
    foreach m {m1 m2} {
        foreach {tag f} {half 0.5 past_high 1.021 past_low 0.979} {
            set got [dict replace $good $m [expr {[dict get $good $m] * $f}]]
            set why [route::judge $got $sheet]
            check "judge_planted_$tag:$m" {[string match "$m *" $why] && [llength [split $why {;}]] == 1} "got '$why'"
        }
    }
    # the sheet-resistance reader on the kit: hrhc above nom, lrhc below, on both layers
    if {![catch {list [route::sheet $kit nom] [route::sheet $kit hrhc] [route::sheet $kit lrhc]} s3]} {
        lassign $s3 sn sh sl
        check sheet_reader_order {[dict get $sh m1] > [dict get $sn m1] && [dict get $sl m1] < [dict get $sn m1]
            && [dict get $sh m2] > [dict get $sn m2] && [dict get $sl m2] < [dict get $sn m2]} "nom $sn hrhc $sh lrhc $sl"
    }
    done
}
