# cells: idiv
# test_ipath_faults.tcl: planted divider faults caught by the current path's gates (rows
# ipath_dnl, ipath_inl on bench ipath), each with a case just inside that passes.
#
#   tclsh tests/test_ipath_faults.tcl ?-mode ci|full? ?-cases DIR?
#
# The specification's fault: the divider's ratio drawn 14:1 in the netlist (R_o of 14 units in both
# dividers: ratio 1/15, eps = 16/15 - 1 = +6.7 %), tests/cases/idiv_ratio14.sim.spice; its
# twin tests/cases/idiv_ratio_in.sim.spice (eps about -0.10 %, inside the 0.12 % ratio
# limit of rows div_ratio_typ/max). The ratio fault must fail both rows, the twin pass both.
# The rows' own edges: the last unit of both R_o chains (XRPO15, XRNO15) drawn longer, so
# both ratios fall and the binary half's weight with them; dnl_m3s and inl_m3s grow by
# about 0.17 and 0.10 LSB per um of l. Generated here from the source netlist
# (hovrat::netlist overrides) into build/tests/ipath_faults/cases/. Measured (ci,
# schematic, seeds 1000..1039):
#   long660  l 6.60 um  eps -1.7 %  dnl_m3s 0.471  inl_m3s 0.460   ipath_dnl just inside
#   long670  l 6.70 um  eps -1.8 %  dnl_m3s 0.488  inl_m3s 0.470   ipath_dnl just past,
#                                                                   ipath_inl just inside
#   long685  l 6.85 um  eps -2.0 %  dnl_m3s 0.513  inl_m3s 0.486   ipath_inl just past
# Each just-past or just-inside case must sit within `near` (0.02 LSB) of its limit on its
# side: a change of the array, the divider or the seeds that moves these figures fails
# that check by name (retune the lengths above).
# Bench ipath runs on each (flow/sim.tcl -netlist: the planted netlist replaces the
# divider's, the array's comes from cell.tcl uses) in the mode's short form into
# build/tests/ipath_faults/: 40 samples in ci (the flow has no smaller count), five runs,
# each about 17 s of ngspice on one core (0.43 s per sample): about 85 s in all. They run
# at the typical Monte Carlo condition alone (flow/sim.tcl -mc typical, the first of the
# table's), where the lengths above are tuned: what is proved here is the bench's
# measurement of a planted fault against the rows' limits; the gate's worst over the
# conditions (each condition alone just past or just inside) is tests/test_mc_conditions.tcl's.
# Every run must show the fault it was given: the mean eps of each divider against the
# ratio its chains in the netlist make by hand (the kit's rppd model, cells/idiv/sizing.tcl
# idiv::r_unit: R_o the series chain from DP to OUTP, R_a the parallel strings from DP to
# AGND, eps = 16 R_a / (R_a + R_o) - 1; likewise N), within 5 standard errors of the mean
# plus 2e-4 for the hand model. -cases DIR takes the specification's planted netlists from DIR
# instead of tests/cases (they are another engineer's files: development copies).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
set cell idiv
set mode ci
set cases [file join $root tests cases]
foreach {k v} $argv {
    switch -- $k {
        -mode { set mode $v }
        -cases { set cases [file normalize $v] }
        default { puts stderr "usage: tclsh tests/test_ipath_faults.tcl ?-mode ci|full? ?-cases DIR?"; exit 2 }
    }
}
set rows [dict get [hovrat::spec_load] rows]
set out [file join [hovrat::build_dir] tests ipath_faults]
set sz [hovrat::cell_sizing $cell]
set kr [dict get $sz kit_rppd]

# The hand ratio error of each divider of a netlist: dict P eps N eps. The chains are
# walked through the rppd lines of the idiv subcircuit (two terminals; the third is the
# substrate) from the input (DP, DN) over nodes of two resistors to OUTP/OUTN or AGND.
proc hand_eps {nl} {
    global kr
    set fh [open $nl]; set t [read $fh]; close $fh
    set in 0; set res {}
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+idiv\s} $line]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $line]} break
        if {$in && [regexp -nocase {^\s*xr\S*\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s.*\mw=([0-9.e+-]+)u\s.*\ml=([0-9.e+-]+)u\M} $line -> a b w l]} {
            set a [string toupper $a]; set b [string toupper $b]
            if {$a eq $b} continue
            lappend res [list $a $b [idiv::r_unit $kr [dict get $kr rsh typ] $w $l]]
        }
    }
    set out {}
    foreach {d inp sum} {P DP OUTP N DN OUTN} {
        set ro {}; set ga 0.0
        set used {}
        set i 0
        foreach r $res {
            lassign $r a b rv
            if {$a ne $inp && $b ne $inp} { incr i; continue }
            # one chain from the input: follow it until a node that is not a chain node
            set prev $inp; set node [expr {$a eq $inp ? $b : $a}]; set tot $rv; set seen [list $i]
            while {$node ni [list $sum AGND DP DN OUTP OUTN VSS]} {
                set nxt ""
                set j 0
                foreach s $res {
                    lassign $s sa sb sv
                    if {$j ni $seen && ($sa eq $node || $sb eq $node)} { set nxt [list $j $s]; break }
                    incr j
                }
                if {$nxt eq ""} { error "$nl: the chain from $inp ends at $node" }
                lassign $nxt j s
                lappend seen $j
                lassign $s sa sb sv
                set tot [expr {$tot + $sv}]
                set node [expr {$sa eq $node ? $sb : $sa}]
            }
            if {$node eq $sum} { lappend ro $tot } elseif {$node eq "AGND"} { set ga [expr {$ga + 1.0 / $tot}] } else {
                error "$nl: a chain from $inp ends at $node"
            }
            incr i
        }
        if {[llength $ro] != 1 || $ga == 0.0} { error "$nl: divider $d has [llength $ro] chains to $sum and [expr {$ga > 0 ? {strings} : {no string}}] to AGND" }
        set ra [expr {1.0 / $ga}]
        dict set out $d [expr {16.0 * $ra / ($ra + [lindex $ro 0]) - 1.0}]
    }
    return $out
}

