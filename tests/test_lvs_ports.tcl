# cells: each
# test_lvs_ports.tcl: the LVS gate's port check (flow/lvs.tcl with hovrat::subckt_pins and
# hovrat::port_faults). The kit's deck matches the top-level pins by name and never the
# order of the .subckt ports; a cell placed by position is wired wrong when that order
# differs from the declared one (cells/<cell>/cell.tcl pins).
#
#   tclsh tests/test_lvs_ports.tcl ?cell ..?
#
# Per cell (every cell with cells/<cell>/cell.tcl, or those named), on the flow's own
# layout and CDL (build/<cell>/layout/ok/<cell>.gds, build/<cell>/netlist/<cell>.cdl),
# copies of the CDL written to build/<cell>/test/lvs_ports/ and run through flow/lvs.tcl
# (at most 3 at once, one run folder each):
#   ok          the flow's CDL: exit 0, the ports and the layout's pins as declared
#   swap        two ports exchanged in the .subckt line: exit 1 naming both, while the
#               deck alone says match (the port check is what catches it)
#   missing     the last port left out: exit 1 naming it
#   extra       a port XPORT added: exit 1 naming it
#   twice       the first port given again at the end: exit 1 naming it
#   cont_ok     the .subckt line split over + continuation lines, order kept: exit 0
#   cont_swap   the same split, the ports on both sides of a break exchanged: exit 1
#   label_swap  the layout with two same-length pin labels exchanged (the CDL as is):
#               exit 1 by the deck (the devices on the two nets differ), the pin set whole
# and without KLayout: hovrat::port_faults on the layout's pins (one missing, one extra,
# one twice, two on one net as KLayout names a short: A,B) and hovrat::subckt_pins on
# written files (parameters after the ports, any case, a second .subckt and a missing one
# named with file and line).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
cd $root

if {[llength $argv]} {
    set cells $argv
} elseif {[llength [info commands hovrat::run_cells]]} {
    set cells [hovrat::run_cells]
} else {
    set cells [lmap d [lsort [glob -nocomplain -directory [file join $root cells] */cell.tcl]] {
        file tail [file dirname $d]
    }]
}
check lvs_ports_cells {[llength $cells] >= 1} "no cell with cells/<cell>/cell.tcl"
if {[catch {hovrat::kitdir; hovrat::python_exe; hovrat::need_tool klayout} msg]} {
    check lvs_ports_setup 0 $msg
    done
}

# ------------------------------------------------------------ the planted inputs
proc slurp {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh; return $f }

# the CDL text with its .subckt <cell> line (one line, as the flow writes it) replaced by
# the given ports, split into lines of at most `per` ports joined by + continuations
proc cdl_with {text cell ports {per 0}} {
    set out {}; set done 0
    foreach line [split $text \n] {
        if {!$done && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set done 1
            if {$per <= 0} {
                lappend out ".subckt $cell [join $ports]"
            } else {
                set first 1
                for {set i 0} {$i < [llength $ports]} {incr i $per} {
                    set chunk [join [lrange $ports $i [expr {$i + $per - 1}]]]
                    lappend out [expr {$first ? ".subckt $cell $chunk" : "+ $chunk"}]
                    set first 0
                }
            }
            continue
        }
        lappend out $line
    }
    if {!$done} { error "no .subckt $cell line to rewrite" }
    return [join $out \n]
}

# the GDS bytes with the TEXT strings a and b exchanged (equal padded lengths); returns
# {bytes count_a count_b}
proc gds_swap_labels {bytes a b} {
    set pa $a; set pb $b
    if {[string length $pa] % 2} { append pa "\x00" }
    if {[string length $pb] % 2} { append pb "\x00" }
    if {[string length $pa] != [string length $pb]} { error "labels $a and $b differ in length" }
    set out {}; set na 0; set nb 0
    set off 0; set n [string length $bytes]
    while {$off + 4 <= $n} {
        binary scan $bytes @${off}Sucu len rt
        if {$len < 4} { append out [string range $bytes $off end]; break }
        set rec [string range $bytes $off [expr {$off + $len - 1}]]
        if {$rt == 0x19} {
            set s [string range $rec 4 end]
            if {$s eq $pa} { set rec [string range $rec 0 3]$pb; incr na
            } elseif {$s eq $pb} { set rec [string range $rec 0 3]$pa; incr nb }
        }
        append out $rec
        incr off $len
    }
    return [list $out $na $nb]
}

# the first two declared pins whose labels have the same padded length
proc label_pair {pins} {
    set n [llength $pins]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set a [lindex $pins $i]; set b [lindex $pins $j]
            if {([string length $a] + 1) / 2 == ([string length $b] + 1) / 2} { return [list $a $b] }
        }
    }
    return {}
}

