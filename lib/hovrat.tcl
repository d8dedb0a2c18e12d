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
    if {![file isdirectory $k]} {
        error "nokit: no folder \$PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$::env(PDK_ROOT)); the IHP SG13G2 kit is expected there"
    }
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

# The kit's local mismatch coefficients of one hv MOS model (sg13g2_moshv_mismatch.lib):
# dict A_VT (V um, delvto_mm: 1-sigma VT shift of a 1 um^2 device) and A_beta (relative
# um, factuo_mm: 1-sigma mobility factor of a 1 um^2 device). dev: hv_nmos | hv_pmos.
# The Monte Carlo checks keep a parser of their own (tests/agree_rout_mc.tcl).
proc hovrat::kit_mismatch {kitdir {dev hv_nmos}} {
    set f [file join $kitdir libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    if {![file readable $f]} {
        error "nokit: $f not readable (is \$PDK_ROOT/ihp-sg13g2 the IHP SG13G2 kit?)"
    }
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set got {}
    set n 0
    foreach line $lines {
        incr n
        if {[regexp "^\\s*\\.param\\s+sg13g2_${dev}_(delvto|factuo)_mm\\s*=\\s*(\\S+)" $line -> k v]} {
            if {![string is double -strict $v]} {
                error "$f:$n: $dev ${k}_mm is not a number: $v"
            }
            dict set got $k $v
        }
    }
    foreach k {delvto factuo} {
        if {![dict exists $got $k]} { error "$f: no sg13g2_${dev}_${k}_mm line" }
    }
    return [dict create A_VT [dict get $got delvto] A_beta [dict get $got factuo]]
}

# The kit's rppd model figures the hand analysis of a resistor cell uses: dict
#   rsh      {typ R bcs R wcs R}  sheet resistance (ohm/sq) of cornerRES.lib res_<corner>
#   smm_rsh  relative sigma of rsh, % um (a 1 um^2 body: Pelgrom, / sqrt(W L))
#   smm_w smm_l  absolute sigma of the body W and L (um), of a 1 um long / wide body
#   rzspec   head (contact) resistance, ohm m (each head rzspec / W)
#   rqrc     the part of a head that an extraction draws itself (postsim=1 removes it)
#   dw       W offset of the model's effective width (um): weff = w + dw
#   tc1 tc2 tc1rc  temperature coefficients of body and head (1/K, 1/K^2)
# from resistors_mod_mismatch.lib (subckt rppd and model res_rppd) and cornerRES.lib.
# Errors name the file (and line).
proc hovrat::kit_rppd {kitdir} {
    set d [file join $kitdir libs.tech ngspice models]
    set out {}
    set f [file join $d cornerRES.lib]
    if {![file readable $f]} { error "nokit: $f not readable (is \$PDK_ROOT/ihp-sg13g2 the IHP SG13G2 kit?)" }
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set sec ""; set n 0
    foreach line $lines {
        incr n
        if {[regexp -nocase {^\s*\.lib\s+res_(typ|bcs|wcs)\s*$} $line -> s]} { set sec [string tolower $s]; continue }
        if {[regexp -nocase {^\s*\.endl} $line]} { set sec ""; continue }
        if {$sec ne "" && [regexp {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)} $line -> v]} {
            if {![string is double -strict $v]} { error "$f:$n: rsh_rppd '$v' is not a number" }
            dict set out rsh $sec $v
        }
    }
    foreach s {typ bcs wcs} {
        if {![dict exists $out rsh $s]} { error "$f: no rsh_rppd in section res_$s" }
    }
    set f [file join $d resistors_mod_mismatch.lib]
    if {![file readable $f]} { error "nokit: $f not readable" }
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set in 0; set n 0
    foreach line $lines {
        incr n
        if {[regexp -nocase {^\s*\.subckt\s+rppd\s} $line]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $line]} { set in 0; break }
        if {!$in} continue
        foreach {key pat} {
            smm_rsh {smm_rsh\s*=\s*([-+0-9.eE]+)}
            smm_w   {smm_w\s*=\s*([-+0-9.eE]+)}
            smm_l   {smm_l\s*=\s*([-+0-9.eE]+)}
            rzspec  {rzspec\s*=\s*([-+0-9.eE]+)}
            rqrc    {rqrc\s*=\s*([-+0-9.eE]+)}
            dw      {weff\s*=\s*w\s*\+\s*([-+0-9.eE]+)}
            tc1     {^\s*\+\s*tc1\s*=\s*([-+0-9.eE]+)}
            tc2     {^\s*\+\s*tc2\s*=\s*([-+0-9.eE]+)}
            tc1rc   {tc1rc\s*=\s*([-+0-9.eE]+)}
            xw      {^\s*\+\s*xw\s*=\s*([-+0-9.eE]+)}
        } {
            if {![dict exists $out $key] && [regexp $pat $line -> v]} {
                if {![string is double -strict $v]} { error "$f:$n: rppd $key '$v' is not a number" }
                dict set out $key $v
            }
        }
    }
    foreach key {smm_rsh smm_w smm_l rzspec rqrc dw tc1 tc2 tc1rc xw} {
        if {![dict exists $out $key]} { error "$f: the rppd subckt has no $key" }
    }
    # the model's effective width: weff = w + dw (m) in the subckt, and the r3_cmc model
    # widens it once more by xw (um): the body is rsh L / (W + dw + xw) (kit-notes: +12 nm)
    dict set out dw [expr {[dict get $out dw] * 1e6 + [dict get $out xw]}]
    return $out
}

# ---------------------------------------------------------------- Magic's GDS read of resistors
# Magic's GDS input makes the resistor types only where a resistor marker (POLYRES,
# RESDEF) and EXTBLOCK meet within one cell, and the EXTBLOCK of a Magic-drawn rppd is the
# top cell's MASKHINTS_EXTBLOCK (kit-notes) while the marker is in the generator's cell:
# read as is, the resistors vanish. Every Magic read of a layout with resistors (the R+C
# extraction, the geometry check's connectivity) therefore flattens on input the cells
# that hold a marker and every cell above one, except the top.

# The cells of a GDS to flatten on input (see above), sorted; the marker layers' GDS
# numbers from the kit's cifin rules. A GDS the Tcl reader (flow/gds.tcl) cannot parse
# gives none (Magic then reports what is wrong with it); a kit without the cifin file is
# an error starting nokit:. lib: the file as gds::read gave it, when the caller has it.
proc hovrat::flat_on_read {gdsfile top {lib ""}} {
    set cif [file join [kitdir] libs.tech magic ihp-sg13g2-cifin.tech]
    if {![file readable $cif]} { error "nokit: $cif not readable" }
    set fh [open $cif]; set ctext [read $fh]; close $fh
    set marks {}
    foreach m {POLYRES RESDEF} {
        if {![regexp -line "^\\s*calma\\s+$m\\s+(\\d+)\\s+(\\d+)\\s*$" $ctext -> ln dt]} {
            error "$cif: no `calma $m <layer> <datatype>` line"
        }
        lappend marks $ln/$dt
    }
    if {![llength [info commands ::gds::read]]} {
        source [file join [root] flow gds.tcl]
    }
    if {$lib eq "" && [catch {gds::read $gdsfile} lib]} { return {} }
    # per cell: does it hold a marker, which cells does it use
    set holds {}; set uses {}
    dict for {c els} [dict get $lib cells] {
        dict set holds $c 0
        dict set uses $c {}
        foreach el $els {
            set k [dict get $el kind]
            if {$k in {SREF AREF}} {
                dict lappend uses $c [dict get $el sname]
            } elseif {$k eq "BOUNDARY" || $k eq "PATH" || $k eq "BOX"} {
                if {"[dict get $el layer]/[dict get $el datatype]" in $marks} { dict set holds $c 1 }
            }
        }
    }
    # a cell is flattened when it holds a marker or any cell below it does
    set memo {}
    set out {}
    foreach c [lsort [dict keys $holds]] {
        if {$c ne $top && [holds_marker $c $holds $uses memo {}]} { lappend out $c }
    }
    return $out
}

proc hovrat::holds_marker {c holds uses memovar stack} {
    upvar 1 $memovar memo
    if {[dict exists $memo $c]} { return [dict get $memo $c] }
    if {![dict exists $holds $c] || $c in $stack} { return 0 }
    set r [dict get $holds $c]
    foreach s [lsort -unique [dict get $uses $c]] {
        if {!$r && [holds_marker $s $holds $uses memo [concat $stack [list $c]]]} { set r 1 }
    }
    dict set memo $c $r
    return $r
}

