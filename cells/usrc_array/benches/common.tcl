# common.tcl: helpers of the usrc_array benches (sourced by a bench script from its own
# folder: [file join [hsim::benchdir] common.tcl], so -benchdir copies stay whole).
# Namespace ::hbench::arr (absolute: sim.tcl sources bench scripts inside a proc). Pure
# Tcl; needs lib/hovrat.tcl (hovrat::spec_load, hovrat::cell).
#
# Cascode bias (bias.sp token {{UCASBIAS}}): three modes, from the spec table's conditions
#   replica  ICAS = condition ucas_replica into a diode-connected sg13_hv_nmos W/L 1/4 um
#            (the spine's bias: UCAS tracks corner and temperature)
#   lo, hi   an ideal source at the low / high edge of condition ucas_window
#
#   arr::ucas_spec                -> dict {replica I lo V hi V} (validated by the spec
#                                    reader; errors name spec/spec.tcl and the line)
#   arr::ucas_modes               -> {replica lo hi} (the fixed loop order of the benches)
#   arr::ucas_fixed mode          -> {{UCASBIAS}} text of one mode alone
#   arr::ucas_switched            -> {{UCASBIAS}} text holding all three modes in one deck:
#                                    ICAS + XMBC as above on node urep, VCAS (node vcas) at
#                                    a window edge, and the ideal source BCAS driving ucas
#                                    with v(urep) or v(vcas) as VKCAS says (1 or 0); starts
#                                    in mode replica. (The cascode gates draw no DC current,
#                                    so the replica's UCAS is that of the diode alone.)
#   arr::ucas_select mode         -> .control lines (list) that put a switched deck in mode:
#                                    replica: VKCAS 1; lo/hi: VKCAS 0, VCAS at the edge.
#                                    A deck with the switched bias sets its nodeset on
#                                    v(urep), never on v(ucas): a nodeset on the node BCAS
#                                    drives sent the R+C netlist's operating points into
#                                    gmin and source stepping (measured; with tight
#                                    tolerances some then converged 1e-4 off)
#   arr::solver ctx               -> {{SOLVER}} text: ".options klu" for the rc netlist
#   arr::ucas_rb value            -> v(ucas) as read back into conditions and where
#                                    (rounded to 0.1 mV, as text)
# The window itself and why it is where it is: spec/spec.tcl, the comment at condition
# ucas_window (an ideal-UCAS scan of the array over every corner, temperature and supply).
#
# Switch gates (bias.sp tokens {{GATES}}, {{GATENODES}}): one ideal source per gate pin,
# V<PIN> on node <pin> (lower case), e.g. VT1 t1, VT1B t1b, VB0 b0.
#   arr::gate_pins                -> the gate pins in the cell's pin order (cell.tcl)
#   arr::gatenodes                -> {{GATENODES}} text (node names in pin order)
#   arr::gates levels high        -> {{GATES}} text: levels a dict pin -> 0|1, high the
#                                    gate-high level (a number or a .control variable, e.g.
#                                    $v; the deck's initial value is then 0 for every pin)
#   arr::state upos bpos          -> levels: unary units (numbers 1..15) in upos steered to
#                                    OUTP (T<k> 1, T<k>B 0), the others to OUTN; bits (0..3)
#                                    in bpos to DP, the others to DN
#   arr::code n                   -> levels of DAC code n (0..255): U1..U(n>>4) to OUTP,
#                                    bit j to DP when bit j of n is set
#   arr::alters from to high      -> .control lines (list) `alter v<pin> dc=<level>` for the
#                                    pins whose level differs (from "" : every pin)
#
# Group currents from the switch devices (the benches that read every group's current from
# one operating point: mc here, ipath of cells/idiv; never their checks):
#   arr::groups                   -> U1 .. U15 B0 .. B3 (the order of their samples.tcl
#                                    columns)
#   arr::units g                  -> the unit count of group g (U<k> 1, B<j> 2^j)
#   arr::switches netlist         -> the switch devices of every group in the usrc_array
#                                    subcircuit of the netlist, by gate pin: dict group ->
#                                    {P {inst ..} N {inst ..}} (T<k>: unit U<k> on OUTP,
#                                    T<k>B on OUTN; B<j>: bit j on DP, B<j>B on DN)
#   arr::devlets sw               -> {lets print}: ngspice lines that compute each group's
#                                    switch current after an op (ip_<g> side P, in_<g> side
#                                    N; the array is instance X1 of the deck) and print them

