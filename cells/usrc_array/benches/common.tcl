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
