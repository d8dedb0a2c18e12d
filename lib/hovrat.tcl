# hovrat.tcl: the project's glue library (tclsh 8.6; tcllib only where said).
#
#   source [file join $root lib hovrat.tcl]
#
# Kit and tool checks, the netlist generator (one source, two forms), the spec table
# reader, verdicts, result files and the unmet list. Errors that come from a file name
# the file and line.

namespace eval hovrat {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc hovrat::root {} { variable root; return $root }

# ---------------------------------------------------------------- kit and tools

# The kit folder, or an error starting with "nokit:". A kit is accepted when the files
# the flow reads are there: hv MOS corner and mismatch libraries, the OSDI models, the
# Magic rc file and the KLayout DRC and LVS runners.
proc hovrat::kitdir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "nokit: PDK_ROOT is not set; the kit is expected at \$PDK_ROOT/ihp-sg13g2"
    }
    set k [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach f {
        libs.tech/ngspice/models/cornerMOShv.lib
        libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib
        libs.tech/ngspice/osdi/psp103.osdi
        libs.tech/magic/ihp-sg13g2.magicrc
        libs.tech/klayout/tech/drc/run_drc.py
        libs.tech/klayout/tech/lvs/run_lvs.py
    } {
        if {![file exists [file join $k $f]]} {
            error "nokit: \$PDK_ROOT/ihp-sg13g2/$f is missing (PDK_ROOT=$::env(PDK_ROOT)); not the IHP SG13G2 kit"
        }
    }
    return $k
}

# Path of a tool, or an error naming it.
proc hovrat::need_tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "missing tool: $name is not on PATH" }
    return [lindex $p 0]
}

# $PYTHON_EXE with the klayout module, or an error naming it.
proc hovrat::python_exe {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "missing tool: PYTHON_EXE is not set (a Python with the klayout module)"
    }
    set p $::env(PYTHON_EXE)
    if {![file executable $p]} { error "missing tool: PYTHON_EXE=$p is not executable" }
    return $p
}

# ---------------------------------------------------------------- netlists