# the generated edge cases
set gen [file join $out cases]
file mkdir $gen
set src [file join $root cells $cell $cell.sp]
set lcases {}
foreach {name l} {long660 6.60 long670 6.70 long685 6.85} {
    set o [dict create XRPO15 [dict create l $l] XRNO15 [dict create l $l]]
    plant_netlist [file join $gen ${cell}_$name.sim.spice] $cell "XRPO15 and XRNO15 drawn l = $l um" \
        [hovrat::netlist $src $sz sim $o]
    lappend lcases $name
}
# case -> the verdict each row must give
set want_of {
    ratio14  {ipath_dnl fail ipath_inl fail}
    ratio_in {ipath_dnl pass ipath_inl pass}
    long660  {ipath_dnl pass ipath_inl pass}
    long670  {ipath_dnl fail ipath_inl pass}
    long685  {ipath_dnl fail ipath_inl fail}
}
# the rows each edge case sits just past or just inside of, and how near it must be (LSB)
set just {long660 {ipath_dnl} long670 {ipath_dnl ipath_inl} long685 {ipath_inl}}
set near 0.02

foreach name {ratio14 ratio_in long660 long670 long685} {
    set nl [file join [expr {$name in $lcases ? $gen : $cases}] ${cell}_$name.sim.spice]
    if {![check "ipath_fault_case:$name" {[file readable $nl]} "no planted netlist $nl"]} continue
    set d [file join $out ipath-$name]
    set rc [catch {exec tclsh [file join $root flow sim.tcl] $cell ipath schematic $mode -netlist $nl -out $d -mc typical < /dev/null 2>@1} msg]
    if {![check "ipath_fault_ran:$name" {$rc == 0} [string range $msg end-400 end]]} continue
    set r [hovrat::read_result [file join $d result.tcl]]
    check "ipath_fault_variant:$name" {[dict get $r variant] eq "${cell}_$name"} "variant [dict get $r variant]"
    foreach {row want} [dict get $want_of $name] {
        set row_d [dict get $rows $row]
        set v [dict get $r figures [dict get $row_d figure]]
        set verdict [dict get [hovrat::verdict $row_d $v] verdict]
        check "ipath_fault_$row:$name" {$verdict eq $want} \
            "[dict get $row_d figure] [format %.3f $v] LSB gives $verdict on $row (limit [dict get $row_d limit]), expected $want"
        if {[dict exists $just $name] && $row in [dict get $just $name]} {
            set lim [expr {[dict get $row_d limit] / [dict get $hovrat::units [dict get $row_d unit]]}]
            check "ipath_fault_${row}_near:$name" {abs($v - $lim) <= $near} \
                "[dict get $row_d figure] [format %.3f $v] LSB is more than $near LSB from the limit $lim: retune the case's length (header)"
        }
    }
    # the run shows the planted ratio
    if {[catch {hand_eps $nl} he]} { check "ipath_fault_eps:$name" 0 $he; continue }
    set n [dict get $r conditions samples]
    foreach d {P N} {
        set s [string tolower $d]
        set m [dict get $r figures mean_eps_$s]
        set se [expr {[dict get $r figures sigma_eps_$s] / sqrt($n)}]
        set e [dict get $he $d]
        check "ipath_fault_eps_$s:$name" {abs($m - $e) <= 5.0 * $se + 2e-4} \
            "divider $d: mean eps [format %.4f%% [expr {100 * $m}]] over $n samples, the netlist's chains make [format %.4f%% [expr {100 * $e}]] by hand (limit 5 x [format %.4f%% [expr {100 * $se}]] + 0.02 %)"
    }
    puts "  $name: dnl_m3s [format %.3f [dict get $r figures dnl_m3s]] inl_m3s [format %.3f [dict get $r figures inl_m3s]] LSB, mean eps P [format %.3f%% [expr {100 * [dict get $r figures mean_eps_p]}]] N [format %.3f%% [expr {100 * [dict get $r figures mean_eps_n]}]] (hand [format %.3f%% [expr {100 * [dict get $he P]}]]), [dict get $r seconds] s"
}
done