namespace eval ::hbench::arr {
    variable nunary 15
    variable nbits 4
    # the replica's diode device (as the spine's bias.sp)
    variable replica_dev "sg13_hv_nmos w=1u l=4u ng=1 m=1"
}

# The cascode bias conditions (validated by the spec reader, hovrat::spec_load, with the
# file and line of a bad value).
proc ::hbench::arr::ucas_spec {} {
    set s [hovrat::spec_load]
    set c [dict get $s conditions]
    foreach k {ucas_replica ucas_window} {
        if {![dict exists $c $k]} { error "[dict get $s file]: condition $k is missing (the usrc_array benches need it)" }
    }
    lassign [dict get $c ucas_window] lo hi
    return [dict create replica [dict get $c ucas_replica] lo $lo hi $hi]
}

proc ::hbench::arr::ucas_modes {} { return {replica lo hi} }

# The {{SOLVER}} line of a deck: KLU on the R+C netlist, Sparse 1.3 (ngspice's default) on
# the schematic (measured: KLU halves the R+C netlist's cost; on the schematic it met
# singular pivots at PSP's internal noise nodes and fell back to gmin stepping).
proc ::hbench::arr::solver {ctx} {
    return [expr {[dict get $ctx kind] eq "rc" ? ".options klu" : "* Sparse 1.3 (default)"}]
}

proc ::hbench::arr::ucas_fixed {mode} {
    variable replica_dev
    set u [ucas_spec]
    switch -- $mode {
        replica { return "ICAS vdd ucas dc [dict get $u replica]\nXMBC ucas ucas 0 0 $replica_dev" }
        lo - hi { return "VCAS ucas 0 dc [dict get $u $mode]" }
    }
    error "hbench::arr::ucas_fixed: mode must be replica, lo or hi, got '$mode'"
}

proc ::hbench::arr::ucas_switched {} {
    variable replica_dev
    set u [ucas_spec]
    return [join [list \
        "ICAS vdd urep dc [dict get $u replica]" \
        "XMBC urep urep 0 0 $replica_dev" \
        "VCAS vcas 0 dc [dict get $u lo]" \
        "VKCAS kcas 0 dc 1" \
        "BCAS ucas 0 v = v(kcas) * v(urep) + (1 - v(kcas)) * v(vcas)"] \n]
}

proc ::hbench::arr::ucas_select {mode} {
    set u [ucas_spec]
    switch -- $mode {
        replica { return [list "alter vkcas dc=1"] }
        lo - hi { return [list "alter vkcas dc=0" "alter vcas dc=[dict get $u $mode]"] }
    }
    error "hbench::arr::ucas_select: mode must be replica, lo or hi, got '$mode'"
}

proc ::hbench::arr::ucas_rb {v} {
    return [format %.6g [expr {round($v * 1e4) / 1e4}]]
}

proc ::hbench::arr::gate_pins {} {
    set d [hovrat::cell usrc_array]
    set out {}
    foreach p [dict get $d pins] {
        if {[regexp {^(T\d+B?|B\dB?)$} $p]} { lappend out $p }
    }
    variable nunary; variable nbits
    if {[llength $out] != 2 * ($nunary + $nbits)} {
        error "[dict get $d file]: expected [expr {2 * ($nunary + $nbits)}] gate pins, the pins are {[dict get $d pins]}"
    }
    return $out
}

proc ::hbench::arr::gatenodes {} {
    return [join [lmap p [gate_pins] { string tolower $p }] " "]
}

proc ::hbench::arr::gates {levels high} {
    set lines {}
    foreach p [gate_pins] {
        if {![dict exists $levels $p]} { error "hbench::arr::gates: no level for gate pin $p" }
        set l [expr {[dict get $levels $p] ? $high : 0}]
        if {![string is double -strict $l]} { set l 0 }
        lappend lines "V$p [string tolower $p] 0 dc $l"
    }
    return [join $lines \n]
}

proc ::hbench::arr::state {upos bpos} {
    variable nunary; variable nbits
    set lv {}
    for {set k 1} {$k <= $nunary} {incr k} {
        set on [expr {$k in $upos}]
        dict set lv T$k $on
        dict set lv T${k}B [expr {!$on}]
    }
    for {set j 0} {$j < $nbits} {incr j} {
        set on [expr {$j in $bpos}]
        dict set lv B$j $on
        dict set lv B${j}B [expr {!$on}]
    }
    return $lv
}

