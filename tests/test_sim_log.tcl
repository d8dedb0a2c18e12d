# cells: none
# test_sim_log.tcl: flow/sim.tcl's reading of an ngspice log (hsim::collect) on a
# "singular matrix" warning: passed only when ngspice recovered by gmin or source stepping.
#
#   tclsh tests/test_sim_log.tcl
#
# Two small decks are run by ngspice here (below $B/tests/sim_log/, B = hovrat::build_dir;
# each folder with its own .spiceinit, one thread), each with one node that the first
# Newton step cannot solve:
#   recovered  node x held only by a conductance that is zero at the start (it opens
#              with v(g)): singular matrix, then "Dynamic gmin stepping completed";
#              v(x) = 1 uA x 1 kOhm = 1 mV, exact
#   fallback   node 3 held only by capacitors: singular matrix, every stepping fails,
#              the transient-op fallback answers v(3) = 0.25 V (no DC value exists)
# Cases: recovered passes with its record; fallback fails naming the warning; logs made of
# both (recovered then fallback, fallback then recovered: a recovery in one analysis does
# not excuse another's warning) fail; a warning with no stepping after it (a log cut
# after the warning) fails; a log with no warning passes.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
set ::hsim_noauto 1
source [file join $root flow sim.tcl]
if {[catch {hovrat::kitdir; hovrat::need_tool ngspice} msg]} {
    check setup_tools 0 $msg
    done
}
set T [file join [hovrat::build_dir] tests sim_log]
file delete -force $T

set decks {
recovered {* node x held only by a conductance that is zero at the start
V1 g 0 dc 3.3
I1 0 x dc 1u
B1 x 0 i = v(x) * 1e-3 * (1 + tanh(20 * (v(g) - 1))) / 2
.control
op
echo "@ op"
print v(x)
.endc
.end
}
fallback {* node 3 held only by capacitors
V1 1 0 dc 1
R1 1 2 1k
R3 2 0 1k
C1 2 3 1p
C2 3 0 1p
.control
op
echo "@ op"
print v(3)
.endc
.end
}
}
proc readf {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
set logs {}
dict for {name deck} $decks {
    set d [hovrat::spice_rundir [file join $T $name]]
    hovrat::write_file [file join $d deck.sp] $deck
    set pwd [pwd]; cd $d
    set rc [hovrat::run [file join $d ngspice.log] ngspice -b deck.sp]
    cd $pwd
    check ran_$name {$rc == 0} "ngspice exit $rc ([file join $d ngspice.log])"
    dict set logs $name [readf [file join $d ngspice.log]]
}
# the runs did what the cases need
check setup_recovered {[string match "*singular matrix*Dynamic gmin stepping completed*" [dict get $logs recovered]]
    && ![string match "*Transient op*" [dict get $logs recovered]]} "log [file join $T recovered ngspice.log]"
check setup_fallback {[string match "*singular matrix*Transient op started*" [dict get $logs fallback]]
    && ![string match "*stepping completed*" [dict get $logs fallback]]} "log [file join $T fallback ngspice.log]"

# hsim::collect on a folder holding log text: {1 records} or {0 message}
proc collect {name text} {
    set d [file join $::T collect $name]
    hovrat::write_file [file join $d ngspice.log] $text
    if {[catch {hsim::collect $name $d 0} r]} { return [list 0 $r] }
    return [list 1 [dict get $r records]]
}
lassign [collect recovered [dict get $logs recovered]] ok r
check recovered_passes {$ok && [lindex $r 0 0] eq "op" && abs([dict get [lindex $r 0 1] v(x)] - 1e-3) < 1e-9} "got: $r"
lassign [collect fallback [dict get $logs fallback]] ok r
check fallback_fails {!$ok && [string match "*singular matrix*" $r]} "got: $r"
lassign [collect rec_then_fb "[dict get $logs recovered]\n[dict get $logs fallback]"] ok r
check recovered_then_fallback_fails {!$ok && [string match "*check node 3*" $r]} "got: $r"
lassign [collect fb_then_rec "[dict get $logs fallback]\n[dict get $logs recovered]"] ok r
check fallback_then_recovered_fails {!$ok && [string match "*check node 3*" $r]} "got: $r"
set cut [lindex [regexp -inline {^.*?singular matrix[^\n]*\n} [dict get $logs recovered]] 0]
lassign [collect cut $cut] ok r
check unrecovered_warning_fails {$cut ne "" && !$ok && [string match "*singular matrix*" $r]} "got: $r"
lassign [collect clean "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n@ op\nv(x) = 1.0e-03\n"] ok r
check no_warning_passes {$ok} "got: $r"
done
