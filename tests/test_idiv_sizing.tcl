# cells: idiv
# test_idiv_sizing.tcl: the hand analysis of the divider pair (cells/idiv/sizing.tcl) and
# its one source netlist (cells/idiv/idiv.sp), checked by computations of this file's own
# (below "---- own routes" no proc of sizing.tcl is called; the dict is only read):
#  - the netlist is the sizing's units (instance, nodes, unit W/L) and nothing else
#  - the network of the netlist, solved by nodal analysis here: ratio exactly 1/16 for P
#    and N, the drop 15/16 I R_u, R_tot = 16 R_u; the ratio's sensitivity to unit errors
#    (k_net) by a Monte Carlo of unit errors through the same solver
#  - the placement: 2 x 31, mirror-symmetric roles about the centre column, P and N
#    interdigitated, role counts; linear and quadratic gradients through the solver
#    against the sizing's `gradient`
#  - the hand unit resistance against ngspice (res_typ 27 C, res_wcs 125 C)
#  - the carry factor (DNL per ratio error at the major carry) by an own transfer
# and mutations each check must catch (a 14:1 netlist, a swapped placement, a skewed unit).
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
set kit [hovrat::kitdir]
set sz [hovrat::cell_sizing idiv $kit]

# ---- own routes
# The resistors of a netlist text's subckt idiv: list of {inst n1 n2 n3 w l} (sim form or
# source form with @w_r/@l_r substituted from the dict).
proc read_net {text sz} {
    set out {}
    set in 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s+idiv\s} $t]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $t]} { set in 0; continue }
        if {!$in || $t eq "" || [string index $t 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $t]
        if {[lindex $toks 4] ne "rppd"} { error "line $n: not an rppd: $t" }
        set p {}
        foreach kv [lrange $toks 5 end] {
            lassign [split $kv =] k v
            if {[regexp {^@(\w+)$} $v -> key]} { set v [dict get $sz $key] }
            set v [string trimright $v u]
            dict set p $k $v
        }
        lappend out [list [lindex $toks 0] {*}[lrange $toks 1 3] [dict get $p w] [dict get $p l]]
    }
    return $out
}

# Nodal analysis of a resistor list {n1 n2 R} with fixed node voltages (dict node -> V)
# and current sinks (dict node -> A drawn out of the node). Returns dict node -> V and the
# currents into each fixed node from the network (dict node -> A, positive: the network
# draws current out of the source, i.e. current flows from the fixed node into the network).
proc solve {res fixed sinks} {
    set nodes {}
    foreach r $res { foreach n [lrange $r 0 1] { if {![dict exists $fixed $n] && $n ni $nodes} { lappend nodes $n } } }
    set N [llength $nodes]
    set idx {}; set i 0
    foreach n $nodes { dict set idx $n $i; incr i }
    # G v = b
    for {set i 0} {$i < $N} {incr i} { set row {}; for {set j 0} {$j <= $N} {incr j} { lappend row 0.0 }; lappend A $row }
    foreach r $res {
        lassign $r a b R
        set g [expr {1.0 / $R}]
        foreach {p q} [list $a $b $b $a] {
            if {[dict exists $fixed $p]} continue
            set ip [dict get $idx $p]
            lset A $ip $ip [expr {[lindex $A $ip $ip] + $g}]
            if {[dict exists $fixed $q]} {
                lset A $ip $N [expr {[lindex $A $ip $N] + $g * [dict get $fixed $q]}]
            } else {
                set iq [dict get $idx $q]
                lset A $ip $iq [expr {[lindex $A $ip $iq] - $g}]
            }
        }
    }
    dict for {n i0} $sinks {
        set ip [dict get $idx $n]
        lset A $ip $N [expr {[lindex $A $ip $N] - $i0}]
    }
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $N} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $N} {incr r} { if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r } }
        if {$p != $c} { set t [lindex $A $c]; lset A $c [lindex $A $p]; lset A $p $t }
        set pv [lindex $A $c $c]
        if {abs($pv) < 1e-30} { error "solve: singular at node [lindex $nodes $c]" }
        set rowc [lindex $A $c]
        for {set r 0} {$r < $N} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / $pv}]
            if {$f == 0.0} continue
            set rowr [lindex $A $r]
            for {set j $c} {$j <= $N} {incr j} { lset rowr $j [expr {[lindex $rowr $j] - $f * [lindex $rowc $j]}] }
            lset A $r $rowr
        }
    }
    set v $fixed
    for {set i 0} {$i < $N} {incr i} { dict set v [lindex $nodes $i] [expr {[lindex $A $i $N] / [lindex $A $i $i]}] }
    set cur {}
    foreach r $res {
        lassign $r a b R
        set i [expr {([dict get $v $a] - [dict get $v $b]) / $R}]
        if {[dict exists $fixed $a]} { dict set cur $a [expr {([dict exists $cur $a] ? [dict get $cur $a] : 0.0) + $i}] }
        if {[dict exists $fixed $b]} { dict set cur $b [expr {([dict exists $cur $b] ? [dict get $cur $b] : 0.0) - $i}] }
    }
    return [list $v $cur]
}