# The Magic script lines that flatten those cells as the GDS is read (before `gds read`).
proc hovrat::magic_flatglob {cells} {
    set fl ""
    foreach c $cells {
        # flatglob takes a glob pattern: escape the pattern characters of a cell name
        append fl "gds flatglob [list [regsub -all {([][*?\\])} $c {\\\1}]]\n"
    }
    return $fl
}

# x rounded up onto grid (1e-9 of a grid step of slack: 0.1 * 3 stays 0.3).
proc hovrat::round_to {x grid} {
    return [expr {$grid * ceil($x / $grid - 1e-9)}]
}

# The Pelgrom sizing of a unit current source (hv nmos, square law, strong inversion):
# a unit of two halves of drain current i_half each must have relative current sigma
# sig_des. sigma(I)/I = Aeff / sqrt(W L) with Aeff = hypot(gm/I A_VT, A_beta) and
# gm/I = 2 / Vov; W/L from the square law I = kp/2 W/L Vov^2 (kp 81e-6 A/V^2: tt 27 C,
# L 9 um, near 4 uA; Vov 0.30 V). W and L of a half rounded up to 0.1 um and held in the
# hv nmos model range per finger (kit: W 0.3-10 um, L 0.45-10 um; outside: an error
# naming who). Returns dict Vov kp gm_I Aeff (relative um) WL_unit WL_half (um^2)
# WoverL W_half L_half (um) sigU_pred (the sigma the rounded W, L give).
proc hovrat::pelgrom_wl {who sig_des i_half A_VT A_beta {Vov 0.30} {kp 81e-6}} {
    set gm_I    [expr {2.0 / $Vov}]
    set Aeff    [expr {hypot($gm_I * $A_VT, $A_beta)}]
    set WL_unit [expr {($Aeff / $sig_des) ** 2}]        ;# um^2, two halves
    set WL_half [expr {$WL_unit / 2.0}]
    set WoverL  [expr {2.0 * $i_half / ($kp * $Vov * $Vov)}]
    set W_half  [round_to [expr {sqrt($WL_half * $WoverL)}] 0.1]
    set L_half  [round_to [expr {sqrt($WL_half / $WoverL)}] 0.1]
    foreach {name v lo hi} [list W $W_half 0.3 10.0 L $L_half 0.45 10.0] {
        if {$v < $lo || $v > $hi} {
            error "$who: $name = $v um outside the hv nmos model range $lo..$hi um"
        }
    }
    set sigU_pred [expr {$Aeff / sqrt(2.0 * $W_half * $L_half)}]
    return [dict create Vov $Vov kp $kp gm_I $gm_I Aeff $Aeff WL_unit $WL_unit  WL_half $WL_half WoverL $WoverL W_half $W_half L_half $L_half sigU_pred $sigU_pred]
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

# A length in um as the netlists write it (%g plus the unit u): tests build the lines they
# expect with it, so a resize in sizing.tcl moves both and a drift between them fails.
proc hovrat::um_text {v} { return [format %gu $v] }

# The two lines the netlist writer makes of one kit MOS: sim (X-call) and cdl form.
proc hovrat::mos_lines {inst nodes model w l {ng 1} {m 1}} {
    return [list \
        [format "%s %s %s w=%s l=%s ng=%d m=%d" $inst [join $nodes] $model [um_text $w] [um_text $l] $ng $m] \
        [format "M%s %s %s W=%s L=%s" [string range $inst 1 end] [join $nodes] $model \
            [um_text [expr {$w * $m}]] [um_text $l]]]
}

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
                lappend out [lindex [mos_lines $inst $nodes $model $w $l $ng $m] \
                    [expr {$form eq "sim" ? 0 : 1}]]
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

# The ports of `.subckt <cell>` in a SPICE or CDL file, in order, as written. The line goes
# on over the lines right after it whose first non-blank character is + (as the KLayout
# reader joins them); the ports end at the first parameter (name=value, PARAMS:). The cell
# name matches in any case (SPICE). Errors name the file and line: no .subckt of the
# cell, a second one, one without ports.
proc hovrat::subckt_pins {path cell} {
    if {![file readable $path]} { error "bad input: $path: no such netlist file" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set at 0; set ports {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} [lindex $lines $i] -> name rest]} continue
        if {![string equal -nocase $name $cell]} continue
        if {$at} { error "bad input: $path:[expr {$i + 1}]: a second .subckt $cell (the first at line $at)" }
        set at [expr {$i + 1}]
        while {$i + 1 < $n && [regexp {^\s*\+(.*)$} [lindex $lines $i+1] -> more]} {
            incr i
            append rest " " $more
        }
        foreach tok [regexp -all -inline {\S+} $rest] {
            if {[string equal -nocase $tok PARAMS:]} break
            if {[string index $tok 0] eq "="} { set ports [lrange $ports 0 end-1]; break }
            if {[string match *=* $tok]} break
            lappend ports $tok
        }
        if {![llength $ports]} { error "bad input: $path:$at: .subckt $cell has no ports" }
    }
    if {!$at} { error "bad input: $path has no .subckt $cell" }
    return $ports
}

# The port faults of a cell's LVS inputs against its declared pins (cell.tcl pins, in
# order): the CDL's .subckt ports must be the declared pins in the declared order (a cell is
# placed by position, by every bench and parent), the layout's top-level pins the declared
# set (a layout has no order). Names compare case-blind (SPICE, the deck). Returns a list
# of readable faults naming the ports; empty when all agree.
proc hovrat::port_faults {declared cdl layout} {
    set D [string toupper $declared]; set C [string toupper $cdl]; set L [string toupper $layout]
    set faults {}
    set cnt {}
    foreach p $C { dict incr cnt $p }
    dict for {p k} $cnt {
        if {$k > 1} { lappend faults "CDL .subckt: port $p given $k times" }
    }
    foreach p $D {
        if {$p ni $C} { lappend faults "CDL .subckt: declared pin $p missing" }
    }
    foreach p [dict keys $cnt] {
        if {$p ni $D} { lappend faults "CDL .subckt: port $p is not a declared pin" }
    }
    if {![llength $faults] && $C ne $D} {
        set diff {}; set k 0
        foreach c $C d $D {
            incr k
            if {$c ne $d} { lappend diff [list $k $c $d] }
        }
        if {[llength $diff] == 2 && [lindex $diff 0 1] eq [lindex $diff 1 2]
            && [lindex $diff 1 1] eq [lindex $diff 0 2]} {
            lappend faults "CDL .subckt: ports [lindex $diff 0 2] and [lindex $diff 1 2] exchanged\
                (positions [lindex $diff 0 0] and [lindex $diff 1 0] hold [lindex $diff 0 1] and\
                [lindex $diff 1 1])"
        } else {
            lappend faults "CDL .subckt: port order differs from the declared pins at\
                [join [lmap x $diff { format "position %d (%s, declared %s)" {*}$x }] {, }]"
        }
    }
    # a net with several pin labels is named by them all, comma-joined (KLayout): a short
    set lcnt {}
    foreach p $L {
        set parts [split $p ,]
        if {[llength $parts] > 1} {
            lappend faults "layout: pins [join $parts { and }] on one net"
        }
        foreach q $parts { dict incr lcnt $q }
    }
    dict for {p k} $lcnt {
        if {$k > 1} { lappend faults "layout: top-level pin $p on $k nets" }
        if {$p ni $D} { lappend faults "layout: top-level pin $p is not a declared pin" }
    }
    foreach p $D {
        if {![dict exists $lcnt $p]} { lappend faults "layout: declared pin $p has no top-level pin" }
    }
    return $faults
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

# The lines of a file of one Tcl list a line (the files a bench writes beside its
# result.tcl, e.g. samples.tcl, dnl_inl.tcl; read by the checks and the plots): list of
# {n line}, n the line number, blank lines skipped; a line that is not a list is an error
# naming the file and line.
proc hovrat::read_lines {path} {
    set fh [open $path]; set t [read $fh]; close $fh
    set out {}
    set n 0
    foreach line [split $t \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} { error "$path:$n: not a Tcl list" }
        lappend out [list $n $line]
    }
    return $out
}


# The layout variant a sign-off step judges: its run folder's name (build/<cell>/<step>/<variant>).
proc hovrat::variant_of {rundir} {
    return [file tail $rundir]
}

