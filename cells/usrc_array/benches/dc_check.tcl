# Check dc_check: the figures of bench dc by another deck, another analysis, another
# measurement and another walk, sharing with bench dc nothing but the netlist and bias.sp
# (it does not source common.tcl: its cascode bias lines, gate sources and pin order are
# its own).
#
# Analysis: a DC transfer sweep (`dc vsel 0 16 1`, each point continued from the last) of
# a walk source whose value selects the gate state through B sources (gate level =
# supply); bench dc: separate operating points with the gates set by alter.
# Walk (the mirror image of bench dc's states): point 0 every unary unit to OUTP and every
# bit to DP; point k = 1..15 unit U<k> alone to OUTN, for k = 1..4 bit B<k-1> alone to DN;
# point 16 everything to OUTN and DN. So each unit is measured on the side bench dc does
# not read (OUTN, DN).
# Cascode bias: one ngspice process per corner and UCAS mode, the mode fixed in the deck
# (replica ICAS into the diode-connected device; lo/hi an ideal source at the window edge);
# bench dc switches the modes by alter inside one process.
# Measurement: OUTP, OUTN, DP, DN held at v_sum by ideal transimpedance stages (VCVS of
# gain `gain` driving `rf` into the node); the current a node sinks is
# (V(tia) - V(node)) / rf. R_F 1 GOhm, gain 1e9 (input resistance 1 Ohm): 15 units
# (120 uA) give 120 kV, 120 uV of node movement; one unit 8 kV (node tolerance reltol x
# 8 kV = 8 mV, 1e-6 relative); 1 pA gives 1 mV (vntol 1e-12: 1e-21 A).
#
# Derived here from the walk table, not taken from bench dc:
#   - a unit's current: the side current at the point where it is the only unary unit (or
#     bit) on that side;
#   - the per-switch leakage: at a point where no switch of a side is on, that side's
#     current / its number of unit-size off switches (a bit's 2^j switches count 2^j);
#   - state_sense: +1 when at every point each side carries what the walk predicts (its
#     on units times the mean unit within 10 %), else -1;
#   - v_sum: the voltage the stages held the nodes at, read back from the nodes with no
#     switch on (to 1 uV; the largest departure of any node is detail v_node_dev_max);
#   - the conditions: corner from the deck, temperature and supply from the sensor and
#     v(vdd) written beside the currents (hsim::ran), UCAS from v(ucas) (to 0.1 mV).
# Figures: i_unit_min, i_unit_max, i_unit_typ (tt 27 C 3.3 V replica), wt_sys_max,
# i_leak_max, state_sense; where as bench dc's ({corner temp vdd ucas_mode ucas ...}).
# The reduction walks corner, temperature, supply, UCAS mode (replica lo hi), units U1..U15
# then B0..B3: bench dc's order, so ties keep the same condition (same resolutions).

namespace eval hbench::dc_check {
    variable rf 1e9
    variable gain 1e9
    variable modes {replica lo hi}
    variable nunary 15
    variable nbits 4
    # worst-case ties (hsim::worst res): i_unit 1e-12 A (the stages' 1 Ohm input lets a
    # node sit up to 120 uV off v_sum, which moves a unit by up to 120 uV / R_out, about
    # 1e-12 A: bench dc's exact ties show here as differences of that size), i_leak 10 x
    # abstol, wt_sys 1e-6 (the spec row's resolution)
    variable res_unit 1e-12
    variable res_leak 1e-14
    variable res_wt 1e-6
    # how far a node may move off v_sum (V)
    variable vdev_max 1e-3
}

# The walk: list of points, each {unary-units-to-OUTN bits-to-DN} (unit numbers, bit
# numbers); every other unit goes to OUTP, every other bit to DP.
proc hbench::dc_check::walk {} {
    variable nunary; variable nbits
    set pts [list {{} {}}]
    for {set k 1} {$k <= $nunary} {incr k} {
        lappend pts [list [list $k] [expr {$k <= $nbits ? [list [expr {$k - 1}]] : {}}]]
    }
    set all {}; for {set k 1} {$k <= $nunary} {incr k} { lappend all $k }
    set allb {}; for {set j 0} {$j < $nbits} {incr j} { lappend allb $j }
    lappend pts [list $all $allb]
    return $pts
}