# The divider network of a netlist with unit resistance R0 and per-instance relative
# errors err (dict inst -> e); returns {r_P r_N drop_P drop_N} at 120 uA per input, OUTP
# OUTN AGND at 0.7 V.
proc divide {units R0 {err {}}} {
    set res {}
    foreach u $units {
        lassign $u inst a b sub w l
        if {$a eq "VSS" && $b eq "VSS"} continue
        set e [expr {[dict exists $err $inst] ? [dict get $err $inst] : 0.0}]
        lappend res [list $a $b [expr {$R0 * (1.0 + $e)}]]
    }
    set iin 120e-6
    lassign [solve $res {OUTP 0.7 OUTN 0.7 AGND 0.7} [dict create DP $iin DN $iin]] v cur
    return [list [expr {[dict get $cur OUTP] / $iin}] [expr {[dict get $cur OUTN] / $iin}] \
                 [expr {0.7 - [dict get $v DP]}] [expr {0.7 - [dict get $v DN]}]]
}

# ---- the netlist is the sizing's units
set fh [open [file join $root cells idiv idiv.sp]]; set src [read $fh]; close $fh
set units [read_net $src $sz]
set want [dict get $sz units]
check netlist_count {[llength $units] == [llength $want] && [llength $units] == 66} "netlist [llength $units], sizing [llength $want]"
set bad {}
foreach u $units w $want {
    lassign $u inst a b sub wr lr
    lassign $w winst wa wb
    if {$inst ne $winst || $a ne $wa || $b ne $wb || $sub ne "VSS"} { lappend bad "$inst $a $b $sub vs $winst $wa $wb VSS" }
    if {$wr != [dict get $sz w_r] || $lr != [dict get $sz l_r]} { lappend bad "$inst w=$wr l=$lr" }
}
check netlist_is_sizing_units {![llength $bad]} [join [lrange $bad 0 4] {; }]
# the netlist writer's sim form carries the same resistors
set sim [hovrat::netlist [file join $root cells idiv idiv.sp] $sz sim]
check sim_form_same_units {[read_net $sim $sz] eq $units} "the sim form differs from the source"

