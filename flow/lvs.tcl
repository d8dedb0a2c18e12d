# lvs.tcl: the LVS gate (kit KLayout deck, deep mode).
#
#   tclsh flow/lvs.tcl <gds> <cdl> <topcell> <rundir>
#
# Runs $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
# --run_mode=deep (flat mode lets generator labels join top-level nets). run_lvs.py exits
# 0 on a mismatch, so the verdict is read twice and both must say match:
#   - the run log's "Comparison mode: PASS" (this includes the deck's strict port check),
#   - the .lvsdb cross-reference: status 1 (match) of the top circuit pair.
# The CDL is hovrat::netlist's cdl form (element letters, W/L with units, .subckt with the
# pin names); KLayout reads it as written (no .GLOBAL needed, pins match by name).
# The deck matches the top-level pins by name and never compares the order of the
# .subckt ports, while every bench and parent places the cell by position. So the ports
# are held against the cell's declared pins (cells/<topcell>/cell.tcl pins) as well: the
# CDL's .subckt ports in the declared order, the layout's top-level pins (the deck's
# extracted top circuit) the declared set (hovrat::subckt_pins, hovrat::port_faults). A
# port fault fails the gate like a deck mismatch. Two pin labels exchanged in the layout
# leave the pin set whole; the deck's comparison fails them (the devices on the two
# nets differ).
# Writes <rundir>/result.tcl: step lvs, variant, verdict, seconds, figures {match 1|0}
# (1: the deck matches and no port fault), detail {outcome .. status .. deck 1|0 ports
# {declared .. cdl .. layout .. faults {..}} unmatched {nets n devices n pins n} devices
# {..} messages {..} report .. log ..}; a device entry gives the layout and schematic L/W
# of each unmatched device pair (a size fault shows there).
# Exit 0 match, 1 mismatch, 2 tool/kit/input error (result with verdict fail, detail
# {error <message>}).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]

namespace eval lvs {}