set jobs {}
set plan {}
foreach cell $cells {
    if {[catch {hovrat::cell $cell} d]} { check "lvs_ports_decl:$cell" 0 $d; continue }
    set pins [dict get $d pins]
    set B [file join [hovrat::build_dir] $cell]
    set gds [file join $B layout ok $cell.gds]
    set cdl [file join $B netlist $cell.cdl]
    if {![check "lvs_ports_inputs:$cell" {[file exists $gds] && [file exists $cdl]} \
            "no $gds or $cdl (make flow CELL=$cell)"]} continue
    set T [file join $B test lvs_ports]
    file delete -force $T
    set text [slurp $cdl]
    set n [llength $pins]
    set mid [expr {$n / 2}]
    set sw [lreplace $pins [expr {$mid - 1}] $mid [lindex $pins $mid] [lindex $pins $mid-1]]
    set per [expr {max(1, $mid - 1)}]
    # across the first break: the last port of the first line and the first of the next
    set cs [lreplace $pins [expr {$per - 1}] $per [lindex $pins $per] [lindex $pins $per-1]]
    set cases [dict create \
        ok         [list cdl $cdl] \
        swap       [list ports $sw] \
        missing    [list ports [lrange $pins 0 end-1]] \
        extra      [list ports [concat $pins XPORT]] \
        twice      [list ports [concat $pins [lindex $pins 0]]] \
        cont_ok    [list ports $pins per $per] \
        cont_swap  [list ports $cs per $per]]
    dict for {c spec} $cases {
        set g $gds
        if {[dict exists $spec cdl]} {
            set f [dict get $spec cdl]
        } else {
            set per0 [expr {[dict exists $spec per] ? [dict get $spec per] : 0}]
            set f [spit [file join $T $c.cdl] [cdl_with $text $cell [dict get $spec ports] $per0]]
        }
        dict set jobs $cell/$c [list tclsh flow/lvs.tcl $g $f $cell [file join $T $c]]
    }
    set lp [label_pair $pins]
    if {[check "lvs_ports_label_pair:$cell" {[llength $lp] == 2} "no two declared pins of one label length"]} {
        lassign [gds_swap_labels [slurp $gds] {*}$lp] bytes na nb
        if {[check "lvs_ports_label_swap_written:$cell" {$na >= 1 && $nb >= 1} \
                "labels [lindex $lp 0] ($na) and [lindex $lp 1] ($nb) not both found in $gds"]} {
            set g2 [spit [file join $T label_swap $cell.gds] $bytes]
            dict set jobs $cell/label_swap [list tclsh flow/lvs.tcl $g2 $cdl $cell [file join $T label_swap]]
        }
    }
    dict set plan $cell [dict create pins $pins T $T sw $sw cs $cs per $per lp $lp]
}

# ------------------------------------------------------------ run them, 3 at once
source [file join [file dirname [info script]] pool.tcl]
set pjobs {}
dict for {name cmd} $jobs {
    dict set pjobs $name [dict create cmd $cmd env {} \
        log [file join [dict get $plan [lindex [split $name /] 0] T] [lindex [split $name /] 1].log]]
}
set t0 [clock milliseconds]
set codes [pool::run $pjobs 3]
puts "info: [dict size $jobs] LVS runs in [hovrat::since $t0] s"

