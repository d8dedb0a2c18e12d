# plots.tcl: what the cells' datasheet plots share (flow/plot.tcl draws them; docs/flow.md).
#
#   source [file join [hovrat::root] lib plots.tcl]   ;# by a cell's plots/common.tcl
#
# Plain procs in namespace plots, reading result files only (never a bench's code): a
# cell's plots/common.tcl sources this file and imports the small helpers into its own
# namespace <cell>::plot (namespace import ::plots::*: rel, f, nlcolour, maxabs); the
# larger pieces are called by their full name. No cell is named here. The files beside a
# bench's result (one Tcl list a line) are read with hovrat::read_lines (lib/hovrat.tcl).
#
#   plots::rel ctx path          a result file relative to the cell's build folder (ctx
#                                build), for captions and records; else its tail
#   plots::f x ?d?               a number as data files and scripts write it: %.<d>f,
#                                default 6 (fixed: the same inputs give the same bytes)
#   plots::nlcolour nl           the colour of a netlist (schematic, rc) in every plot
#   plots::maxabs xs             the largest |x| (0.0 for none)
#   plots::dnl_inl_file f ?pside?
#                                a Monte Carlo bench's dnl_inl.tcl (the format its
#                                bench's header gives): dict maxima
#                                {{k max|DNL| max|INL|} ..} (k ascending as written),
#                                worst {k seed dnl {255} inl {256}}; `p k ..` lines (the
#                                P side) skipped with pside 1, else an error; at least 2
#                                samples, one worst line and nothing after it
#   plots::figures rf            the figures of a result file, {} when it is not there
#   plots::geom_roles ctx key rows cols what want
#                                the role matrix of the drawn layout from the cell's
#                                geometry check (build/<cell>/geom/ok/result.tcl, detail
#                                <key> roles: rows x cols, top row first; what names the
#                                sizing keys for the error) when that result has one, else
#                                want (the sizing placement): {roles src inputs}, src the
#                                title's words for where the roles come from
#   plots::worst_dnl_inl ctx sets rows title lead
#                                the plot of DNL and INL against the code of the worst
#                                sample of each netlist (sets: dicts {netlist file maxima
#                                worst}), one column each, DNL impulses over INL steps,
#                                the limits of the rows {dnl_row inl_row} (sizing
#                                `limits`) dashed; title: the multiplot title (the mode
#                                is added), lead: the caption's first words. Returns the
#                                plot's dict (data script size caption inputs)

namespace eval plots {
    namespace export rel f nlcolour maxabs
}

proc plots::rel {ctx path} {
    set b [file normalize [dict get $ctx build]]
    set p [file normalize $path]
    if {[string first $b/ $p] == 0} { return [string range $p [string length $b/] end] }
    return [file tail $p]
}

proc plots::f {x {d 6}} { return [format %.${d}f $x] }