# A step that could not run (missing tool, kit or input): its result with verdict fail,
# the seconds so far and detail {error msg ...extra}, the message on stderr; returns 2
# (the exit code that stops the build).
proc hovrat::step_error {res resfile t0 step msg {extra {}}} {
    dict set res verdict fail
    dict set res seconds [since $t0]
    dict set res detail [concat [list error $msg] $extra]
    catch {write_result $resfile $res}
    puts stderr "$step: error: $msg"
    return 2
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
    set rc [catch {exec {*}$args >& $logfile < /dev/null} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    error "[lindex $args 0]: $msg"
}

# Magic in batch mode, staged so that the same input gives the same output. Magic's
# R+C extraction (extresist) orders nodes and resistors by their memory addresses, so
# its network (resistor count and values) moved from run to run with the heap layout:
# address randomisation, the environment's size, the lengths of the paths it was given.
# So Magic runs without address randomisation (setarch -R), in a fixed minimal
# environment (env -i: PATH, PDK_ROOT, PDK, HOME the run folder), in a fresh folder of
# fixed name length (/tmp/hvx.XXXXXXXX) holding its inputs under fixed names, and the
# script names every file relative to it. What stays: the Magic build, the kit path and
# the C library (the README says so).
#   rundir  receives every file Magic wrote, and its log (log name)
#   script  the Magic script text (relative paths only)
#   inputs  {name file ...}: each file is copied into the run folder as name
# Returns Magic's exit code; a missing tool is an error starting "missing tool".
proc hovrat::magic_batch {rundir script inputs {log magic.log}} {
    set kit [kitdir]
    set magic [need_tool magic]
    if {[auto_execok setarch] eq ""} {
        error "missing tool: setarch is not on PATH (util-linux; Magic runs without address randomisation so that an extraction is repeatable)"
    }
    set tmp [exec mktemp -d /tmp/hvx.XXXXXXXX]
    try {
        dict for {name f} $inputs {
            if {![file readable $f]} { error "missing file: $f" }
            file copy -force $f [file join $tmp $name]
        }
        write_file [file join $tmp run.tcl] $script
        set path [join [list [file dirname $magic] /usr/local/bin /usr/bin /bin] :]
        set rc [catch {exec setarch $::tcl_platform(machine) -R env -i -C $tmp \
            PATH=$path PDK_ROOT=$::env(PDK_ROOT) PDK=ihp-sg13g2 HOME=$tmp \
            magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] \
            run.tcl >& [file join $tmp $log] < /dev/null} msg opts]
        file mkdir $rundir
        foreach f [glob -nocomplain -directory $tmp -tails *] {
            if {![dict exists $inputs $f]} { file copy -force [file join $tmp $f] $rundir }
        }
    } finally {
        file delete -force $tmp
    }
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    error "magic: $msg"
}