# ------------------------------------------------------------ what came out
proc res {cell c} {
    set f [file join [dict get $::plan $cell T] $c result.tcl]
    if {[catch {hovrat::read_result $f} r]} { return {} }
    return $r
}
proc faults {r} {
    if {$r eq "" || ![dict exists $r detail ports faults]} { return {} }
    return [dict get $r detail ports faults]
}
# exit code and one fault naming every given port (case-blind)
proc named {r words} {
    foreach f [faults $r] {
        set all 1
        foreach w $words { if {![regexp -nocase "\\m$w\\M" $f]} { set all 0 } }
        if {$all} { return 1 }
    }
    return 0
}
dict for {cell p} $plan {
    set pins [dict get $p pins]
    foreach c {ok swap missing extra twice cont_ok cont_swap label_swap} {
        if {![dict exists $codes $cell/$c]} continue
        set code [dict get $codes $cell/$c]
        set r [res $cell $c]
        set why "exit $code: [string range [string trim [slurp [dict get $pjobs $cell/$c log]]] 0 300]"
        if {$r ne "" && [dict exists $r detail deck]} { puts "info: $cell $c: the deck alone says [expr {[dict get $r detail deck] ? {match} : {mismatch}}]" }
        switch -- $c {
            ok - cont_ok {
                check "lvs_ports_$c:$cell" {$code == 0 && $r ne "" && [dict get $r figures match] == 1
                    && [faults $r] eq {} && [dict get $r detail ports cdl] eq $pins
                    && [lsort [dict get $r detail ports layout]] eq [lsort $pins]} $why
            }
            swap {
                set n [llength $pins]; set mid [expr {$n / 2}]
                check "lvs_ports_swap:$cell" {$code == 1 && $r ne "" && [dict get $r figures match] == 0
                    && [dict get $r detail deck] == 1
                    && [named $r [list [lindex $pins $mid-1] [lindex $pins $mid] exchanged]]} $why
            }
            missing {
                check "lvs_ports_missing:$cell" {$code == 1 && [named $r [list [lindex $pins end] missing]]} $why
            }
            extra {
                check "lvs_ports_extra:$cell" {$code == 1 && [named $r {XPORT declared}]} $why
            }
            twice {
                check "lvs_ports_twice:$cell" {$code == 1 && [named $r [list [lindex $pins 0] 2 times]]} $why
            }
            cont_swap {
                set k [dict get $p per]
                check "lvs_ports_cont_swap:$cell" {$code == 1 && [dict get $r detail deck] == 1
                    && [named $r [list [lindex $pins $k-1] [lindex $pins $k] exchanged]]} $why
            }
            label_swap {
                check "lvs_ports_label_swap:$cell" {$code == 1 && $r ne "" && [dict get $r detail deck] == 0
                    && [faults $r] eq {} && [lsort [dict get $r detail ports layout]] eq [lsort $pins]} \
                    "labels [dict get $p lp] exchanged in the layout: $why"
            }
        }
    }
    # the layout side without KLayout: one pin missing, one extra, one twice
    set f [hovrat::port_faults $pins $pins [lrange $pins 1 end]]
    check "lvs_ports_layout_missing:$cell" {[llength $f] == 1 && [string match "*[lindex $pins 0]*" $f]} $f
    set f [hovrat::port_faults $pins $pins [concat $pins XPORT]]
    check "lvs_ports_layout_extra:$cell" {[llength $f] == 1 && [string match "*XPORT*" $f]} $f
    set f [hovrat::port_faults $pins $pins [concat $pins [lindex $pins end]]]
    check "lvs_ports_layout_twice:$cell" {[llength $f] == 1 && [string match "*[lindex $pins end]*2 nets*" $f]} $f
    set f [hovrat::port_faults $pins $pins [concat [lrange $pins 2 end] [join [lrange $pins 0 1] ,]]]
    check "lvs_ports_layout_shorted:$cell" {[llength $f] == 1
        && [string match "*[lindex $pins 0] and [lindex $pins 1] on one net*" $f]} $f
    set f [hovrat::port_faults $pins [string tolower $pins] [string tolower $pins]]
    check "lvs_ports_case_blind:$cell" {$f eq {}} $f
}

# ------------------------------------------------------------ hovrat::subckt_pins alone
set T [file join [hovrat::build_dir] tests lvs_ports]
set f [spit [file join $T a.cdl] "* x\n.SUBCKT Cx A B\n  + C\n+ D PARAMS: w=1\nM1 A B C D nmos\n.ends\n"]
check subckt_pins_params {[hovrat::subckt_pins $f cx] eq {A B C D}} [hovrat::subckt_pins $f cx]
set f [spit [file join $T b.cdl] ".subckt cx A B w=1\n.ends\n.subckt cy P\n.ends\n"]
check subckt_pins_other_cell {[hovrat::subckt_pins $f cy] eq {P} && [hovrat::subckt_pins $f cx] eq {A B}} \
    "[hovrat::subckt_pins $f cy] / [hovrat::subckt_pins $f cx]"
set f [spit [file join $T c.cdl] ".subckt cx A B\n.ends\n\n.subckt cx A B\n.ends\n"]
set e [catch {hovrat::subckt_pins $f cx} m]
check subckt_pins_second {$e && [string match "*c.cdl:4:*second*line 1*" $m]} $m
set e [catch {hovrat::subckt_pins $f cz} m]
check subckt_pins_none {$e && [string match "*c.cdl*no .subckt cz*" $m]} $m
set f [spit [file join $T d.cdl] ".subckt cx\n.ends\n"]
set e [catch {hovrat::subckt_pins $f cx} m]
check subckt_pins_empty {$e && [string match "*d.cdl:1:*no ports*" $m]} $m
done
