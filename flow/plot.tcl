# plot.tcl: the datasheet's plots of a cell (gnuplot, PNG).
#
#   tclsh flow/plot.tcl <ci|full> <cell> <pngdir>
#
# A cell declares its plots in cells/<cell>/cell.tcl (key `plots`: plot names, in datasheet
# order); plot <name> is cells/<cell>/plots/<name>.tcl, which defines
#     proc <cell>::plot::<name> {ctx}
# ctx: dict cell, mode, build (the cell's build folder, build/<cell>), sizing (the cell's
# sizing dict, when it has sizing.tcl). From result files only, the proc returns a dict:
#     skip    why nothing can be drawn (its inputs are missing): nothing else is needed
#     data    {file text ...}  data files for gnuplot (plain names, written to the work
#             folder, the script's current folder)
#     script  the gnuplot commands; the terminal and output lines are added here
#     size    {width height} in pixels (default 900 600)
#     caption the datasheet's text under the plot (markdown, one line)
#     inputs  the result files read (relative to the cell's build folder), a record
# Work folder: build/<cell>/plots/<mode>/<name>/ (data, <name>.gp, gnuplot.log, the
# record result.tcl: step plot, state drawn|skipped, detail {png caption reason inputs});
# the PNG is copied to <pngdir>/<name>.png (`make`: cells/<cell>/datasheet/, beside the
# committed datasheet; `make test`: build/<cell>/datasheet.ci/), and a skipped plot's old
# PNG there is removed. flow/report.tcl links the drawn ones from the datasheet.
# Terminal pngcairo at a fixed size and font: the same inputs give a byte-identical PNG
# (no time or path is written into it).
# Exit 0 when every plot is drawn or skipped for missing inputs (a cell with no plots
# does nothing and needs no gnuplot); 2 on an error (missing gnuplot, a plot file that is
# missing or fails, gnuplot failing), named with its file.

source [file join [file dirname [info script]] .. lib hovrat.tcl]

namespace eval hplot {}

# The plot names a cell declares (empty when none); an error names cell.tcl.
proc hplot::names {cell} {
    set d [hovrat::cell $cell]
    if {![dict exists $d plots]} { return {} }
    set names [dict get $d plots]
    foreach n $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {
            error "[file join cells $cell cell.tcl]: plot name '$n' is not a plain word"
        }
    }
    return $names
}

# Draw one plot; returns its record (the dict written to result.tcl).
proc hplot::draw {mode cell name ctx pngdir} {
    set src [file join [hovrat::root] cells $cell plots $name.tcl]
    if {![file readable $src]} {
        error "[file join cells $cell cell.tcl]: plot $name has no definition [file join cells $cell plots $name.tcl]"
    }
    set proc ::${cell}::plot::$name
    if {[info commands $proc] eq ""} {
        namespace eval ::${cell}::plot {}
        uplevel #0 [list source $src]
    }
    if {[info commands $proc] eq ""} { error "[file join cells $cell plots $name.tcl]: defines no proc ${cell}::plot::$name" }
    if {[catch {$proc $ctx} p]} {
        error "[file join cells $cell plots $name.tcl]: $p"
    }
    set work [file join [hovrat::build_dir] $cell plots $mode $name]
    file delete -force $work
    file mkdir $work
    set png [file join $pngdir $name.png]
    set rec [dict create step plot name $name mode $mode]
    set inputs [expr {[dict exists $p inputs] ? [dict get $p inputs] : {}}]
    if {[dict exists $p skip]} {
        file delete -force $png
        dict set rec state skipped
        dict set rec detail [dict create reason [dict get $p skip] inputs $inputs]
        hovrat::write_result [file join $work result.tcl] $rec
        return $rec
    }
    foreach k {script caption} {
        if {![dict exists $p $k]} { error "[file join cells $cell plots $name.tcl]: ${cell}::plot::$name returned no $k" }
    }
    lassign [expr {[dict exists $p size] ? [dict get $p size] : {900 600}}] w h
    foreach {f text} [expr {[dict exists $p data] ? [dict get $p data] : {}}] {
        if {[file tail $f] ne $f} { error "[file join cells $cell plots $name.tcl]: data file '$f' is not a plain name" }
        hovrat::write_file [file join $work $f] $text
    }
    set gp [join [list \
        "# $cell plot $name (flow/plot.tcl; cells/$cell/plots/$name.tcl)" \
        "set terminal pngcairo size $w,$h font 'sans,10' noenhanced" \
        "set output '$name.png'" \
        [dict get $p script] \
        "unset output"] \n]
    hovrat::write_file [file join $work $name.gp] "$gp\n"
    set gnuplot [hovrat::need_tool gnuplot]
    set here [pwd]
    cd $work
    set rc [catch {exec $gnuplot $name.gp >& gnuplot.log < /dev/null} msg]
    cd $here
    set out [file join $work $name.png]
    if {$rc || ![file exists $out] || [file size $out] == 0} {
        error "gnuplot failed on [file join $work $name.gp] (see [file join $work gnuplot.log]): [hovrat::log_tail [file join $work gnuplot.log]]"
    }
    file mkdir $pngdir
    file copy -force $out $png
    dict set rec state drawn
    dict set rec detail [dict create png [file normalize $png] caption [dict get $p caption] inputs $inputs]
    hovrat::write_result [file join $work result.tcl] $rec
    return $rec
}

proc hplot::main {argv} {
    lassign $argv mode cell pngdir
    if {[llength $argv] != 3 || $mode ni {ci full}} {
        error "usage: tclsh flow/plot.tcl <ci|full> <cell> <pngdir>"
    }
    set names [names $cell]
    if {![llength $names]} {
        puts "plot: $cell declares no plots"
        return
    }
    hovrat::need_tool gnuplot
    set ctx [dict create cell $cell mode $mode build [file join [hovrat::build_dir] $cell]]
    if {[file exists [file join [hovrat::root] cells $cell sizing.tcl]]} {
        dict set ctx sizing [hovrat::cell_sizing $cell]
    }
    foreach n $names {
        set rec [draw $mode $cell $n $ctx $pngdir]
        if {[dict get $rec state] eq "drawn"} {
            puts "plot: $cell $n -> [file join $pngdir $n.png]"
        } else {
            puts "plot: $cell $n skipped: [dict get $rec detail reason]"
        }
    }
}

if {[catch {hplot::main $argv} msg]} {
    puts stderr "plot: $msg"
    exit 2
}