proc plots::nlcolour {nl} {
    return [dict get {schematic #1f5fa8 rc #c0392b} $nl]
}

proc plots::maxabs {xs} {
    set m 0.0
    foreach x $xs { if {abs($x) > $m} { set m [expr {abs($x)}] } }
    return $m
}

proc plots::dnl_inl_file {f {pside 0}} {
    set maxima {}; set worst ""
    foreach l [hovrat::read_lines $f] {

        lassign $l n line
        if {$worst ne ""} { error "$f:$n: a line after the worst sample's" }
        set len [llength $line]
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
        if {$pside && [lindex $line 0] eq "p"} continue
        lassign $line k d i
        if {$len != 3 || ![string is integer -strict $k] || ![string is double -strict $d] || ![string is double -strict $i]} {
            error "$f:$n: a sample line is 'k max|DNL| max|INL|'"
        }
        lappend maxima [list $k $d $i]
    }
    if {$worst eq ""} { error "$f: no worst line (worst k seed {DNL} {INL})" }
    if {[llength $maxima] < 2} { error "$f: [llength $maxima] samples (at least 2)" }
    return [dict create maxima $maxima worst $worst]
}

# The folder of a Monte Carlo bench's files (samples.tcl, dnl_inl.tcl) for a plot: the
# condition whose files the bench's result names (flow/sim.tcl: the condition where the
# bench's first gated figure is worst, its own folder <label>/<bench>-<netlist>/), else
# the bench's own folder.
proc plots::mc_dir {ctx bench nl} {
    set dir [file join [dict get $ctx build] sim [dict get $ctx mode] $bench-$nl]
    set rf [file join $dir result.tcl]
    if {[file exists $rf] && ![catch {hovrat::read_result $rf} r] && [dict exists $r detail detail_condition]} {
        return [file join [file dirname $dir] [dict get $r detail detail_condition] $bench-$nl]
    }
    return $dir
}

proc plots::figures {rf} {
    if {![file exists $rf]} { return {} }
    set r [hovrat::read_result $rf]
    if {![dict exists $r figures]} { return {} }
    return [dict get $r figures]
}

proc plots::geom_roles {ctx key rows cols what want} {
    set gf [file join [dict get $ctx build] geom ok result.tcl]
    if {[file exists $gf]} {
        set g [hovrat::read_result $gf]
        if {[dict exists $g detail $key roles]} {
            set roles [dict get $g detail $key roles]
            if {[llength $roles] != $rows || [lsearch -not -exact [lmap row $roles {llength $row}] $cols] >= 0} {
                error "$gf: detail $key roles is not $rows x $cols ($what)"
            }
            set verdict [expr {[dict exists $g verdict] ? [dict get $g verdict] : "?"}]
            return [list $roles "roles of the drawn layout (geometry check, [rel $ctx $gf], verdict $verdict)" \
                [list [rel $ctx $gf]]]
        }
    }
    return [list $want "roles of the sizing placement (no geometry check result)" {}]
}

proc plots::worst_dnl_inl {ctx sets rows title lead} {
    set mode [dict get $ctx mode]
    lassign $rows rdnl rinl
    set lim [dict get $ctx sizing limits]
    set ldnl [dict get $lim $rdnl]; set linl [dict get $lim $rinl]
    set data {}; set S {}; set inputs {}; set capparts {}
    set ymax [expr {1.2 * max($ldnl, $linl)}]
    foreach s $sets {
        set nl [dict get $s netlist]
        lappend inputs [rel $ctx [dict get $s file]]
        set w [dict get $s worst]
        foreach v [list [maxabs [dict get $w dnl]] [maxabs [dict get $w inl]]] {
            if {1.1 * $v > $ymax} { set ymax [expr {1.1 * $v}] }
        }
        set L {}
        for {set n 0} {$n < 256} {incr n} {
            set d [if {$n < 255} { lindex [dict get $w dnl] $n } else { list NaN }]
            lappend L "$n $d [lindex [dict get $w inl] $n]"
        }
        lappend data $nl.dat "# code, DNL (step code -> code+1), INL (LSB); sample [dict get $w k], seed [dict get $w seed]\n[join $L \n]\n"
        lappend capparts "$nl sample [dict get $w k] (seed [dict get $w seed]) of [llength [dict get $s maxima]]"
    }
    set ncol [llength $sets]
    set yr [format %.2f [expr {ceil($ymax * 20.0) / 20.0}]]
    lappend S "set multiplot layout 2,$ncol title \"$title, mode $mode\" font 'sans,11'"
    lappend S "set xrange \[0:255\]" "set xtics 32" "set mxtics 2" "set grid xtics ytics lc rgb '#dddddd'" \
        "set key top left box opaque" "set yrange \[-$yr:$yr\]" "set xlabel 'code'"
    foreach what {DNL INL} col {2 3} l [list $ldnl $linl] {
        foreach s $sets {
            set nl [dict get $s netlist]
            set w [dict get $s worst]
            set c [nlcolour $nl]
            lappend S "set title '$what, $nl netlist, sample [dict get $w k] of [llength [dict get $s maxima]]'" \
                "set ylabel '$what (LSB)'"
            set style [expr {$what eq "DNL" ? "with impulses lw 1.5" : "with steps lw 1.5"}]
            lappend S "plot '$nl.dat' using 1:$col $style lc rgb '$c' title '$what, sample [dict get $w k]', \\\n     $l with lines dt 2 lc rgb '#333333' title 'row limit +-$l LSB', -$l with lines dt 2 lc rgb '#333333' notitle"
        }
    }
    lappend S "unset multiplot"
    set cap "$lead: [join $capparts {; }]; dashed: the limits of rows $rdnl, $rinl (which gate mean + 3 sigma of the per-sample maximum)"
    return [dict create data $data script [join $S \n] size [list [expr {max(720, $ncol * 560)}] 720] caption $cap inputs $inputs]
}