# The cell's gate pins in pin order, from its declaration (cells/usrc_array/cell.tcl).
proc hbench::dc_check::gate_pins {ctx} {
    set d [hovrat::cell [dict get $ctx cell]]
    return [lsearch -all -inline -regexp [dict get $d pins] {^(T\d+|B\d)B?$}]
}

# B-source gate lines: each gate pin high (= v(vdd)) at the walk points where its switch
# conducts.
proc hbench::dc_check::gate_lines {ctx} {
    set pts [walk]
    set lines {}
    foreach p [gate_pins $ctx] {
        if {![regexp {^(T|B)(\d+)(B?)$} $p -> kind idx neg]} { error "dc_check: gate pin '$p'" }
        set terms {}
        set i 0
        foreach pt $pts {
            lassign $pt un bn
            set toN [expr {$kind eq "T" ? ($idx in $un) : ($idx in $bn)}]
            # T<k>/B<j> steer to OUTP/DP, T<k>B/B<j>B to OUTN/DN
            set high [expr {$neg eq "" ? !$toN : $toN}]
            if {$high} { lappend terms "(abs(v(sel) - $i) < 0.5)" }
            incr i
        }
        set e [expr {[llength $terms] ? [join $terms " + "] : "0"}]
        lappend lines "B$p [string tolower $p] 0 v = v(vdd) * ($e)"
    }
    return [join $lines \n]
}

proc hbench::dc_check::ucas_lines {mode} {
    set c [dict get [hovrat::spec_load] conditions]
    switch -- $mode {
        replica { return "ICAS vdd ucas dc [dict get $c ucas_replica]\nXMBC ucas ucas 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1\n.nodeset v(ucas)=1.2" }
        lo { return "VCAS ucas 0 dc [lindex [dict get $c ucas_window] 0]" }
        hi { return "VCAS ucas 0 dc [lindex [dict get $c ucas_window] 1]" }
    }
    error "dc_check: unknown UCAS mode '$mode'"
}

proc hbench::dc_check::jobs {ctx} {
    variable rf; variable gain; variable modes
    set jobs {}
    set n [llength [walk]]
    set nodes [join [lmap p [gate_pins $ctx] { string tolower $p }] " "]
    foreach c [dict get $ctx cond corners] {
        foreach m $modes {
            set map [dict create CORNER $c MODE $m RF $rf GAIN $gain NPTS $n \
                SELMAX [expr {$n - 1}] UCASBIAS [ucas_lines $m] \
                GATES [gate_lines $ctx] GATENODES $nodes \
                SOLVER [expr {[dict get $ctx kind] eq "rc" ? ".options klu" : "* Sparse 1.3"}]]
            lappend jobs [dict create name $c-$m deck [hsim::deck $ctx dc_check.sp $map]]
        }
    }
    return $jobs
}