# The last error-looking lines of a tool's log, for a message that names the cause.
proc hovrat::log_tail {log {n 3}} {
    if {[catch {open $log} fh]} { return "no log $log" }
    set lines [split [string trim [read $fh]] \n]; close $fh
    set err [lsearch -all -inline -regexp $lines {(?i)error|not exist|no such|exception}]
    set pick [expr {[llength $err] ? $err : $lines}]
    set pick [lmap l [lrange $pick end-[expr {$n - 1}] end] { string range $l 0 199 }]
    return "[join $pick { | }] (log $log)"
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

# ---------------------------------------------------------------- the spec table

namespace eval hovrat {
    variable row_keys_required {cell kind specified limit unit side stat bench figure netlists cond}
    variable row_keys_optional {fig why res pending}
    variable kinds  {binding stretch}
    variable sides  {min max}
    variable stats  {typical worst sigma mean+3sigma count sign-off}
    variable units  {uA 1e6 nA 1e9 A 1 V 1 mV 1e3 MOhm 1e-6 Ohm 1 % 100 LSB 1 mW 1e3 us 1e6
                     dB 1 dBFS 1 mm2 1 count 1}
    variable kit_corners {tt ss ff sf fs}
    variable res_corners {typ bcs wcs}
    # the RC corners of the kit's Magic extraction: style ngspice() (nom) and its variants
    # (hrhc ...: high/low wire and via resistance, high/low capacitance; lvs is no RC corner)
    variable rc_corners {nom hrhc lrhc hrlc lrlc}
    variable netlist_kinds {schematic rc layout}
    # items (spec command `item`): what the specification asks for that is not a row
    variable item_keys_required {kind what done}
    variable item_keys_optional {note}
    variable item_kinds {release next}
    # criterion kind -> its fields (hovrat::spec_item checks the form, criterion_met the fact)
    variable criterion_fields {cell {cell} variant {cell variant} case {cell case}
                               bench {cell bench} file {path}}
}

# The spec table: spec/spec.tcl, or $HOVRAT_SPEC when set (the tests' altered tables; every
# reader of the table, benches included, then reads the same file).
proc hovrat::spec_file {} {
    if {[info exists ::env(HOVRAT_SPEC)] && $::env(HOVRAT_SPEC) ne ""} { return $::env(HOVRAT_SPEC) }
    return [file join [root] spec spec.tcl]
}

# A cell is built when it has a declaration cells/<cell>/cell.tcl: its binding rows are
# gated by `make test` (a miss fails); rows of cells not built yet go to the unmet list.
proc hovrat::cell_built {cell} {
    return [file isfile [file join [root] cells $cell cell.tcl]]
}

# A cell's declaration (cells/<cell>/cell.tcl, proc <cell>::cell): a dict with
#   pins           the subckt pins in order
#   benches        the bench names, in run order
#   bench_netlists bench -> the netlists it runs on (cell.tcl: benches {name {netlists} ..})
#   netlists       every netlist some bench runs on
#   reads          bench -> the benches whose results it reads (on the same netlist)
#   variants       the layout variant names, ok first: the cell and its planted layout
#                  faults (cell.tcl: variants {name {..} ..}; hovrat::variant gives one in full)
# and what the cell declares for conditions, geom, extract, plots. The shared flow takes
# every cell-specific name from here. Errors name the file.
proc hovrat::cell {cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { error "bad input: '$cell' is not a cell name" }
    set dir [file join [root] cells $cell]
    set f [file join $dir cell.tcl]
    if {![file readable $f]} { error "bad input: $f: no cell declaration (cells/$cell/cell.tcl)" }
    if {[info commands ::${cell}::cell] eq ""} { uplevel #0 [list source $f] }
    if {[info commands ::${cell}::cell] eq ""} { error "$f: defines no proc ${cell}::cell" }
    set d [::${cell}::cell]
    foreach k {pins benches} {
        if {![dict exists $d $k] || ![llength [dict get $d $k]]} { error "$f: the declaration has no $k" }
    }
    # benches: {name {netlist ..} ..}
    set bn [dict get $d benches]
    if {[llength $bn] % 2} { error "$f: benches must be pairs {bench {netlists}}, got {$bn}" }
    set names {}; set nets {}
    dict for {b nl} $bn {
        if {![llength $nl]} { error "$f: bench $b runs on no netlist" }
        foreach n $nl {
            if {$n ni {schematic rc}} { error "$f: bench $b: netlist '$n' is not schematic or rc" }
            if {$n ni $nets} { lappend nets $n }
        }
        if {![file readable [file join $dir benches $b.tcl]]} {
            error "$f: bench $b has no script [file join $dir benches $b.tcl]"
        }
        lappend names $b
    }
    dict set d benches $names
    dict set d bench_netlists $bn
    # reads: bench -> the benches whose results (same netlist) it reads
    if {[dict exists $d reads]} {
        dict for {b rs} [dict get $d reads] {
            foreach r [concat [list $b] $rs] {
                if {$r ni $names} { error "$f: reads: '$r' is not a bench of the cell" }
            }
        }
    } else {
        dict set d reads {}
    }
    dict set d netlists $nets
    # variants: {name {patch .. gate .. verdict .. ..} ..}; ok is always there
    if {[dict exists $d variants]} {
        set vt [dict get $d variants]
        if {[llength $vt] % 2} { error "$f: variants must be pairs {name {..}}" }
        dict set d variant_table $vt
        set vn [dict keys $vt]
        if {"ok" ni $vn} { error "$f: the variants declare no ok (the cell itself)" }
        dict set d variants [concat ok [lsearch -all -inline -not -exact $vn ok]]
    } else {
        dict set d variant_table {ok {gate all verdict pass}}
        dict set d variants ok
    }
    dict set d name $cell
    dict set d dir $dir
    dict set d file $f
    return $d
}

# One layout variant of a cell in full: its declaration (cell.tcl variants) and its name.
# Keys: patch (a planted fault: the patch, repo-relative, that tests/plant_layout.tcl
# applies to a copy of the cell's sources; {} for ok, the cell itself), gate (drc lvs geom,
# all for ok), verdict (pass fail), rule (the DRC rule that must fire), twin (the
# just-inside twin of a fault, or the fault of a twin), what. An unknown name, an unknown
# key, ok with a patch or a fault without one is an error naming cell.tcl.
proc hovrat::variant {cell name} {
    set d [cell $cell]
    set f [dict get $d file]
    set vt [dict get $d variant_table]
    if {![dict exists $vt $name]} {
        error "$f: unknown layout variant '$name' (known: [dict keys $vt])"
    }
    set v [dict merge {patch {} gate all verdict pass rule {} twin {} what {}} [dict get $vt $name]]
    foreach k [dict keys $v] {
        if {$k ni {patch gate verdict rule twin what}} {
            error "$f: variant $name: unknown key '$k'"
        }
    }
    if {[dict get $v gate] ni {all drc lvs geom}} { error "$f: variant $name: gate '[dict get $v gate]' is not drc, lvs, geom (or all)" }
    if {[dict get $v verdict] ni {pass fail}} { error "$f: variant $name: verdict '[dict get $v verdict]' is not pass or fail" }
    if {($name eq "ok") != ([dict get $v patch] eq "")} {
        error "$f: variant $name: [expr {$name eq "ok" ? "the cell itself takes no patch" : "a planted variant names its patch"}]"
    }
    # where the Makefile looks for a cell's patches (a changed patch rebuilds its variants)
    if {$name ne "ok" && ![string match "tests/cases/${cell}_*.layout.patch" [dict get $v patch]]} {
        error "$f: variant $name: patch [dict get $v patch] is not tests/cases/${cell}_<name>.layout.patch"
    }
    dict set v name $name
    return $v
}

# The sizing dict of a cell (cells/<cell>/sizing.tcl, proc <cell>::sizing kitdir).
proc hovrat::cell_sizing {cell {kitdir ""}} {
    set f [file join [root] cells $cell sizing.tcl]
    if {![file readable $f]} { error "bad input: $f: the cell has no sizing script" }
    if {[info commands ::${cell}::sizing] eq ""} { uplevel #0 [list source $f] }
    if {$kitdir eq ""} { set kitdir [kitdir] }
    return [::${cell}::sizing $kitdir]
}

# The built cells (every cells/<cell>/cell.tcl), sorted.
proc hovrat::built_cells {} {
    return [lsort [lmap f [glob -nocomplain -types f -directory [file join [root] cells] */cell.tcl] {
        file tail [file dirname $f]
    }]]
}

# The cells of this run, sorted: $HOVRAT_CELLS (the Makefile exports it from CELL), else
# every cell. The tests of the other cells are left out (tests/run.tcl) and their rows
# are not this run's gates (hovrat::unmet). A name that is no cell is an error.
proc hovrat::run_cells {} {
    set all [built_cells]
    if {![info exists ::env(HOVRAT_CELLS)] || [string trim $::env(HOVRAT_CELLS)] eq ""} { return $all }
    set out {}
    foreach c $::env(HOVRAT_CELLS) {
        if {$c ni $all} { error "bad input: HOVRAT_CELLS: '$c' is not a cell (no cells/$c/cell.tcl; cells: $all)" }
        if {$c ni $out} { lappend out $c }
    }
    return [lsort $out]
}

# Parse the spec table. Returns a dict:
#   conditions {name value ...}  rows {id rowdict ...}  order {id ...}  file path
# Each rowdict carries its line as `line`. Errors: "<file>:<line>: <what>".
proc hovrat::spec_load {{path ""}} {
    variable row_keys_required; variable row_keys_optional
    variable kinds; variable sides; variable stats; variable units; variable netlist_kinds
    if {$path eq ""} { set path [spec_file] }
    if {![file readable $path]} { error "$path: spec table not readable" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set conds {}; set clines {}; set rows {}; set order {}; set items {}; set iorder {}
    set buf ""; set start 0; set n 0
    foreach line $lines {
        incr n
        if {$buf eq ""} {
            set t [string trim $line]
            if {$t eq "" || [string index $t 0] eq "#"} continue
            set start $n
        }
        append buf $line \n
        if {![info complete $buf]} continue
        # a backslash-newline continues the command
        if {[regexp {\\\n$} $buf]} continue
        set cmd [string map [list "\\\n" " "] $buf]
        set buf ""
        if {[catch {llength $cmd}]} { error "$path:$start: not a Tcl list: [string trim $cmd]" }
        set words [lrange $cmd 0 end]
        switch -- [lindex $words 0] {
            condition {
                if {[llength $words] != 3} {
                    error "$path:$start: condition takes a name and one value, got [llength $words] words"
                }
                set name [lindex $words 1]
                if {[dict exists $conds $name]} { error "$path:$start: condition $name given twice" }
                dict set conds $name [lindex $words 2]
                dict set clines $name $start
            }
            row {
                set id [lindex $words 1]
                if {[dict exists $rows $id]} {
                    error "$path:$start: row $id already defined at line [dict get $rows $id line]"
                }
                set r [spec_keyed row $path $start $words $row_keys_required $row_keys_optional]
                set chk [list \
                    kind  $kinds  side $sides  stat $stats  unit [dict keys $units]]
                foreach {k allowed} $chk {
                    if {[dict get $r $k] ni $allowed} {
                        error "$path:$start: row $id: $k '[dict get $r $k]' is not one of: [join $allowed {, }]"
                    }
                }
                foreach k {limit fig res} {
                    if {[dict exists $r $k] && ![string is double -strict [dict get $r $k]]} {
                        error "$path:$start: row $id: $k '[dict get $r $k]' is not a number"
                    }
                }
                if {[dict exists $r res] && [dict get $r res] <= 0} {
                    error "$path:$start: row $id: res '[dict get $r res]' is not positive"
                }
                foreach nl [dict get $r netlists] {
                    if {$nl ni $netlist_kinds} {
                        error "$path:$start: row $id: netlist '$nl' is not one of: [join $netlist_kinds {, }]"
                    }
                }
                if {[dict exists $r fig]} {
                    set f [dict get $r fig]; set l [dict get $r limit]
                    if {$f == 0 || $l / $f > 2.0 || $l / $f < 0.5} {
                        error "$path:$start: row $id: limit $l is more than a factor 2 from the specification's $f"
                    }
                }
                dict set rows $id $r
                lappend order $id
            }
            item {
                set id [lindex $words 1]
                if {[dict exists $items $id]} {
                    error "$path:$start: item $id already defined at line [dict get $items $id line]"
                }
                if {[dict exists $rows $id]} {
                    error "$path:$start: item $id: a row of that id is defined at line [dict get $rows $id line]"
                }
                dict set items $id [spec_item $path $start $words]
                lappend iorder $id
            }
            default {
                error "$path:$start: unknown command '[lindex $words 0]' (condition, row or item)"
            }
        }
    }
    if {$buf ne ""} { error "$path:$start: unbalanced braces or quotes" }
    spec_check_conditions $path $conds $clines
    dict for {id it} $items {
        if {[dict exists $rows $id]} {
            error "$path:[dict get $it line]: item $id: a row of that id is defined at line [dict get $rows $id line]"
        }
    }
    return [dict create conditions $conds rows $rows order $order file $path clines $clines \
        items $items iorder $iorder]
}

# The keys and values of a `row` or `item` command of the spec table (words: the command;
# its id the second word): {line <line> key value ...}, every required key there, no
# other key than those. Errors: "<file>:<line>: <what> <id>: ...".
proc hovrat::spec_keyed {what path start words required optional} {
    set id [lindex $words 1]
    if {$id eq "" || ![regexp {^[a-z][a-z0-9_]*$} $id]} {
        error "$path:$start: $what id '$id' must be lower case letters, digits and _"
    }
    set kv [lrange $words 2 end]
    if {[llength $kv] % 2} { error "$path:$start: $what $id: keys and values do not pair up" }
    set d [dict create line $start]
    foreach {k v} $kv {
        if {$k ni $required && $k ni $optional} {
            error "$path:$start: $what $id: unknown key '$k' (keys: [join [concat $required $optional] {, }])"
        }
        if {[dict exists $d $k]} { error "$path:$start: $what $id: key $k given twice" }
        dict set d $k $v
    }
    foreach k $required {
        if {![dict exists $d $k]} { error "$path:$start: $what $id: missing key '$k'" }
    }
    return $d
}

# One `item` command of the spec table (hovrat::spec_load): its dict {kind what done note
# line}. The criteria of `done` are checked for form here (kind known, every field there);
# whether they hold is hovrat::criterion_met. Errors: "<file>:<line>: item <id>: <what>".
proc hovrat::spec_item {path start words} {
    variable item_keys_required; variable item_keys_optional; variable item_kinds
    variable criterion_fields
    set id [lindex $words 1]
    set it [spec_keyed item $path $start $words $item_keys_required $item_keys_optional]
    if {[dict get $it kind] ni $item_kinds} {
        error "$path:$start: item $id: kind '[dict get $it kind]' is not one of: [join $item_kinds {, }]"
    }
    if {[string trim [dict get $it what]] eq ""} { error "$path:$start: item $id: what is empty" }
    set done [dict get $it done]
    if {[catch {llength $done} n] || $n == 0} {
        error "$path:$start: item $id: done holds no criterion (one or more of: [join [dict keys $criterion_fields] {, }])"
    }
    foreach c $done {
        if {[catch {llength $c} n] || $n == 0} { error "$path:$start: item $id: an empty criterion in done" }
        set ck [lindex $c 0]
        if {![dict exists $criterion_fields $ck]} {
            error "$path:$start: item $id: criterion {$c}: unknown kind '$ck' (one of: [join [dict keys $criterion_fields] {, }])"
        }
        set fields [dict get $criterion_fields $ck]
        set args [lrange $c 1 end]
        if {[llength $args] < [llength $fields]} {
            error "$path:$start: item $id: criterion {$c}: missing field <[lindex $fields [llength $args]]> ($ck takes [join [lmap f $fields {string cat < $f >}] { }])"
        }
        if {[llength $args] > [llength $fields]} {
            error "$path:$start: item $id: criterion {$c}: too many fields ($ck takes [join [lmap f $fields {string cat < $f >}] { }])"
        }
        foreach f $fields a $args {
            set ok [expr {$f eq "path"
                ? [regexp {^[A-Za-z0-9_.][A-Za-z0-9_./-]*$} $a] && ![regexp {(^|/)\.\.(/|$)} $a]
                : [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $a]}]
            if {!$ok} {
                error "$path:$start: item $id: criterion {$c}: <$f> '$a' is not [expr {$f eq "path" ? "a path relative to the project root" : "a name (letters, digits, _)"}]"
            }
        }
    }
    return $it
}

proc hovrat::spec_check_conditions {path conds clines} {
    variable kit_corners
    variable res_corners
    foreach k {corners corners_ci temps supplies mc_samples_full mc_samples_ci seed_base
               mc_conditions v_sum i_ref comp_vref comp_drop netlists top_temp} {
        if {![dict exists $conds $k]} { error "$path: condition $k is missing" }
    }
    set at [lambda {k} {upvar path path clines clines; return "$path:[dict get $clines $k]"}]
    foreach k {corners corners_ci} {
        foreach c [dict get $conds $k] {
            if {$c ni $kit_corners} {
                error "[apply $at $k]: condition $k: unknown corner '$c' (the kit has: [join $kit_corners {, }])"
            }
        }
    }
    set top [dict get $conds top_temp]
    # the Monte Carlo conditions: {mos res temp supply} each (hovrat::mc_conditions_check)
    foreach k {mc_conditions mc_conditions_ci mc_skip_rc_ci} {
        if {[dict exists $conds $k]} { mc_conditions_check [apply $at $k] $k [dict get $conds $k] $top }
    }
    if {[dict exists $conds mc_skip_rc_ci]} {
        set ci [expr {[dict exists $conds mc_conditions_ci] ? [dict get $conds mc_conditions_ci] : [dict get $conds mc_conditions]}]
        foreach q [dict get $conds mc_skip_rc_ci] {
            if {[lindex [mc_norm [list $q]] 0] ni [mc_norm $ci]} {
                error "[apply $at mc_skip_rc_ci]: condition mc_skip_rc_ci: {$q} is not one of mc_conditions_ci"
            }
        }
    }
    if {[dict exists $conds mc_samples_ci_cells]} {
        set v [dict get $conds mc_samples_ci_cells]
        if {[catch {dict size $v}]} { error "[apply $at mc_samples_ci_cells]: condition mc_samples_ci_cells: '$v' is not {cell count ...}" }
        dict for {cell n} $v {
            if {![string is integer -strict $n] || $n < 2} {
                error "[apply $at mc_samples_ci_cells]: condition mc_samples_ci_cells: $cell: '$n' is not a count of at least 2"
            }
        }
    }
    foreach k {temps} {
        foreach t [dict get $conds $k] {
            if {![string is double -strict $t]} { error "[apply $at $k]: condition $k: temperature '$t' is not a number" }
            if {$t > $top} { error "[apply $at $k]: condition $k: $t C is above the kit's top modelled $top C" }
        }
    }
    foreach k {supplies v_sum i_ref comp_vref comp_drop} {
        foreach v [dict get $conds $k] {
            if {![string is double -strict $v]} { error "[apply $at $k]: condition $k: '$v' is not a number" }
        }
    }
    foreach k {mc_samples_full mc_samples_ci seed_base} {
        set v [dict get $conds $k]
        if {![string is integer -strict $v] || $v < 0} { error "[apply $at $k]: condition $k: '$v' is not a count" }
    }
    foreach nl [dict get $conds netlists] {
        if {$nl ni {schematic rc}} { error "[apply $at netlists]: condition netlists: '$nl' is not schematic or rc" }
    }
    # the cascode bias of the array benches (optional here; a bench that needs them says so)
    if {[dict exists $conds ucas_replica]} {
        set i [dict get $conds ucas_replica]
        if {![string is double -strict $i] || !($i > 0 && $i < 1e-3)} {
            error "[apply $at ucas_replica]: condition ucas_replica: '$i' is not a current in A (0 .. 1 mA)"
        }
    }
    # the resistor corners (cornerRES.lib res_<corner>), optional here like the cascode bias
    foreach k {res_corners res_corners_ci} {
        if {![dict exists $conds $k]} continue
        if {![llength [dict get $conds $k]]} { error "[apply $at $k]: condition $k: no corner" }
        foreach c [dict get $conds $k] {
            if {$c ni $res_corners} {
                error "[apply $at $k]: condition $k: unknown resistor corner '$c' (the kit has: [join $res_corners {, }])"
            }
        }
    }
    # the RC corners of the post-layout runs: rc_pairs (device corner -> RC corner) for
    # every corner of either mode; rc_res_pairs (resistor corner -> RC corner) for every
    # resistor corner, when the table has them; mc_rc_corner for every Monte Carlo
    # condition (its decks' _mismatch sections: hovrat::rc_corner_of)
    if {"rc" in [dict get $conds netlists]} {
        variable rc_corners
        foreach k {rc_pairs mc_rc_corner} {
            if {![dict exists $conds $k]} { error "$path: condition $k is missing (netlists has rc)" }
        }
        set need [list rc_pairs [lsort -unique [concat [dict get $conds corners] [dict get $conds corners_ci]]] kit_corners]
        if {[dict exists $conds res_corners]} {
            if {![dict exists $conds rc_res_pairs]} { error "$path: condition rc_res_pairs is missing (the table has res_corners)" }
            set rc [dict get $conds res_corners]
            if {[dict exists $conds res_corners_ci]} { lappend rc {*}[dict get $conds res_corners_ci] }
            lappend need rc_res_pairs [lsort -unique $rc] res_corners
        }
        foreach {k corners known} $need {
            set p [dict get $conds $k]
            if {[catch {dict size $p}] || [llength $p] % 2} {
                error "[apply $at $k]: condition $k: '$p' is not pairs of corner and RC corner"
            }
            variable $known
            dict for {c r} $p {
                if {$c ni [set $known]} { error "[apply $at $k]: condition $k: unknown corner '$c' (the kit has: [join [set $known] {, }])" }
                if {$r ni $rc_corners} { error "[apply $at $k]: condition $k: $c: unknown RC corner '$r' (one of: [join $rc_corners {, }])" }
            }
            foreach c $corners {
                if {![dict exists $p $c]} { error "[apply $at $k]: condition $k: corner $c has no RC corner" }
            }
        }
        if {[dict get $conds mc_rc_corner] ni $rc_corners} {
            error "[apply $at mc_rc_corner]: condition mc_rc_corner: unknown RC corner '[dict get $conds mc_rc_corner]' (one of: [join $rc_corners {, }])"
        }
    }
    if {[dict exists $conds ratio_sys_max]} {
        set v [dict get $conds ratio_sys_max]
        if {![string is double -strict $v] || !($v > 0 && $v < 0.1)} {
            error "[apply $at ratio_sys_max]: condition ratio_sys_max: '$v' is not a relative ratio error (0 .. 0.1)"
        }
    }
    if {[dict exists $conds agnd_step]} {
        set v [dict get $conds agnd_step]
        if {![string is double -strict $v] || !($v > 0 && $v < 0.1)} {
            error "[apply $at agnd_step]: condition agnd_step: '$v' is not a voltage step in V (0 .. 0.1)"
        }
    }
    if {[dict exists $conds ucas_window]} {
        set w [dict get $conds ucas_window]
        if {[catch {llength $w} n] || $n != 2} { error "[apply $at ucas_window]: condition ucas_window: '$w' is not {lo hi}" }
        lassign $w lo hi
        foreach x [list $lo $hi] {
            if {![string is double -strict $x] || !($x > 0 && $x < 3.6)} {
                error "[apply $at ucas_window]: condition ucas_window: '$x' is not a voltage in V (0 .. 3.6)"
            }
        }
        if {!($lo < $hi)} { error "[apply $at ucas_window]: condition ucas_window: lo $lo is not below hi $hi" }
    }
}

proc hovrat::lambda {args body} { return [list $args $body] }

# ---------------------------------------------------------------- RC corners
# The Magic extraction style of an RC corner (nom: ngspice(), else ngspice(<corner>)).
proc hovrat::rc_style {rc} { return [expr {$rc eq "nom" ? "ngspice()" : "ngspice($rc)"}] }

# The R+C netlist of a cell at an RC corner in its extraction folder: nom <cell>.rc.spice
# (the file the extraction check verifies), the others <cell>.rc_<corner>.spice.
proc hovrat::rc_netlist {dir cell rc} {
    return [file join $dir [expr {$rc eq "nom" ? "$cell.rc.spice" : "$cell.rc_$rc.spice"}]]
}

# The RC corner a post-layout job runs at (conditions: hovrat::spec_conditions): a job of
# a Monte Carlo bench (runs set mc) at mc_rc_corner; a corner job at its device corner's
# pair: the MOS section of its deck (mos_<c>) by rc_pairs, a resistor-only deck
# (res_<c>) by rc_res_pairs. sections: the deck's model sections.
proc hovrat::rc_corner_of {cond set sections} {
    if {$set eq "mc"} { return [dict get $cond mc_rc_corner] }
    foreach fam {mos res} key {rc_pairs rc_res_pairs} {
        foreach s $sections {
            if {[regexp "^${fam}_(\\w+?)(_mismatch)?\$" $s -> c mm]} {
                if {$mm ne ""} { return [dict get $cond mc_rc_corner] }
                if {![dict exists $cond $key $c]} { error "no RC corner for corner $c (spec condition $key)" }
                return [dict get $cond $key $c]
            }
        }
    }
    error "no model section in {$sections}: no RC corner"
}

# The RC corners the post-layout runs of a cell need, over both modes: those of its own
# rc benches and of the rc benches of the cells that include it (cell.tcl uses). What a
# bench runs: cell.tcl runs (set corners|mc, models), the defaults of flow/sim.tcl
# hsim::runs_of (mc* benches: mc; models mos).
proc hovrat::rc_corners_needed {cell} {
    set out {}
    set all {}
    foreach mode {ci full} { lappend all [spec_conditions $mode] }
    foreach other [built_cells] {
        set d [cell $other]
        foreach b [dict get $d benches] {
            if {"rc" ni [dict get $d bench_netlists $b]} continue
            if {$other ne $cell && !([dict exists $d uses $b] && $cell in [dict get $d uses $b])} continue
            set r [dict create set [expr {[string match mc* $b] ? "mc" : "corners"}] models mos]
            if {[dict exists $d runs $b]} { set r [dict merge $r [dict get $d runs $b]] }
            foreach c $all {
                if {[dict get $r set] eq "mc"} { lappend out [dict get $c mc_rc_corner]; continue }
                if {"mos" in [dict get $r models]} {
                    foreach k [dict get $c corners] { lappend out [dict get $c rc_pairs $k] }
                } else {
                    foreach k [dict get $c res_corners] { lappend out [dict get $c rc_res_pairs $k] }
                }
            }
        }
    }
    # nom first: the corner the extraction check verifies
    set out [lsort -unique $out]
    return [concat nom [lsearch -all -inline -not -exact $out nom]]
}

# One list of Monte Carlo conditions of the table ({mos res temp supply} each: a kit MOS
# corner, a kit resistor corner, a temperature up to top C, a supply); at: "<file>:<line>".
# An empty list is allowed only for mc_skip_rc_ci.
proc hovrat::mc_conditions_check {at k v top} {
    variable kit_corners; variable res_corners
    if {[catch {llength $v} n]} { error "$at: condition $k: not a list of {mos res temp supply}" }
    if {$n == 0 && $k ne "mc_skip_rc_ci"} { error "$at: condition $k: no condition" }
    set seen {}
    foreach q $v {
        if {[catch {llength $q} m] || $m != 4} { error "$at: condition $k: {$q} is not {mos res temp supply}" }
        lassign $q mos res t vdd
        if {$mos ni $kit_corners} { error "$at: condition $k: {$q}: unknown corner '$mos' (the kit has: [join $kit_corners {, }])" }
        if {$res ni $res_corners} { error "$at: condition $k: {$q}: unknown resistor corner '$res' (the kit has: [join $res_corners {, }])" }
        if {![string is double -strict $t]} { error "$at: condition $k: {$q}: temperature '$t' is not a number" }
        if {$t > $top} { error "$at: condition $k: {$q}: $t C is above the kit's top modelled $top C" }
        if {![string is double -strict $vdd] || !($vdd > 0)} { error "$at: condition $k: {$q}: supply '$vdd' is not a voltage" }
        set nq [lindex [mc_norm [list $q]] 0]
        if {$nq in $seen} { error "$at: condition $k: {$q} given twice" }
        lappend seen $nq
    }
}

# Monte Carlo conditions in one spelling (numbers as %g): list of {mos res temp supply}.
proc hovrat::mc_norm {qs} {
    return [lmap q $qs { lassign $q a b t v; list $a $b [format %g $t] [format %g $v] }]
}

# Cut Monte Carlo conditions (hovrat::mc_bench_conditions, or as a result read them back)
# in one spelling: numbers as %g, any other part ("-", a corner) as it is.
proc hovrat::mc_norm_cut {qs} {
    return [lmap q $qs { lmap x $q { expr {[string is double -strict $x] ? [format %g $x] : $x} } }]
}

# A Monte Carlo condition's name, also its run folders': tt-typ-27C-3.3V (a minus sign
# written m: ff-bcs-m40C-3.3V).
proc hovrat::mc_label {q} {
    lassign [lindex [mc_norm [list $q]] 0] mos res t v
    return "$mos-$res-[string map {- m} $t]C-[string map {- m} $v]V"
}

# The Monte Carlo conditions a bench with model families fams (mos and/or res) and a
# supply (1) or none (0) runs, from the table's list qs: each condition cut to what the
# bench's decks hold (a part it has not: "-"), in the table's order, a repeat after the
# cut dropped (the first kept). List of dicts {label L mos M res R temp T supply V from Q}:
# the label names the table's condition Q it was first cut from.
proc hovrat::mc_bench_conditions {qs fams supply} {
    set out {}; set seen {}
    foreach q [mc_norm $qs] {
        lassign $q mos res t v
        set cut [list [expr {"mos" in $fams ? $mos : "-"}] [expr {"res" in $fams ? $res : "-"}] \
            $t [expr {$supply ? $v : "-"}]]
        if {$cut in $seen} continue
        lappend seen $cut
        lappend out [dict create label [mc_label $q] mos [lindex $cut 0] res [lindex $cut 1] \
            temp $t supply [lindex $cut 3] from $q]
    }
    return $out
}

# The results of each Monte Carlo condition of a bench's result (flow/sim.tcl hsim::mc_run:
# detail mc_conditions names each condition's folder): list of {label result}, in the
# table's order; a result of a bench without conditions gives {{"" result}}.
proc hovrat::mc_results {res} {
    if {![dict exists $res detail mc_conditions]} { return [list [list "" $res]] }
    set out {}
    foreach q [dict get $res detail mc_conditions] {
        lappend out [list [dict get $q label] [read_result [file join [dict get $q dir] result.tcl]]]
    }
    return $out
}

# Samples of the Monte Carlo benches of a cell in a mode: mc_samples_full, mc_samples_ci, or
# in mode ci the cell's own count in mc_samples_ci_cells.
proc hovrat::samples_of {mode cell {path ""}} {
    set c [dict get [spec_load $path] conditions]
    if {$mode eq "full"} { return [dict get $c mc_samples_full] }
    if {[dict exists $c mc_samples_ci_cells $cell]} { return [dict get $c mc_samples_ci_cells $cell] }
    return [dict get $c mc_samples_ci]
}

# The conditions a bench runs in a mode (ci | full), as flow/sim.tcl wants them.
proc hovrat::spec_conditions {mode {path ""}} {
    set s [spec_load $path]
    set c [dict get $s conditions]
    switch -- $mode {
        ci   { set corners [dict get $c corners_ci]; set n [dict get $c mc_samples_ci] }
        full { set corners [dict get $c corners];    set n [dict get $c mc_samples_full] }
        default { error "hovrat::spec_conditions: mode must be ci or full, got '$mode'" }
    }
    set out [dict create corners $corners temps [dict get $c temps] \
        supplies [dict get $c supplies] seed_base [dict get $c seed_base] samples $n \
        v_sum [dict get $c v_sum] \
        i_ref [dict get $c i_ref] comp_vref [dict get $c comp_vref] \
        comp_drop [dict get $c comp_drop] netlists [dict get $c netlists]]
    # every other condition of the table as it stands (cell-specific ones: the benches
    # that use them read them here); a condition <name>_ci is <name>'s value in mode ci
    dict for {k v} $c {
        if {$k in {corners_ci mc_samples_ci mc_samples_full mc_samples_ci_cells} || [dict exists $out $k]} continue
        if {[regexp {^(.+)_ci$} $k -> base] && [dict exists $c $base]} continue
        if {$mode eq "ci" && [dict exists $c ${k}_ci]} { set v [dict get $c ${k}_ci] }
        dict set out $k $v
    }
    return $out
}

# Value (SI) of a row's figure in the row's unit.
proc hovrat::to_unit {row si} {
    variable units
    return [expr {$si * [dict get $units [dict get $row unit]]}]
}

# Verdict of one row on one SI value: dict {value v margin m verdict pass|fail}.
# margin > 0 is inside the limit, in the row's unit.
proc hovrat::verdict {row si} {
    if {![string is double -strict $si]} {
        error "row [dict get $row figure]: value '$si' is not a number"
    }
    set v [to_unit $row $si]
    set l [dict get $row limit]
    if {[dict get $row side] eq "min"} { set m [expr {$v - $l}] } else { set m [expr {$l - $v}] }
    return [dict create value $v margin $m verdict [expr {$m >= 0 ? "pass" : "fail"}]]
}

# ---------------------------------------------------------------- results of rows

# Where a step's result lives (below $HOVRAT_BUILD, default build/). Sign-off steps
# (netlist `layout`) read variant `ok`.
proc hovrat::build_dir {} {
    if {[info exists ::env(HOVRAT_BUILD)] && $::env(HOVRAT_BUILD) ne ""} { return $::env(HOVRAT_BUILD) }
    return [file join [root] build]
}

proc hovrat::result_path {cell bench netlist mode} {
    set b [file join [build_dir] $cell]
    if {$netlist eq "layout"} {
        # a sign-off step with layout variants keeps the cell's result in <step>/ok/; a
        # step run on the cell alone (extract) in <step>/
        set p [file join $b $bench ok result.tcl]
        if {![file exists $p] && [file exists [file join $b $bench result.tcl]]} {
            set p [file join $b $bench result.tcl]
        }
        return $p
    }
    return [file join $b sim $mode $bench-$netlist result.tcl]
}

# The measurement of one row on one netlist: dict {state measured|missing|error ...}
proc hovrat::row_measure {row netlist mode} {
    set cell [dict get $row cell]
    set bench [dict get $row bench]
    if {$bench eq "-"} { return [dict create state missing why "no bench yet"] }
    set p [result_path $cell $bench $netlist $mode]
    if {![file exists $p]} { return [dict create state missing why "not run ([file tail [file dirname $p]])"] }
    if {[catch {read_result $p} res]} { return [dict create state error why $res] }
    set fig [dict get $row figure]
    if {![dict exists $res figures $fig]} {
        return [dict create state error why "$p: no figure '$fig'"]
    }
    set si [dict get $res figures $fig]
    if {[catch {verdict $row $si} v]} { return [dict create state error why "$p: $v"] }
    set where {}
    if {[dict exists $res where $fig]} { set where [dict get $res where $fig] }
    set secs [expr {[dict exists $res seconds] ? [dict get $res seconds] : ""}]
    set m [dict merge $v [dict create state measured si $si where $where path $p seconds $secs]]
    # a post-layout figure: the RC corner of the runs at its worst case's corner (all
    # of the result's runs when the where-dict names no corner), from the result's rc_runs
    if {[dict exists $res rc_runs]} {
        set rcs {}
        dict for {job r} [dict get $res rc_runs] {
            if {[dict exists $where corner] && [dict get $r corner] ne [dict get $where corner]} continue
            if {[dict get $r rc] ni $rcs} { lappend rcs [dict get $r rc] }
        }
        dict set m rc_corner [lsort $rcs]
    }
    return $m
}

# Every row with its measurements: list of {id row {netlist meas ...}}.
proc hovrat::spec_status {mode {path ""}} {
    set s [spec_load $path]
    set out {}
    foreach id [dict get $s order] {
        set row [dict get $s rows $id]
        set m {}
        foreach nl [dict get $row netlists] { dict set m $nl [row_measure $row $nl $mode] }
        lappend out [list $id $row $m]
    }
    return $out
}

# A row is met when every netlist it is gated on was measured and passes.
proc hovrat::row_met {meas} {
    dict for {nl m} $meas {
        if {[dict get $m state] ne "measured" || [dict get $m verdict] ne "pass"} { return 0 }
    }
    return 1
}

# The misses of the binding rows of one built cell: list of "id (netlist): why" (empty
# when every row is measured and met). `make test` fails on any (tests/test_gates.tcl).
proc hovrat::gate_misses {mode cell {path ""}} {
    set miss {}
    foreach item [spec_status $mode $path] {
        lassign $item id row meas
        if {[dict get $row cell] ne $cell || [dict get $row kind] ne "binding"} continue
        dict for {nl m} $meas {
            set st [dict get $m state]
            if {$st ne "measured"} {
                lappend miss "$id ($nl): $st: [dict get $m why]"
            } elseif {[dict get $m verdict] ne "pass"} {
                lappend miss "$id ($nl): [format %.4g [dict get $m value]] [dict get $row unit] misses [dict get $row side] [dict get $row limit]"
            }
        }
    }
    return $miss
}

# The rows of the unmet list: every binding row not yet measured or not met. List of
# {id cell why}. (Its items: hovrat::unmet_items; both printed by hovrat::format_unmet.)
# A row of a built cell (hovrat::cell_built) in this run (hovrat::run_cells) is also a
# gate: it is listed with "GATE MISSED" and fails `make test` (tests/test_gates.tcl), so a
# green CI lists only rows of blocks not built yet. A row of a built cell left out of the
# run (make CELL=x) is listed as such: whatever its results say, this run did not make them.
proc hovrat::unmet {mode {path ""}} {
    set out {}
    set run [run_cells]
    foreach item [spec_status $mode $path] {
        lassign $item id row meas
        if {[dict get $row kind] ne "binding" || [row_met $meas]} continue
        set why {}
        dict for {nl m} $meas {
            switch -- [dict get $m state] {
                measured {
                    if {[dict get $m verdict] ne "pass"} {
                        lappend why "$nl: [format %.4g [dict get $m value]] [dict get $row unit] misses [dict get $row side] [dict get $row limit]"
                    }
                }
                default { lappend why "$nl: [dict get $m state] ([dict get $m why])" }
            }
        }
        set why [join $why {; }]
        if {[dict exists $row pending]} { set why "$why; [dict get $row pending]" }
        if {[dict get $row cell] in $run} {
            set why "GATE MISSED (built cell, make test fails): $why"
        } elseif {[cell_built [dict get $row cell]]} {
            set why "cell not in this run (cells: $run): $why"
        }
        lappend out [list $id [dict get $row cell] $why]
    }
    return $out
}

# The Monte Carlo conditions the results of this mode left out (conditions mc_skipped of a
# row's result): list of {id cell "netlist: not run at {q} ..."}.
proc hovrat::mc_not_run {mode {path ""}} {
    set out {}
    foreach item [spec_status $mode $path] {
        lassign $item id row meas
        if {[dict get $row kind] ne "binding"} continue
        set why {}
        dict for {nl m} $meas {
            if {[dict get $m state] ne "measured"} continue
            if {[catch {read_result [dict get $m path]} r] || ![dict exists $r conditions mc_skipped]} continue
            foreach q [dict get $r conditions mc_skipped] { lappend why "$nl: not run at {$q}" }
        }
        if {[llength $why]} { lappend out [list $id [dict get $row cell] [join $why {; }]] }
    }
    return $out
}

# ---------------------------------------------------------------- items of the spec table

# Does one criterion of an item's `done` hold (spec/spec.tcl, section items)? {1 ""} or
# {0 why}. mode: ci | full (the results a bench criterion reads); path: the spec table.
proc hovrat::criterion_met {crit mode {path ""}} {
    variable criterion_fields
    set k [lindex $crit 0]
    if {![dict exists $criterion_fields $k] || [llength $crit] != [llength [dict get $criterion_fields $k]] + 1} {
        error "hovrat::criterion_met: malformed criterion {$crit}"
    }
    set root [root]
    switch -- $k {
        file {
            set p [lindex $crit 1]
            if {[file exists [file join $root $p]]} { return {1 ""} }
            return [list 0 "no file $p"]
        }
        cell {
            set c [lindex $crit 1]
            if {[file readable [file join $root cells $c cell.tcl]]} { return {1 ""} }
            return [list 0 "cell $c not built (no cells/$c/cell.tcl)"]
        }
        case {
            lassign $crit - c name
            set p tests/cases/${c}_$name.sim.spice
            if {[file exists [file join $root $p]]} { return {1 ""} }
            return [list 0 "no planted netlist $p"]
        }
        variant {
            lassign $crit - c name
            if {![file readable [file join $root cells $c cell.tcl]]} {
                return [list 0 "variant $name: cell $c not built (no cells/$c/cell.tcl)"]
            }
            if {[catch {variant $c $name} v]} { return [list 0 $v] }
            set gates [expr {[dict get $v gate] eq "all" ? {drc lvs geom} : [dict get $v gate]}]
            foreach g $gates {
                set f [file join [build_dir] $c $g $name result.tcl]
                if {![file exists $f]} { return [list 0 "variant $c $name: its $g gate has not run (no build/$c/$g/$name/result.tcl)"] }
                if {[catch {read_result $f} r]} { return [list 0 $r] }
                set got [expr {[dict exists $r verdict] ? [dict get $r verdict] : "none"}]
                if {$got ne [dict get $v verdict]} {
                    return [list 0 "variant $c $name: $g gave $got, declared [dict get $v verdict]"]
                }
            }
            return {1 ""}
        }
        bench {
            lassign $crit - c b
            if {![file readable [file join $root cells $c cell.tcl]]} {
                return [list 0 "bench $b: cell $c not built (no cells/$c/cell.tcl)"]
            }
            if {[catch {cell $c} d]} { return [list 0 $d] }
            if {$b ni [dict get $d benches]} { return [list 0 "bench $b not declared by cells/$c/cell.tcl"] }
            foreach nl [dict get $d bench_netlists $b] {
                set f [result_path $c $b $nl $mode]
                if {![file exists $f]} { return [list 0 "bench $c $b ($nl) not run in mode $mode"] }
                if {[catch {read_result $f} r]} { return [list 0 $r] }
                if {![dict exists $r figures] || ![dict size [dict get $r figures]]} {
                    return [list 0 "bench $c $b ($nl): a result without figures"]
                }
            }
            foreach st [spec_status $mode $path] {
                lassign $st id row meas
                if {[dict get $row cell] ne $c || [dict get $row bench] ne $b || [dict get $row kind] ne "binding"} continue
                if {![row_met $meas]} { return [list 0 "bench $c $b: row $id not met"] }
            }
            return {1 ""}
        }
    }
}

# Every item of the spec table with its state: list of {id item done whys}, in table
# order; whys: why each criterion not met fails (empty when done).
proc hovrat::item_status {mode {path ""}} {
    set s [spec_load $path]
    set out {}
    foreach id [dict get $s iorder] {
        set it [dict get $s items $id]
        set whys {}
        foreach c [dict get $it done] {
            lassign [criterion_met $c $mode $path] ok why
            if {!$ok} { lappend whys $why }
        }
        lappend out [list $id $it [expr {![llength $whys]}] $whys]
    }
    return $out
}

# The items not done: list of {id kind why} (why: the criteria not met, then the item's
# note). kinds: which item kinds (release next).
proc hovrat::unmet_items {mode {path ""} {kinds {release next}}} {
    set out {}
    foreach st [item_status $mode $path] {
        lassign $st id it done whys
        if {$done || [dict get $it kind] ni $kinds} continue
        set why "[dict get $it what]: [join $whys {; }]"
        if {[dict exists $it note]} { append why "; [dict get $it note]" }
        lappend out [list $id [dict get $it kind] $why]
    }
    return $out
}

# What stops a release: every binding row of the unmet list (a built cell's missed gate is
# one: it is listed there as GATE MISSED) and every item of kind release not done; one line
# each ("row <id> (<cell>): ...", "item <id>: ..."). Empty: a release may be cut. Items of
# kind next never block.
proc hovrat::release_blockers {mode {path ""}} {
    set out {}
    foreach r [unmet $mode $path] { lappend out "row [lindex $r 0] ([lindex $r 1]): [lindex $r 2]" }
    foreach i [unmet_items $mode $path release] { lappend out "item [lindex $i 0]: [lindex $i 2]" }
    return $out
}

# The unmet list as `make unmet`, `make test` and CI print it: the count, the binding rows
# not yet measured or not met, the items of kind release not done, then apart the items
# of kind next (printed, blocking nothing now), the gates of the built cells and the
# stretch rows.
proc hovrat::format_unmet {mode {path ""}} {
    set u [unmet $mode $path]
    set ir [unmet_items $mode $path release]
    set in [unmet_items $mode $path next]
    set lines [list "unmet list ([expr {[llength $u] + [llength $ir]}]: [llength $u] binding rows not yet measured or not met, [llength $ir] items not done):"]
    foreach r $u { lappend lines [format "  %-14s %-10s %s" {*}$r] }
    lappend lines "items not done ([llength $ir]; spec/spec.tcl section items, each blocks the release):"
    foreach r $ir { lappend lines [format "  %-16s %s" [lindex $r 0] [lindex $r 2]] }
    lappend lines "next release, not done ([llength $in]; printed, block nothing now):"
    foreach r $in { lappend lines [format "  %-16s %s" [lindex $r 0] [lindex $r 2]] }
    # the built cells: their binding rows are gates (a miss fails make test)
    set cells {}
    foreach item [spec_status $mode $path] {
        set cell [dict get [lindex $item 1] cell]
        if {[cell_built $cell] && $cell ni $cells} { lappend cells $cell }
    }
    set run [run_cells]
    foreach cell [lsort $cells] {
        if {$cell ni $run} {
            lappend lines "gates of built cell $cell: not in this run (cells: $run)"
            continue
        }
        set miss [gate_misses $mode $cell $path]
        lappend lines "gates of built cell $cell: [expr {[llength $miss] ? "[llength $miss] MISSED (make test fails)" : "all binding rows met"}]"
    }
    # Monte Carlo conditions a run left out (spec mc_skip_rc_ci: make test's R+C runs only;
    # make runs every condition): each gated row names them as not run
    set skipped [mc_not_run $mode $path]
    if {[llength $skipped]} {
        lappend lines "Monte Carlo conditions not run ([llength $skipped]; spec mc_skip_rc_ci, mode $mode; make runs them):"
        foreach r $skipped { lappend lines [format "  %-14s %-10s %s" {*}$r] }
    }
    # stretch rows: measured and printed, never gating
    lappend lines "stretch rows (printed, gate nothing):"
    foreach item [spec_status $mode $path] {
        lassign $item id row meas
        if {[dict get $row kind] ne "stretch"} continue
        set vals {}
        dict for {nl m} $meas {
            if {[dict get $m state] eq "measured"} {
                lappend vals "$nl [format %.4g [dict get $m value]] [dict get $row unit] ([dict get $m verdict])"
            } else {
                lappend vals "$nl not measured"
            }
        }
        set lim "[expr {[dict get $row side] eq {min} ? {>=} : {<=}}] [dict get $row limit] [dict get $row unit]"
        lappend lines [format "  %-14s %-10s %-14s %s" $id [dict get $row cell] $lim [join $vals {; }]]
    }
    return [join $lines \n]
}
