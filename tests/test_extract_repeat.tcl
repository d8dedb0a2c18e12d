# cells: usrc_mini
# test_extract_repeat.tcl: the R+C extraction is repeatable: one GDS gives one R+C network
# and one set of post-layout figures, whatever folder, path length or environment it runs
# from (Magic runs staged: hovrat::magic_batch).
#
#   tclsh tests/test_extract_repeat.tcl
#
# Input: $B/usrc_mini/layout/ok/usrc_mini.gds (B = hovrat::build_dir; `make flow`); the
# flow's own extraction $B/usrc_mini/extract/ when there is one. Everything written goes
# below $B/tests/extract_repeat/ (never committed).
# Cases:
#   repeat        flow/extract.tcl twice on the one GDS, into folders of different path
#                 length and with environments of different size: the R+C netlists are
#                 byte-identical (so are their sorted element lists: kind and value), and
#                 every figure of result.tcl (the *_rc ones among them) is equal
#   flow          the same against the flow's own extraction of that GDS (the one the
#                 datasheet's post-layout column comes from), when it is there
#   compare       the comparison itself: one resistor value changed in a copy, or one
#                 resistor dropped, is a difference it names
#   no setarch    without setarch on PATH the extraction stops with exit 2 and a message
#                 naming setarch (it is not run without it)
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
cd $root
set cell usrc_mini
set B [hovrat::build_dir]
set gds [file join $B $cell layout ok $cell.gds]
set T [file join $B tests extract_repeat]
if {[catch {hovrat::kitdir; hovrat::need_tool magic; hovrat::need_tool setarch; hovrat::need_tool ngspice} msg]} {
    check setup_tools 0 $msg
    done
}
if {![check setup_layout {[file exists $gds]} "no $gds (run make flow first)"]} done
file delete -force $T

proc readf {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
# The network as a multiset: element kind and value, sorted (names and order ignored).
proc elements {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^([RrCc])\S*\s+\S+\s+\S+\s+(\S+)} $l -> k v]} { lappend out "[string toupper $k] $v" }
    }
    return [lsort $out]
}
# Every figure of an extraction result (the *_rc figures among them), sorted by name.
proc rcfigs {res} { return [lsort -stride 2 [dict get $res figures]] }
# What differs between two extractions' netlist texts and figures ("" when nothing).
proc differs {ta tb fa fb} {
    set why {}
    set ea [elements $ta]; set eb [elements $tb]
    if {$ea ne $eb} {
        lappend why "element lists differ ([llength [lsearch -all $ea R*]] R / [llength [lsearch -all $ea C*]] C against\
            [llength [lsearch -all $eb R*]] R / [llength [lsearch -all $eb C*]] C)"
    } elseif {$ta ne $tb} {
        lappend why "netlist texts differ (same elements)"
    }
    if {$fa ne $fb} { lappend why "figures differ: {$fa} against {$fb}" }
    return [join $why "; "]
}
proc extract {dir envpad} {
    set env [list env HOVRAT_PAD=[string repeat p $envpad]]
    set r [run_tcl $env flow/extract.tcl $::gds $dir $::cell]
    if {[dict get $r rc] != 0 || ![file exists [file join $dir $::cell.rc.spice]]} {
        return [list 0 "exit [dict get $r rc]: [string range [dict get $r out] end-400 end]"]
    }
    return [list 1 [readf [file join $dir $::cell.rc.spice]] [rcfigs [hovrat::read_result [file join $dir result.tcl]]]]
}

# ---- repeat: two runs, different folders and environments
lassign [extract [file join $T a] 0] ok1 na fa
lassign [extract [file join $T run_with_a_longer_folder_name b] 3000] ok2 nb fb
check extract_ran_a {$ok1} $na
check extract_ran_b {$ok2} $nb
if {!$ok1 || !$ok2} done
check rc_figures_present {[llength [lsearch -all [dict keys $fa] *_rc]] > 0} "no *_rc figure in [file join $T a result.tcl]"
check network_has_r {[llength [lsearch -all [elements $na] R*]] > 0} "no resistor in [file join $T a $cell.rc.spice]"
set why [differs $na $nb $fa $fb]
check extract_repeat {$why eq ""} "two runs of flow/extract.tcl on $gds: $why"

# ---- flow: the flow's own extraction of the same GDS
set F [file join $B $cell extract]
if {[file exists [file join $F $cell.rc.spice]] && [file exists [file join $F result.tcl]]
    && [file mtime [file join $F result.tcl]] >= [file mtime $gds]} {
    set why [differs $na [readf [file join $F $cell.rc.spice]] $fa [rcfigs [hovrat::read_result [file join $F result.tcl]]]]
    check extract_equals_flow {$why eq ""} "this test's run against $F: $why"
} else {
    puts "INFO no current flow extraction in $F: compared the two runs only"
}

# ---- compare: the comparison sees one changed or one missing resistor
set lines [split $na \n]
set i [lsearch -regexp $lines {^[Rr]\S*\s+\S+\s+\S+\s+\S+}]
set l [lindex $lines $i]
set v [lindex $l 3]
set changed [join [lreplace $lines $i $i [lreplace $l 3 3 [expr {$v * 1.001}]]] \n]
check compare_sees_value {[differs $na $changed $fa $fa] ne ""} "a resistor $v -> x1.001 not seen"
set dropped [join [lreplace $lines $i $i] \n]
check compare_sees_missing {[string match "*element lists differ*" [differs $na $dropped $fa $fa]]} "a dropped resistor not seen"
set k [lindex [lsearch -all -inline [dict keys $fa] *_rc] 0]
check compare_sees_figure {[differs $na $na $fa [dict replace $fa $k [expr {[dict get $fa $k] * 1.000001}]]] ne ""} "$k x1.000001 not seen"

# ---- no setarch: a PATH with tclsh, magic and ngspice but no setarch
set bin [file join $T bin]
file mkdir $bin
foreach t {tclsh magic ngspice} { file link -symbolic [file join $bin $t] [hovrat::need_tool $t] }
set r [run_tcl [list env PATH=$bin] flow/extract.tcl $gds [file join $T nosetarch] $cell]
check no_setarch_stops {[dict get $r rc] == 2 && [string match "*missing tool: setarch*" [dict get $r out]]} \
    "exit [dict get $r rc]: [string range [dict get $r out] end-300 end]"
done