proc hbench::dc_check::mean {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

# One sweep file -> per point {sel ip in idp idn vop von vdp vdn its vdd ucas}.
proc hbench::dc_check::points {f} {
    variable rf
    set rows [hsim::wrdata $f]
    set n [llength [walk]]
    if {[llength $rows] != $n} { error "$f: [llength $rows] sweep points, the walk has $n" }
    set out {}
    set i 0
    foreach r $rows {
        if {[llength $r] != 12} { error "$f: expected 12 columns (sel rp rn rdp rdn outp outn dp dn its vdd ucas)" }
        lassign $r sel rp rn rdp rdn vop von vdp vdn its vdd uc
        if {abs($sel - $i) > 1e-6} { error "$f: point $i ran at sel = $sel" }
        lappend out [list [expr {$rp / $rf}] [expr {$rn / $rf}] [expr {$rdp / $rf}] [expr {$rdn / $rf}] \
            $vop $von $vdp $vdn $its $vdd $uc]
        incr i
    }
    return $out
}

proc hbench::dc_check::reduce {ctx runs} {
    variable modes; variable nunary; variable nbits; variable rf; variable gain
    variable res_unit; variable res_leak; variable res_wt; variable vdev_max
    set pts [walk]
    # collect every condition: key "corner temp vdd mode" -> {where points}
    set conds {}
    set order {}
    set ran {}
    set ucas_rb {}
    foreach c [dict get $ctx cond corners] {
        foreach m $modes {
            set run [dict get $runs $c-$m]
            hsim::rec $run end {}
            foreach r [dict get $run records] {
                if {![regexp {^(\S+) (\S+) (\S+) (\S+) done$} [lindex $r 0] -> rc rm t v]} continue
                if {$rc ne $c || $rm ne $m} { error "[dict get $run log]: record '[lindex $r 0]' in the run of $c $m" }
                set f [file join [dict get $run dir] walk_${t}_${v}.dat]
                set p [points $f]
                set rb ""
                foreach row $p {
                    lassign $row - - - - - - - - its vdd uc
                    set w [hsim::ran ran $run [dict create its $its vdd $vdd] "$f"]
                    dict set w ucas_mode $m
                    dict set w ucas [format %.6g [expr {round($uc * 1e4) / 1e4}]]
                    if {$rb eq ""} { set rb $w } elseif {$w ne $rb} {
                        error "$f: the condition changed within the walk: {$rb} then {$w}"
                    }
                }
                set key [list [dict get $rb corner] [dict get $rb temp] [dict get $rb vdd]]
                dict set conds [concat $key $m] [list $rb $p]
                dict lappend ucas_rb $m [dict get $rb ucas]
            }
        }
    }
    if {![dict size $conds]} { error "check dc_check: the logs hold no condition" }
    # bench dc's loop order: corner, temperature, supply, mode
    set keys {}
    foreach c [dict get $ctx cond corners] {
        foreach k [dict keys $conds] {
            if {[lindex $k 0] eq $c && [lindex $k 3] eq "replica"} {
                set base [lrange $k 0 2]
                if {$base ni $keys} { lappend keys $base }
            }
        }
    }
    set acc {}
    set sense 1
    set typ ""
    set table {}
    set offside {}
    set vsum {}
    set vall {}
    foreach base $keys {
        foreach m $modes {
            if {![dict exists $conds [concat $base $m]]} { error "check dc_check: condition {$base} has no run in UCAS mode $m" }
            lassign [dict get $conds [concat $base $m]] rb p
            # units from the walk: the point where a unit is alone on its N side
            set units {}
            set i 0
            foreach pt $pts {
                lassign $pt un bn
                lassign [lindex $p $i] ip in idp idn
                if {[llength $un] == 1} { dict set units U[lindex $un 0] $in }
                if {[llength $bn] == 1} { dict set units B[lindex $bn 0] $idn }
                incr i
            }
            set ulist {}
            for {set k 1} {$k <= $nunary} {incr k} {
                if {![dict exists $units U$k]} { error "dc_check walk: no point measures U$k alone" }
                lappend ulist [dict get $units U$k]
            }
            set mu [mean $ulist]
            set ordered {}
            for {set k 1} {$k <= $nunary} {incr k} { dict set ordered U$k [dict get $units U$k] }
            for {set j 0} {$j < $nbits} {incr j} {
                if {![dict exists $units B$j]} { error "dc_check walk: no point measures B$j alone" }
                dict set ordered B$j [dict get $units B$j]
            }
            dict for {u i} $ordered {
                if {[string index $u 0] eq "B"} {
                    set iu [expr {$i / double(1 << [string range $u 1 end])}]; set wk bit
                } else { set iu $i; set wk unit }
                hsim::worst acc i_unit_min $iu [concat $rb $wk $u] min $res_unit
                hsim::worst acc i_unit_max $iu [concat $rb $wk $u] max $res_unit
            }
            for {set j 0} {$j < $nbits} {incr j} {
                set wt [expr {abs([dict get $ordered B$j] / ((1 << $j) * $mu) - 1.0)}]
                hsim::worst acc wt_sys_max $wt [concat $rb bit B$j] max $res_wt
            }
            # sides, leakage and sense at every point
            set i 0
            foreach pt $pts {
                lassign $pt un bn
                lassign [lindex $p $i] ip in idp idn vop von vdp vdn
                set nN [llength $un]; set nP [expr {$nunary - $nN}]
                set wN 0; foreach j $bn { incr wN [expr {1 << $j}] }
                set wP [expr {(1 << $nbits) - 1 - $wN}]
                foreach side {OUTP OUTN DP DN} cur [list $ip $in $idp $idn] non [list $nP $nN $wP $wN] \
                        noff [list $nN $nP $wN $wP] vn [list $vop $von $vdp $vdn] {
                    lappend vall $vn
                    if {$non == 0} {
                        lappend vsum $vn
                        hsim::worst acc i_leak_max [expr {abs($cur) / $noff}] \
                            [concat $rb point $i side $side] max $res_leak
                        lappend offside [list {*}[dict values $rb] $side $cur $noff]
                    } elseif {abs($cur / ($non * $mu) - 1.0) > 0.1} {
                        set sense -1
                    }
                }
                incr i
            }
            lassign [list [dict get $rb corner] [dict get $rb temp] [dict get $rb vdd]] c t v
            if {$c eq "tt" && [hsim::same $t 27] && [hsim::same $v 3.3] && $m eq "replica"} {
                set typ [list $mu $rb $ordered]
            }
            lappend table [list {*}[dict values $rb] {*}[dict values $ordered]]
        }
    }
    if {![llength $vsum]} { error "check dc_check: the walk has no point with a side all off" }
    set vs [format %.6g [expr {round([mean $vsum] * 1e6) / 1e6}]]
    set dev 0.0
    foreach x $vall { set dev [expr {max($dev, abs($x - $vs))}] }
    if {$dev > $vdev_max} {
        error "check dc_check: the transimpedance stages let the outputs move $dev V off $vs V"
    }
    set figures {}; set where {}
    foreach k {i_unit_min i_unit_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    if {$typ ne ""} {
        dict set figures i_unit_typ [lindex $typ 0]
        dict set where i_unit_typ [concat [lindex $typ 1] unit {U1..U15}]
    }
    foreach k {wt_sys_max i_leak_max} {
        dict set figures $k [lindex [dict get $acc $k] 0]
        dict set where $k [lindex [dict get $acc $k] 1]
    }
    dict set figures state_sense $sense
    dict set where state_sense {corner all temp all vdd all ucas_mode all}
    # conditions: read back
    set conditions [hsim::ran_conditions $ran]
    dict set conditions v_sum $vs
    foreach m {lo hi} {
        set u [lsort -unique -real [dict get $ucas_rb $m]]
        if {[llength $u] != 1} { error "check dc_check: UCAS mode $m ran at v(ucas) = {$u}" }
        lappend win [lindex $u 0]
    }
    dict set conditions ucas_window $win
    set r [lsort -real [dict get $ucas_rb replica]]
    dict set conditions ucas_replica_v [list [lindex $r 0] [lindex $r end]]
    dict set conditions ucas_modes $modes
    # the replica current of the deck that ran (its ICAS line)
    dict set conditions ucas_replica [hsim::deck_value [dict get $runs [lindex [dict get $ctx cond corners] 0]-replica] ICAS]
    set cols {corner temp vdd ucas_mode ucas}
    for {set k 1} {$k <= $nunary} {incr k} { lappend cols U$k }
    for {set j 0} {$j < $nbits} {incr j} { lappend cols B$j }
    return [dict create conditions $conditions figures $figures where $where \
        detail [dict create \
            typical [expr {$typ eq "" ? {} : [lindex $typ 2]}] \
            columns $cols table $table \
            offside_columns {corner temp vdd ucas_mode ucas side current switches} offside $offside \
            walk $pts v_node_dev_max $dev rf_ohm $rf tia_gain $gain \
            abstol [tcl::mathfunc::max {*}[lmap r [dict values $runs] {hsim::deck_abstol $r}]] \
            res [dict create i_unit $res_unit i_leak $res_leak wt_sys $res_wt]]]
}