# Read a .lvsdb (KLayout short format). Returns a dict:
#   status    top circuit pair status (1 match, X mismatch, 0 no match, W warning, ...)
#   circuits  {layout schematic status ...}
#   entries   {{kind a b status circuit_layout circuit_schematic} ...} non-matching
#   messages  {text ...}
#   dev       {J|H} {circuit} {id} -> {name .. L .. W ..}
#   pins      {J|H} -> the top circuit's pin names (layout, schematic), in file order
proc lvs::read_lvsdb {path top} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    if {![string match {#%lvsdb-klayout*} [lindex $lines 0]]} {
        error "$path: not a KLayout LVS database"
    }
    set sec ""; set circ ""; set dev ""
    set r [dict create status "" circuits {} entries {} messages {} dev {} pins {J {} H {}}]
    set pair {}
    set nets {}
    foreach line $lines {
        if {[regexp {^([A-Z])\($} $line -> s]} { set sec $s; set circ ""; set dev ""; continue }
        switch -- $sec {
            J - H {
                if {[regexp {^ X\((\S+)} $line -> c]} { set circ $c; set dev ""; set nets {}; continue }
                if {[string equal -nocase $circ $top]} {
                    # the top circuit's nets and pins: N(id I(name) ..), P(id I(name)) or
                    # P(id) (an unnamed pin takes its net's name)
                    if {[regexp {^  N\((\d+) I\('?([^')]*)'?\)} $line -> id nm]} {
                        dict set nets $id $nm
                    } elseif {[regexp {^  P\((\d+)(?: I\('?([^')]*)'?\))?\)} $line -> id nm]} {
                        if {$nm eq "" && [dict exists $nets $id]} { set nm [dict get $nets $id] }
                        if {$nm eq ""} { set nm "(unnamed pin $id)" }
                        dict set r pins $sec [linsert [dict get $r pins $sec] end $nm]
                        continue
                    }
                }
                if {[regexp {^  D\((\d+) (\S+)} $line -> id model]} {
                    set dev $id
                    dict set r dev $sec $circ $dev [dict create model $model]
                    continue
                }
                if {$dev ne "" && [regexp {^   I\((\S+)\)} $line -> name]} {
                    dict set r dev $sec $circ $dev name $name
                } elseif {$dev ne "" && [regexp {^   E\((\S+) (\S+)\)} $line -> k v]} {
                    dict set r dev $sec $circ $dev $k $v
                } elseif {[regexp {^  \S} $line]} {
                    set dev ""
                }
            }
            Z {
                if {[regexp {^ X\((\S+) (\S+) (\S+)} $line -> a b st]} {
                    set pair [list $a $b]
                    dict lappend r circuits $a $b $st
                    if {[string equal -nocase $a $top] || [string equal -nocase $b $top]} {
                        dict set r status $st
                    }
                    continue
                }
                foreach {- m} [regexp -all -inline {B\('([^']*)'\)} $line] {
                    dict lappend r messages $m
                }
                if {[regexp {^\s+([NPDX])\((\S+) (\S+) (\S+)\)\s*$} $line -> k a b st] && $st ne "1"} {
                    dict lappend r entries [list $k $a $b $st {*}$pair]
                }
            }
        }
    }
    return $r
}

# The detail of a mismatch: counts of unmatched nets, devices, pins, subcircuits and the
# L/W of each unmatched device on both sides.
proc lvs::summary {db} {
    set n [dict create nets 0 devices 0 pins 0 subcircuits 0]
    set devs {}
    foreach e [dict get $db entries] {
        lassign $e k a b st cl cs
        dict incr n [dict get {N nets D devices P pins X subcircuits} $k]
        if {$k ne "D"} continue
        set d [dict create status $st]
        foreach side {J H} id [list $a $b] circ [list $cl $cs] key {layout schematic} {
            if {$id eq "()" || ![dict exists $db dev $side $circ $id]} {
                dict set d $key none
                continue
            }
            set p [dict get $db dev $side $circ $id]
            set s {}
            foreach f {name model L W} {
                if {[dict exists $p $f]} { lappend s $f [dict get $p $f] }
            }
            dict set d $key $s
        }
        lappend devs $d
    }
    return [dict create unmatched $n devices $devs]
}

proc lvs::main {argv} {
    set t0 [clock milliseconds]
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh flow/lvs.tcl <gds> <cdl> <topcell> <rundir>"
        return 2
    }
    lassign $argv gds cdl top rundir
    set rundir [file normalize $rundir]
    set variant [hovrat::variant_of $rundir]
    set res [dict create step lvs variant $variant verdict fail seconds 0 figures {} detail {}]
    set resfile [file join $rundir result.tcl]
    file mkdir $rundir
    set kdir [file join $rundir klayout]
    set log [file join $rundir lvs.log]
    if {[catch {
        set kit [hovrat::kitdir]
        set py [hovrat::python_exe]
        hovrat::need_tool klayout
        foreach {what f} [list GDS $gds CDL $cdl] {
            if {![file readable $f]} { error "bad input: $f: no such $what file" }
        }
        set gds [file normalize $gds]; set cdl [file normalize $cdl]
        set declared [dict get [hovrat::cell $top] pins]
        set cports [hovrat::subckt_pins $cdl $top]
        file delete -force $kdir
        file mkdir $kdir
        set rc [hovrat::run $log $py [file join $kit libs.tech klayout tech lvs run_lvs.py] \
            --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$kdir --run_mode=deep]
        if {$rc != 0} { error "run_lvs.py exit $rc: [hovrat::log_tail $log]" }
        set fh [open $log]; set ltext [read $fh]; close $fh
        if {![regexp {Comparison mode: (PASS|FAIL)[^|\n]*} $ltext outcome word]} {
            error "run_lvs.py gave no comparison outcome: [hovrat::log_tail $log]"
        }
        set outcome [string trim $outcome]
        set dbs [glob -nocomplain -directory $kdir *.lvsdb]
        if {[llength $dbs] != 1} { error "expected one .lvsdb in $kdir, found [llength $dbs]" }
        set report [lindex $dbs 0]
        set db [lvs::read_lvsdb $report $top]
        set dbmatch [expr {[dict get $db status] eq "1"}]
        if {[dict get $db status] eq ""} { error "$report: no cross-reference for $top" }
        if {$word eq "PASS" && !$dbmatch} {
            error "log says PASS but $report says [dict get $db status] for $top"
        }
        set deck [expr {$word eq "PASS" && $dbmatch}]
        set lpins [dict get $db pins J]
        set faults [hovrat::port_faults $declared $cports $lpins]
        set match [expr {$deck && ![llength $faults]}]
    } msg]} {
        return [hovrat::step_error $res $resfile $t0 lvs $msg]
    }
    set sum [lvs::summary $db]
    dict set res verdict [expr {$match ? "pass" : "fail"}]
    dict set res seconds [hovrat::since $t0]
    dict set res figures [dict create match $match]
    dict set res detail [dict create outcome $outcome status [dict get $db status] deck $deck \
        ports [dict create declared $declared cdl $cports layout $lpins faults $faults] \
        unmatched [dict get $sum unmatched] devices [dict get $sum devices] \
        messages [dict get $db messages] report $report log $log]
    hovrat::write_result $resfile $res
    set why $outcome
    if {[llength $faults]} { append why "; [llength $faults] port fault(s): [join $faults {; }]" }
    puts "lvs $variant: [dict get $res verdict] ($why)"
    if {!$match} {
        foreach f $faults { puts "  port: $f" }
        puts "  unmatched [dict get $sum unmatched]"
        foreach d [dict get $sum devices] { puts "  device $d" }
        foreach m [dict get $db messages] { puts "  $m" }
    }
    return [expr {$match ? 0 : 1}]
}

exit [lvs::main $argv]