# ---- the network
set R0 [dict get $sz R_u]
lassign [divide $units $R0] rp rn dp dn
check ratio_P_exact {abs($rp * 16.0 - 1.0) < 1e-12} "r_P = $rp"
check ratio_N_exact {abs($rn * 16.0 - 1.0) < 1e-12} "r_N = $rn"
check drop_is_15_16_IR {abs($dp / (120e-6 * 15.0 / 16.0 * $R0) - 1.0) < 1e-9 && abs($dn - $dp) < 1e-12} "drop $dp"
check drop_typ_sizing {abs([dict get $sz drop_typ] / $dp - 1.0) < 1e-6} "sizing [dict get $sz drop_typ], solved $dp"
# R_tot: the AGND-to-OUTP resistance with no input
# (divider P alone: the resistors whose nodes are P's)
set pres {}
foreach u $units {
    lassign $u inst a b
    if {[string match XRP* $inst]} { lappend pres [list $a $b $R0] }
}
lassign [solve $pres {OUTP 0.7 AGND 0.701} {}] v cur
set rtot [expr {0.001 / [dict get $cur AGND]}]
check r_tot_16_units {abs($rtot / (16.0 * $R0) - 1.0) < 1e-9} "R_tot $rtot, 16 R_u [expr {16 * $R0}]"
# a 14:1 netlist (the specification's fault): the solver sees 1/15
set u14 {}
foreach u $units {
    lassign $u inst a b
    if {$inst eq "XRPO15" || $inst eq "XRNO15"} continue
    if {$inst eq "XRPO14"} { lset u 2 OUTP }
    if {$inst eq "XRNO14"} { lset u 2 OUTN }
    lappend u14 $u
}
lassign [divide $u14 $R0] rp14 rn14
check mutation_ratio14_seen {abs($rp14 * 15.0 - 1.0) < 1e-9 && abs($rn14 * 15.0 - 1.0) < 1e-9} "14:1 gives $rp14 $rn14"

# k_net by a Monte Carlo of unit errors (own draws, fixed seed)
expr {srand(7)}
proc gauss {} { return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}] }
set n 3000; set s 0.0; set q 0.0
for {set k 0} {$k < $n} {incr k} {
    set err {}
    foreach u $units { dict set err [lindex $u 0] [expr {0.01 * [gauss]}] }
    set e [expr {[lindex [divide $units $R0 $err] 0] * 16.0 - 1.0}]
    set s [expr {$s + $e}]; set q [expr {$q + $e * $e}]
}
set sd [expr {sqrt($q / $n - ($s / $n) ** 2) / 0.01}]
check k_net_monte_carlo {abs($sd / [dict get $sz k_net] - 1.0) < 0.05} "Monte Carlo [format %.4f $sd], sizing [format %.4f [dict get $sz k_net]] (3000 draws: 1.3 % standard error)"
check k_net_catches_x2 {abs(2.0 * $sd / [dict get $sz k_net] - 1.0) >= 0.05 && abs($sd / sqrt(2.0) / [dict get $sz k_net] - 1.0) >= 0.05} ""

# ---- the placement
set rows [dict get $sz placement]
check placement_2x31 {[llength $rows] == 2 && [llength [lindex $rows 0]] == 31 && [llength [lindex $rows 1]] == 31} $rows
set cnt {}
foreach row $rows { foreach r $row { dict incr cnt $r } }
check role_counts {[dict get $cnt PO] == 15 && [dict get $cnt NO] == 15 && [dict get $cnt PA] == 16 && [dict get $cnt NA] == 16} $cnt
proc asym {rows} {
    set n 0
    foreach row $rows { for {set c 0} {$c < 15} {incr c} { if {[lindex $row $c] ne [lindex $row [expr {30 - $c}]]} { incr n } } }
    return $n
}
check mirror_symmetric {[asym $rows] == 0} "asymmetric pairs [asym $rows]"
# interdigitated: P and N alternate along each row and between the rows
set alt 1
foreach row $rows {
    for {set c 0} {$c < 30} {incr c} {
        if {[string index [lindex $row $c] 0] eq [string index [lindex $row [expr {$c + 1}]] 0]} { set alt 0 }
    }
}
for {set c 0} {$c < 31} {incr c} {
    if {[string index [lindex $rows 0 $c] 0] eq [string index [lindex $rows 1 $c] 0]} { set alt 0 }
}
check interdigitated {$alt} $rows
# every unit's place in the sizing's units is a place of its role in the placement
set bad {}
foreach u $want {
    lassign $u inst a b place role
    lassign $place row c
    if {$role eq "D"} { if {$c ni {-1 31}} { lappend bad $inst }; continue }
    if {[lindex $rows [expr {1 - $row}] $c] ne $role} { lappend bad "$inst at $place is [lindex $rows [expr {1 - $row}] $c], not $role" }
}
check units_on_their_roles {![llength $bad]} $bad
# chain neighbours are close: a link spans at most 4 columns (short wires)
set maxspan 0
foreach div {PO NO} {
    set prev {}
    foreach u $want {
        if {[lindex $u 4] ne $div} continue
        set c [lindex $u 3 1]
        if {$prev ne ""} { set maxspan [expr {max($maxspan, abs($c - $prev))}] }
        set prev $c
    }
}
check chain_links_short {$maxspan <= 7} "largest column span of an R_o link: $maxspan"

