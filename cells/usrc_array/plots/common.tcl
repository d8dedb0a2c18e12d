# common.tcl: helpers of the usrc_array plots (sourced by the plot files, not a plot).
namespace eval usrc_array::plot {}

# A result file relative to the cell's build folder, for captions and records.
proc usrc_array::plot::rel {ctx path} {
    set b [file normalize [dict get $ctx build]]
    set p [file normalize $path]
    if {[string first $b/ $p] == 0} { return [string range $p [string length $b/] end] }
    return [file tail $p]
}

# Number formats of data files: fixed, so the same inputs give the same bytes.
proc usrc_array::plot::f {x {d 6}} { return [format %.${d}f $x] }

# The Monte Carlo results of the netlists that have them, from the mc bench
# (cells/usrc_array/benches/mc.tcl, its header gives the formats):
# build/<cell>/sim/<mode>/mc-<netlist>/dnl_inl.tcl (lines `k max|DNL| max|INL|`, k
# ascending, then `worst k seed {DNL} {INL}`: 255 and 256 values, LSB) and result.tcl
# beside it (figures dnl_m3s, inl_m3s: mean + 3 sigma of the per-sample maxima, when
# there). Returns a list of dicts {netlist file result maxima {{k dnl inl} ..} worst
# {k seed dnl inl} figures {..}}. A malformed line is an error naming file and line.
proc usrc_array::plot::mc_sets {ctx} {
    set out {}
    foreach nl {schematic rc} {
        set dir [file join [dict get $ctx build] sim [dict get $ctx mode] mc-$nl]
        set f [file join $dir dnl_inl.tcl]
        if {![file readable $f]} continue
        set fh [open $f]; set lines [split [read $fh] \n]; close $fh
        set maxima {}; set worst ""
        set n 0
        foreach line $lines {
            incr n
            if {[string trim $line] eq ""} continue
            if {$worst ne ""} { error "$f:$n: a line after the worst sample's" }
            if {[catch {llength $line} len]} { error "$f:$n: not a Tcl list" }
            if {[lindex $line 0] eq "worst"} {
                lassign $line - k seed dnl inl
                if {$len != 5 || ![string is integer -strict $k] || [llength $dnl] != 255 || [llength $inl] != 256} {
                    error "$f:$n: the worst line is 'worst k seed {255 DNL values} {256 INL values}'"
                }
                foreach x [concat $dnl $inl] {
                    if {![string is double -strict $x]} { error "$f:$n: '$x' is not a number" }
                }
                set worst [dict create k $k seed $seed dnl $dnl inl $inl]
                continue
            }
            lassign $line k d i
            if {$len != 3 || ![string is integer -strict $k] || ![string is double -strict $d] || ![string is double -strict $i]} {
                error "$f:$n: a sample line is 'k max|DNL| max|INL|'"
            }
            lappend maxima [list $k $d $i]
        }
        if {$worst eq ""} { error "$f: no worst line (worst k seed {DNL} {INL})" }
        if {[llength $maxima] < 2} { error "$f: [llength $maxima] samples (at least 2)" }
        set figs {}
        set rf [file join $dir result.tcl]
        if {[file exists $rf]} {
            set r [hovrat::read_result $rf]
            if {[dict exists $r figures]} { set figs [dict get $r figures] }
        }
        lappend out [dict create netlist $nl file $f result $rf maxima $maxima worst $worst figures $figs]
    }
    return $out
}

proc usrc_array::plot::maxabs {xs} {
    set m 0.0
    foreach x $xs { if {abs($x) > $m} { set m [expr {abs($x)}] } }
    return $m
}

# Colours of the netlists in every Monte Carlo plot.
proc usrc_array::plot::nlcolour {nl} {
    return [dict get {schematic #1f5fa8 rc #c0392b} $nl]
}