# Read a source netlist (X-calls, @name placeholders) and write it in one of two forms:
#   sim  X-calls of the kit subcircuits, w/l in um with a unit
#   cdl  element letters for KLayout LVS: M d g s b model W= L= (total W = w * m)
# sizing: dict of name -> value in um. overrides: dict instance -> dict of w/l/m values
# (used to plant faults). Returns the text.
proc hovrat::netlist {srcfile sizing form {overrides {}}} {
    if {$form ni {sim cdl}} { error "hovrat::netlist: form must be sim or cdl, got '$form'" }
    set fh [open $srcfile]; set lines [split [read $fh] \n]; close $fh
    set out {}
    set n 0
    set seen {}
    foreach line $lines {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*" || [string index $t 0] eq "."} {
            lappend out $line
            continue
        }
        if {[string toupper [string index $t 0]] ne "X"} {
            error "$srcfile:$n: only X-calls of kit devices may stand in a source netlist: $t"
        }
        # X<name> nodes... model k=v ...
        set toks [regexp -all -inline {\S+} $t]
        set params {}
        set pos {}
        foreach tok $toks {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $tok -> k v]} {
                if {[regexp {^@(\w+)$} $v -> ref]} {
                    if {![dict exists $sizing $ref]} {
                        error "$srcfile:$n: @$ref is not a sizing value"
                    }
                    set v [dict get $sizing $ref]
                } elseif {![string is double -strict $v]} {
                    error "$srcfile:$n: parameter $k=$v is neither a number nor @name"
                }
                dict set params $k $v
            } else {
                lappend pos $tok
            }
        }
        set inst [lindex $pos 0]
        set model [lindex $pos end]
        set nodes [lrange $pos 1 end-1]
        if {[dict exists $seen $inst]} { error "$srcfile:$n: instance $inst defined twice" }
        dict set seen $inst $n
        if {[dict exists $overrides $inst]} {
            set params [dict merge $params [dict get $overrides $inst]]
        }
        switch -- $model {
            sg13_hv_nmos - sg13_hv_pmos {
                if {[llength $nodes] != 4} { error "$srcfile:$n: $inst: a MOS takes 4 nodes" }
                foreach k {w l} {
                    if {![dict exists $params $k]} { error "$srcfile:$n: $inst has no $k" }
                }
                set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
                set m  [expr {[dict exists $params m] ? [dict get $params m] : 1}]
                set w [dict get $params w]; set l [dict get $params l]
                if {$form eq "sim"} {
                    lappend out [format "%s %s %s w=%gu l=%gu ng=%d m=%d" \
                        $inst [join $nodes] $model $w $l $ng $m]
                } else {
                    lappend out [format "M%s %s %s W=%gu L=%gu" \
                        [string range $inst 1 end] [join $nodes] $model [expr {$w * $m}] $l]
                }
            }
            rppd - rsil - rhigh {
                if {[llength $nodes] != 3} { error "$srcfile:$n: $inst: a resistor takes 3 nodes" }
                set w [dict get $params w]; set l [dict get $params l]
                set b [expr {[dict exists $params b] ? [dict get $params b] : 0}]
                set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
                if {$form eq "sim"} {
                    lappend out [format "%s %s %s w=%gu l=%gu b=%d m=%d" \
                        $inst [join $nodes] $model $w $l $b $m]
                } else {
                    lappend out [format "R%s %s %s w=%gu l=%gu b=%d m=%d" \
                        [string range $inst 1 end] [join $nodes] $model $w $l $b $m]
                }
            }
            cap_cmim {
                if {[llength $nodes] != 2} { error "$srcfile:$n: $inst: a MIM cap takes 2 nodes" }
                set w [dict get $params w]; set l [dict get $params l]
                if {$form eq "sim"} {
                    lappend out [format "%s %s %s w=%gu l=%gu" $inst [join $nodes] $model $w $l]
                } else {
                    lappend out [format "C%s %s %s w=%gu l=%gu" \
                        [string range $inst 1 end] [join $nodes] $model $w $l]
                }
            }
            default {
                error "$srcfile:$n: $inst: model '$model' is not a kit device this flow knows"
            }
        }
    }
    foreach inst [dict keys $overrides] {
        if {![dict exists $seen $inst]} { error "hovrat::netlist: override for unknown instance $inst" }
    }
    return [join $out \n]
}

proc hovrat::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# ---------------------------------------------------------------- result files

# Write a step's result dict to path (see docs/flow.md), one key a line.
proc hovrat::write_result {path result} {
    file mkdir [file dirname $path]
    set tmp $path.tmp
    set fh [open $tmp w]
    dict for {k v} $result { puts $fh [list $k $v] }
    close $fh
    file rename -force $tmp $path
    return $path
}

# Read a result dict; an error names the file (and the line for a malformed one).
proc hovrat::read_result {path} {
    if {![file readable $path]} { error "$path: no result (has the step run?)" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set d {}
    set n 0
    set buf ""
    set start 0
    foreach line $lines {
        incr n
        if {$buf eq ""} {
            if {[string trim $line] eq ""} continue
            set start $n
        }
        append buf $line \n
        if {![info complete $buf]} continue
        if {[catch {llength $buf} len] || $len != 2} {
            error "$path:$start: a result line is 'key value', got: [string trim $buf]"
        }
        dict set d [lindex $buf 0] [lindex $buf 1]
        set buf ""
    }
    if {$buf ne ""} { error "$path:$start: unbalanced braces" }
    return $d
}

# Seconds since an earlier [clock milliseconds].
proc hovrat::since {t0} {
    return [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# Run a command with its output in logfile; returns the exit code (never raises on a
# non-zero exit). A missing program raises "missing tool: ...".
proc hovrat::run {logfile args} {
    need_tool [lindex $args 0]
    file mkdir [file dirname $logfile]
    set rc [catch {exec {*}$args >& $logfile} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    error "[lindex $args 0]: $msg"
}

# An ngspice run folder: .spiceinit with absolute OSDI paths and one thread.
proc hovrat::spice_rundir {dir} {
    set k [kitdir]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach o {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fh "osdi [file join $k libs.tech ngspice osdi $o.osdi]"
    }
    close $fh
    return $dir
}