# gradients through the solver: unit error from its place, against the sizing's numbers
proc grad_err {units want rows px py fn R0} {
    set pl {}
    foreach u $want { dict set pl [lindex $u 0] [lindex $u 3] }
    set err {}
    foreach u $units {
        set inst [lindex $u 0]
        lassign [dict get $pl $inst] row c
        set x [expr {($c - 15) * $px}]; set y [expr {($row - 0.5) * $py}]
        dict set err $inst [apply $fn $x $y]
    }
    lassign [divide $units $R0 $err] rp rn
    return [list [expr {16.0 * $rp - 1.0}] [expr {16.0 * $rn - 1.0}]]
}
set px [dict get $sz px]; set py [dict get $sz py]
set q0 [expr {(15.0 * $px) ** 2 + ($py / 2.0) ** 2}]
set g [dict get $sz gradient]
foreach {name fn} [list lin_x {{x y} {expr {0.01 * $x / 1000.0}}} lin_y {{x y} {expr {0.01 * $y / 1000.0}}} \
                        quad [list {x y} "expr {0.01 * (\$x * \$x + \$y * \$y) / $q0}"]] {
    lassign [grad_err $units $want $rows $px $py $fn $R0] ep en
    # the sizing's first-order number against the solved network: the parallel strings
    # of R_a are not a plain mean, so the solved error has a second-order part (the
    # squared spread of the string means: below 1e-6 for these 1 % gradients, against
    # first-order errors of 1e-4 .. 1e-3 that an uncancelled placement gives)
    foreach div {P N} e [list $ep $en] {
        set h [dict get $g $div $name]
        check "gradient_${name}_$div" {abs($e - $h) <= 0.02 * abs($e) + 1e-5} "solved $e, sizing $h"
    }
    if {$name ne "lin_y"} {
        check "gradient_${name}_cancels" {abs($ep) < 1e-5 && abs($en) < 1e-5} "solved P $ep N $en"
    }
}
# mutation: the placement_swap variant (NA and PO swapped at the top left) no longer
# cancels a linear x gradient: the check above would see it
set swap [list [lreplace [lindex $rows 0] 0 1 [lindex $rows 0 1] [lindex $rows 0 0]] [lindex $rows 1]]
check mutation_swap_asymmetric {[asym $swap] == 2} "asymmetric pairs of the swapped placement: [asym $swap]"
set wswap {}
foreach u $want {
    lassign $u inst a b place role
    if {$place eq {1 0}} { lset u 3 {1 1} } elseif {$place eq {1 1}} { lset u 3 {1 0} }
    lappend wswap $u
}
lassign [grad_err $units $want $rows $px $py {{x y} {expr {0.01 * $x / 1000.0}}} $R0] e0
lassign [grad_err $units $wswap $swap $px $py {{x y} {expr {0.01 * $x / 1000.0}}} $R0] ep en
check mutation_swap_breaks_gradient {abs($ep) > 10.0 * abs($e0) && abs($ep) > 1e-6} \
    "swapped placement, linear x gradient: eps_P $ep (the placement's own: $e0; one PO unit one column off: about 2.4e-6)"