proc ::hbench::arr::code {n} {
    if {![string is integer -strict $n] || $n < 0 || $n > 255} { error "hbench::arr::code: '$n' is not a code 0..255" }
    set u {}
    for {set k 1} {$k <= ($n >> 4)} {incr k} { lappend u $k }
    set b {}
    foreach j {0 1 2 3} { if {$n & (1 << $j)} { lappend b $j } }
    return [state $u $b]
}

proc ::hbench::arr::alters {from to high} {
    set out {}
    foreach p [gate_pins] {
        set l [dict get $to $p]
        if {$from ne "" && [dict get $from $p] == $l} continue
        lappend out "alter v[string tolower $p] dc=[expr {$l ? $high : 0}]"
    }
    return $out
}

# The groups in the order of the benches' samples.tcl columns, and their unit counts.
proc ::hbench::arr::groups {} {
    variable nunary; variable nbits
    set g {}
    for {set k 1} {$k <= $nunary} {incr k} { lappend g U$k }
    for {set j 0} {$j < $nbits} {incr j} { lappend g B$j }
    return $g
}

proc ::hbench::arr::units {g} {
    if {[string match U* $g]} { return 1 }
    return [expr {1 << [string range $g 1 end]}]
}

# The switch devices by connectivity, not by instance name: Magic's R+C extraction renames
# every device (X0, X1, ...) and net (a_<x>_<y>, pins as <PIN>.t<n>), so the netlist the
# deck includes is parsed and the sg13_hv_nmos devices whose gate is a switch pin are
# taken; each must have its drain or its source on the group's output net (OUTP, DP on side
# P; OUTN, DN on side N). Net names are compared without an extraction suffix (.t<n>,
# .n<n>). Every group must have units g devices on each side. Errors name the netlist and
# line.
proc ::hbench::arr::switches {netlist} {
    variable nunary; variable nbits
    set fh [open $netlist]; set text [read $fh]; close $fh
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] $rest"
        } else {
            lappend lines [list $n $line]
        }
    }
    set gate {}
    for {set k 1} {$k <= $nunary} {incr k} {
        dict set gate T$k [list U$k P OUTP]; dict set gate T${k}B [list U$k N OUTN]
    }
    for {set j 0} {$j < $nbits} {incr j} {
        dict set gate B$j [list B$j P DP]; dict set gate B${j}B [list B$j N DN]
    }
    set in 0
    set sw {}
    foreach l $lines {
        lassign $l n t
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $t -> s]} { set in [string equal -nocase $s usrc_array]; continue }
        if {[regexp -nocase {^\s*\.ends} $t]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^\s*x} $t]} continue
        set toks [regexp -all -inline {\S+} $t]
        if {![string equal -nocase [lindex $toks 5] sg13_hv_nmos]} continue
        set nets {}
        foreach x [lrange $toks 1 3] { lappend nets [string toupper [regsub {\.[tn]\d+$} $x ""]] }
        lassign $nets d g s
        if {![dict exists $gate $g]} continue
        lassign [dict get $gate $g] grp side out
        if {$d ne $out && $s ne $out} {
            error "$netlist:$n: switch [lindex $toks 0] (gate $g) connects neither drain nor source to $out"
        }
        set have [expr {[dict exists $sw $grp $side] ? [dict get $sw $grp $side] : {}}]
        dict set sw $grp $side [linsert $have end [string tolower [lindex $toks 0]]]
    }
    foreach g [groups] {
        foreach side {P N} {
            set have [expr {[dict exists $sw $g] && [dict exists [dict get $sw $g] $side]
                ? [llength [dict get $sw $g $side]] : 0}]
            if {$have != [units $g]} {
                error "$netlist: group $g has $have switch devices on side $side gated by its pin, expected [units $g]"
            }
        }
    }
    return $sw
}

# ngspice lines that compute every group's switch currents after an op (vectors ip_<g>,
# side P, and in_<g>, side N: the PSP channel current `ids` of each device, the array
# being instance X1 of the deck) and print them: {lets print}.
proc ::hbench::arr::devlets {sw} {
    set lets {}; set names {}
    foreach g [groups] {
        foreach side {P N} pre {ip in} {
            set terms {}
            foreach d [dict get $sw $g $side] {
                lappend terms "+ @n.x1.$d.nsg13_hv_nmos\[ids\]"
            }
            set name ${pre}_[string tolower $g]
            lappend lets "let $name = 0 [join $terms { }]"
            lappend names $name
        }
    }
    return [list [join $lets \n] "print [join $names { }]"]
}