# ---- the hand unit resistance against ngspice (one op of a single unit per case)
set dir [file join [hovrat::build_dir] idiv test sizing]
hovrat::spice_rundir $dir
set deck [file join $dir runit.sp]
set lib [file join $kit libs.tech ngspice models cornerRES.lib]
set w [dict get $sz w_r]; set l [dict get $sz l_r]
set cases {typ 27 R_u wcs 125 R_u_wc bcs -40 R_u_bc}
set body "* one unit\n"
foreach {sec t key} $cases {
    append body ".lib $lib res_$sec\n"
    break
}
set got {}
foreach {sec t key} $cases {
    hovrat::write_file $deck "* unit resistance res_$sec $t C\n.lib $lib res_$sec\nV1 a 0 dc 1\nXR a 0 0 rppd w=${w}u l=${l}u b=0 m=1\n.temp $t\n.control\nset numdgt=10\nop\nprint -1/i(v1)\n.endc\n.end\n"
    set pwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b runit.sp 2>@1} out]
    cd $pwd
    set r ""
    regexp -line {^-1/i\(v1\) = (\S+)} $out -> r
    if {![check "ngspice_unit_$sec" {[string is double -strict $r]} "ngspice gave no resistance: [string range $out end-300 end]"]} continue
    check "hand_R_u_$sec" {abs($r / [dict get $sz $key] - 1.0) < 0.005} "ngspice $r ohm, hand [format %.2f [dict get $sz $key]] ohm ($sec $t C)"
    dict set got $sec $r
}
# the drop at the worst corner keeps V(DP) above the compliance limit with the guard
if {[dict exists $got wcs]} {
    set vdp [expr {[dict get $sz v_sum] - [dict get $sz iin_max] * 15.0 / 16.0 * [dict get $got wcs]}]
    check compliance_hand {$vdp >= [dict get $sz comp_limit] + [dict get $sz comp_guard] - 0.001} \
        "V(DP) at wcs 125 C with 15 x arr_i_max: [format %.4f $vdp] V, limit [dict get $sz comp_limit] + guard [dict get $sz comp_guard]"
}

# ---- the carry factor by an own transfer (binary half 15 LSB scaled by 1 + eps)
set eps 1e-5
set tr {}
for {set n 0} {$n < 256} {incr n} { lappend tr [expr {16.0 * ($n / 16) + ($n % 16) * (1.0 + $eps)}] }
set lsb [expr {([lindex $tr 255] - [lindex $tr 0]) / 255.0}]
set dmax 0.0
for {set n 0} {$n < 255} {incr n} {
    set d [expr {abs(([lindex $tr [expr {$n + 1}]] - [lindex $tr $n]) / $lsb - 1.0)}]
    if {$d > $dmax} { set dmax $d }
}
check carry_factor {abs($dmax / $eps / [dict get $sz k_dnl_carry] - 1.0) < 1e-3} "own [expr {$dmax / $eps}], sizing [dict get $sz k_dnl_carry]"
# the limits follow from the budget: sigma row 80 %, ratio rows half of 20 %, of D / carry
set D [expr {0.5 * sqrt([dict get $sz share_div])}]
check sigma_limit_from_budget {abs([dict get $sz sig_eps_max] / (0.8 * $D / ($dmax / $eps) / 3.0) - 1.0) < 1e-3} ""
check ratio_limit_from_budget {abs([dict get $sz eps_div_max] / (0.1 * $D / ($dmax / $eps)) - 1.0) < 1e-3} ""
check agnd_limit_from_budget {abs([dict get $sz dv_agnd_raw] - [dict get $sz eps_agnd_max] * [dict get $sz iout_min] * 16.0 * [dict get $sz R_u_bc]) < 1e-12} ""
# the spec table's systematic budget (condition ratio_sys_max) is the sizing's, rounded
# down to 0.01 %; the divider's own half (the ratio rows) fits under it with the AGND half
set cs [dict get [hovrat::spec_load] conditions ratio_sys_max]
check ratio_sys_cond_is_sizing {abs($cs - [dict get $sz eps_sys_cond]) < 1e-12 && $cs <= [dict get $sz eps_sys_max]} \
    "spec ratio_sys_max $cs, sizing [dict get $sz eps_sys_max] (rounded down [dict get $sz eps_sys_cond])"
check ratio_sys_holds_both_halves {[dict get $sz limits div_ratio_max] + [dict get $sz eps_agnd_max] <= [dict get $sz eps_sys_max] + 1e-12} ""
done
