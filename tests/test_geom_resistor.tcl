# cells: idiv
# test_geom_resistor.tcl: the geometry check of a resistor array (flow/geomcheck.tcl, geom
# kind resistor) on idiv's declaration (cells/idiv/cell.tcl geom) and sizing.
#
#   tclsh tests/test_geom_resistor.tcl
#
# Everything is written below build/idiv/test/geom_resistor/ (never committed):
#   cases/<case>.gds  synthetic layouts from the small GDSII writer below: idiv's lattice
#                     (2 rows x 31 + 2 end columns, pitches px, py and unit W x L from the
#                     sizing) of rppd units drawn as the kit's generator draws them (body
#                     PolyRes 128/0 + pSD 14/0 + SalBlock 28/0, GatPoly 5/0 heads with
#                     Cont, Metal1, no GatPoly under the body; EXTBlock over the array in
#                     the top cell, as the real layout's mask hint), each with one
#                     fault; `wired` cases carry the chains of the sizing (idiv::units) in
#                     Metal2-Metal4 around the bodies and the pins as Metal4 labels, so
#                     that Magic extracts them
#   geom/<case>/      the step outputs
# The real cell's layouts are those `make CELL=idiv variants-idiv` built in
# build/idiv/layout/<variant>/idiv.gds (ok, no_dummy, placement_swap, placement_flip):
# missing ones are a FAIL, never a skip.
# Gates and their boundary cases (inside passes, just past fails; each side):
#   body size     half the 5 nm grid: W or L +-2 nm pass, W or L +-5 nm fail (a
#                 foreign body and a missing slot)
#   lattice       one body moved 2 nm pass, 5 nm fail, along +x, -x, +y, -y
#   metal/body    Metal1 abutting a body on each side pass, 1 nm over it fail; every
#                 metal level and the filler datatype over a body fail, a pin shape passes
#   end dummy     a missing end dummy (right top, left bottom) fails: missing 1, nothing else
#   foreign body  a small rppd body in a column gap fails, the same outside the array
#                 passes; a unit body without SalBlock (not rppd) fails
#   orientation   one unit drawn with its current along x fails
#   lattice size  a body in a third row fails
#   roles         wired synthetic (Magic extraction, run as the flow runs the variants):
#                 the sizing's placement passes, every role found, the centroids on the
#                 axis, PO 1/30 of py below the middle and NO above; placement_swap fails
#                 on 2 asymmetric pairs and the PO (px/15 left) and NA (px/16 right)
#                 centroids, nothing else, and checked as the cell also on the 2 places;
#                 placement_flip passes with PO above the middle; no_dummy fails on the
#                 missing dummy alone; a unit moved from PO to PA in the wiring fails
#   role logic    geom::res_roles on a synthetic extraction: PO -> PA fails (and on the
#                 chain lengths when the sizing's chains are declared); a role's x centroid
#                 +-2 nm pass, +-3 nm fail; PO's and NO's y offset py/30 + 2 nm pass,
#                 + 3 nm fail (outwards; inwards only shrinks it); P and N x centroids 2 nm
#                 apart pass, 4 nm fail; PO split 6 / 9 over the rows fails (py/10); a dummy
#                 with a terminal on AGND or floating fails; a branch in a chain fails; a
#                 missing pin leaves its roles unidentified
#   real cell     ok passes (2 x 33 bodies at the sizing's pitches, PO py/30 below the middle);
#                 no_dummy fails on missing 1 (top row, right end) alone; placement_swap on
#                 2 asymmetric pairs and the PO and NA centroids; placement_flip passes
#   errors        an unknown kind, a role pin that is no pin, an unsupported mirror, an
#                 -nocentroid in a variant's run folder, a missing GDS, no kit

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]
source [file join $root tests testlib.tcl]
source [file join $root flow gds.tcl]
cd $root

set T [file join [hovrat::build_dir] idiv test geom_resistor]
file mkdir $T

# ================================================================ GDSII writer (tests/gdswrite.tcl)
source [file join $root tests gdswrite.tcl]

# ================================================================ synthetic idiv arrays
if {[catch {hovrat::cell_sizing idiv} SZ]} {
    puts "FAIL setup: the idiv sizing: $SZ"
    done
}
set W  [expr {round([dict get $SZ w_r] * 1000)}]   ;# nm
set L  [expr {round([dict get $SZ l_r] * 1000)}]
set PX [expr {round([dict get $SZ px] * 1000)}]
set PY [expr {round([dict get $SZ py] * 1000)}]
set ENDS [dict get $SZ ends]
set NC [expr {[dict get $SZ cols] + 2 * $ENDS}]
set NR [dict get $SZ rows]

# One unit as the kit generator draws it (bar 0, guard 0), body [0,w] x [0,l], current
# along y; sal 0 leaves SalBlock out (not an rppd).
proc unit_v {w l {sal 1}} {
    set o [gw::box 128 0 0 0 $w $l]
    append o [gw::box 14 0 -180 -610 [expr {$w + 180}] [expr {$l + 610}]]
    if {$sal} { append o [gw::box 28 0 -200 0 [expr {$w + 200}] $l] }
    append o [gw::box 52 0 0 0 $w $l]
    foreach {y0 y1} [list -430 0 $l [expr {$l + 430}]] {
        append o [gw::box 5 0 0 $y0 $w $y1]
        append o [gw::box 8 0 20 [expr {$y0 + 95}] [expr {$w - 20}] [expr {$y0 + 385}]]
        for {set x 90} {$x + 160 <= $w - 90} {incr x 340} {
            append o [gw::box 6 0 $x [expr {$y0 + 135}] [expr {$x + 160}] [expr {$y0 + 295}]]
        }
    }
    return $o
}
# The same unit with the current along x: body [0,l] x [0,w], heads left and right.
proc unit_h {w l} {
    set o [gw::box 128 0 0 0 $l $w]
    append o [gw::box 14 0 -610 -180 [expr {$l + 610}] [expr {$w + 180}]]
    append o [gw::box 28 0 0 -200 $l [expr {$w + 200}]]
    foreach {x0 x1} [list -430 0 $l [expr {$l + 430}]] {
        append o [gw::box 5 0 $x0 0 $x1 $w]
        append o [gw::box 8 0 [expr {$x0 + 95}] 20 [expr {$x0 + 385}] [expr {$w - 20}]]
        append o [gw::box 6 0 [expr {$x0 + 135}] 90 [expr {$x0 + 295}] 250]
    }
    return $o
}

# The wiring of the chains: every terminal (n1 the bottom head, n2 the top head) goes up
# Via1/Via2 on its head, in Metal2 to its own track in the column gap on the right, in
# Metal3 up past the array to its net's Metal4 line above it (Via3); pins are Metal4 pin
# shapes (50/2) with their labels (50/25). Nothing crosses a body.
proc wiring {units} {
    global W L PX PY NC NR ENDS
    set o ""
    set nets {}
    foreach u $units { lassign $u inst n1 n2; dict set nets $n1 1; dict set nets $n2 1 }
    set nets [lsort [dict keys $nets]]
    set ytop [expr {$NR * $PY + 2000}]
    set span {}
    foreach u $units {
        lassign $u inst n1 n2 place
        lassign $place row c
        set x [expr {($c + $ENDS) * $PX}]; set y [expr {$row * $PY}]
        foreach net [list $n1 $n2] yh [list [expr {$y - 215}] [expr {$y + $L + 215}]] k [list [expr {2 * $row}] [expr {2 * $row + 1}]] {
            set xm [expr {$x + $W / 2}]
            set xt [expr {$x + $W + 200 + 400 * $k}]
            set yt [expr {$ytop + 600 * [lsearch $nets $net]}]
            append o [gw::box 19 0 [expr {$xm - 95}] [expr {$yh - 95}] [expr {$xm + 95}] [expr {$yh + 95}]]
            append o [gw::box 10 0 [expr {$xm - 150}] [expr {$yh - 150}] [expr {$xt + 150}] [expr {$yh + 150}]]
            append o [gw::box 29 0 [expr {$xt - 95}] [expr {$yh - 95}] [expr {$xt + 95}] [expr {$yh + 95}]]
            append o [gw::box 30 0 [expr {$xt - 100}] [expr {$yh - 150}] [expr {$xt + 100}] [expr {$yt + 150}]]
            append o [gw::box 49 0 [expr {$xt - 95}] [expr {$yt - 95}] [expr {$xt + 95}] [expr {$yt + 95}]]
            dict lappend span $net $xt
        }
    }
    dict for {net xs} $span {
        set xs [lsort -integer $xs]
        set yt [expr {$ytop + 600 * [lsearch $nets $net]}]
        append o [gw::box 50 0 [expr {[lindex $xs 0] - 150}] [expr {$yt - 150}] [expr {[lindex $xs end] + 150}] [expr {$yt + 150}]]
        if {$net in [dict get [hovrat::cell idiv] pins]} {
            set x0 [expr {[lindex $xs 0] - 150}]
            append o [gw::box 50 2 $x0 [expr {$yt - 150}] [expr {$x0 + 300}] [expr {$yt + 150}]]
            append o [gw::text 50 25 [expr {$x0 + 150}] $yt $net]
        }
    }
    return $o
}

# Build one synthetic case. opts (dict):
#   skip {{r c} ..}        empty slots (r 0 bottom, 1 top; c 0 .. NC-1, the end columns 0, NC-1)
#   dw {{r c dw dl} ..}    slot drawn dw / dl nm off the unit size
#   shift {{r c dx dy} ..} slot moved
#   horiz {{r c} ..}       slot drawn with its current along x
#   nosal {{r c} ..}       slot without SalBlock
#   extra {shape ..}       top-cell shapes (gw::box results)
#   wired 0|1              the chains and pins (placement: rows top first, default the
#                          sizing's) drawn
proc make_case {name opts} {
    global W L PX PY NC NR T SZ
    foreach k {skip dw shift horiz nosal extra} { set $k [expr {[dict exists $opts $k] ? [dict get $opts $k] : {}}] }
    set special {}
    foreach s $skip  { dict set special [lindex $s 0],[lindex $s 1] skip }
    foreach s $dw    { dict set special [lindex $s 0],[lindex $s 1] [list dw {*}[lrange $s 2 3]] }
    foreach s $shift { dict set special [lindex $s 0],[lindex $s 1] [list shift {*}[lrange $s 2 3]] }
    foreach s $horiz { dict set special [lindex $s 0],[lindex $s 1] horiz }
    foreach s $nosal { dict set special [lindex $s 0],[lindex $s 1] nosal }
    set cells [list RU [unit_v $W $L] RH [unit_h $W $L] RNS [unit_v $W $L 0]]
    set top ""
    for {set r 0} {$r < $NR} {incr r} {
        for {set c 0} {$c < $NC} {incr c} {
            set x [expr {$c * $PX}]; set y [expr {$r * $PY}]
            set sp [expr {[dict exists $special $r,$c] ? [dict get $special $r,$c] : {}}]
            switch -- [lindex $sp 0] {
                skip  { }
                dw {
                    set cn RU_[lindex $sp 1]_[lindex $sp 2]
                    if {![dict exists $cells $cn]} { dict set cells $cn [unit_v [expr {$W + [lindex $sp 1]}] [expr {$L + [lindex $sp 2]}]] }
                    append top [gw::sref $cn $x $y]
                }
                shift { append top [gw::sref RU [expr {$x + [lindex $sp 1]}] [expr {$y + [lindex $sp 2]}]] }
                horiz { append top [gw::sref RH $x $y] }
                nosal { append top [gw::sref RNS $x $y] }
                default {
                    # odd columns of the top row through a 180-degree rotation (the reader's
                    # transforms): body [-w,0] x [-l,0] -> placed at (x + w, y + l)
                    if {$r == 1 && $c % 2} {
                        append top [gw::sref RU [expr {$x + $W}] [expr {$y + $L}] 180]
                    } else {
                        append top [gw::sref RU $x $y]
                    }
                }
            }
        }
    }
    foreach e $extra { append top $e }
    # EXTBlock 111/0 over the whole array in the top cell, as the real layout's mask hint
    # puts it (noext 1: none; Magic then makes no resistor)
    if {!([dict exists $opts noext] && [dict get $opts noext])} {
        append top [gw::box 111 0 -500 -500 [expr {($NC - 1) * $PX + $W + 500}] [expr {($NR - 1) * $PY + $L + 500}]]
    }
    if {[dict exists $opts wired] && [dict get $opts wired]} {
        set pl [expr {[dict exists $opts placement] ? [dict get $opts placement] : [dict get $SZ placement]}]
        set units [idiv::units [idiv::chains [idiv::roles_of $pl]]]
        if {[dict exists $opts units]} { set units [apply [dict get $opts units] $units] }
        append top [wiring $units]
    }
    set cells [concat $cells [list idiv $top]]
    return [gw::write [file join $T cases $name.gds] [gw::lib $cells]]
}

proc geom {gds case {variant ""}} {
    global T
    set dir [file join $T geom $case]
    file delete -force $dir
    if {$variant eq ""} {
        set r [run_tcl {} flow/geomcheck.tcl -nocentroid $gds $dir idiv]
    } elseif {$variant eq "ok"} {
        set r [run_tcl {} flow/geomcheck.tcl $gds $dir idiv]
    } else {
        # a planted variant: the geomcheck of a copy of the sources with its patch applied
        set r [run_tcl {} [file join [planted $variant] flow geomcheck.tcl] $gds $dir idiv]
    }
    set res {}
    catch {set res [hovrat::read_result [file join $dir result.tcl]]}
    return [list [dict get $r rc] $res [dict get $r out]]
}
proc fig {res k} {
    if {[dict exists $res figures $k]} { return [dict get $res figures $k] }
    return ""
}

# ================================================================ unwired cases (-nocentroid)
# case -> {opts exit {figure value ..}}; slot (r c): r 0 bottom, 1 top; c 0 and NC-1 the
# end columns. Body of slot (0,5): [5 PX, 5 PX + W] x [0, L].
set bx [expr {5 * $PX}]; set by 0
set c3 [expr {3 * $PX}]
set last [expr {$NC - 1}]
set cases [list \
    grid_complete     [list {} 0 [list grid_rows 2 grid_cols $NC missing 0 unit_bodies [expr {2 * $NC}] orientation_mixed 0]] \
    size_w_2nm        {{dw {{0 5 2 0}}} 0 {missing 0 foreign_bodies 0}} \
    size_w_5nm        {{dw {{0 5 5 0}}} 1 {missing 1 foreign_bodies 1}} \
    size_w_minus_2nm  {{dw {{0 5 -2 0}}} 0 {missing 0 foreign_bodies 0}} \
    size_w_minus_5nm  {{dw {{0 5 -5 0}}} 1 {missing 1 foreign_bodies 1}} \
    size_l_2nm        {{dw {{1 8 0 2}}} 0 {missing 0 foreign_bodies 0}} \
    size_l_5nm        {{dw {{1 8 0 5}}} 1 {missing 1 foreign_bodies 1}} \
    size_l_minus_2nm  {{dw {{1 8 0 -2}}} 0 {missing 0 foreign_bodies 0}} \
    size_l_minus_5nm  {{dw {{1 8 0 -5}}} 1 {missing 1 foreign_bodies 1}} \
    pos_x_2nm         {{shift {{0 12 2 0}}} 0 {offpitch 0}} \
    pos_x_5nm         {{shift {{0 12 5 0}}} 1 {offpitch 1}} \
    pos_y_2nm         {{shift {{1 20 0 -2}}} 0 {offpitch 0}} \
    pos_y_5nm         {{shift {{1 20 0 -5}}} 1 {offpitch 1}} \
    pos_x_minus_2nm   {{shift {{1 3 -2 0}}} 0 {offpitch 0}} \
    pos_x_minus_5nm   {{shift {{1 3 -5 0}}} 1 {offpitch 1}} \
    pos_y_plus_2nm    {{shift {{0 30 0 2}}} 0 {offpitch 0}} \
    pos_y_plus_5nm    {{shift {{0 30 0 5}}} 1 {offpitch 1}} \
    end_dummy_missing [list [list skip [list [list 1 $last]]] 1 {missing 1 unit_bodies 65 faults 1}] \
    end_dummy_missing_left {{skip {{0 0}}} 1 {missing 1 faults 1}} \
    orientation_mixed [list [list horiz [list [list 0 $last]]] 1 {orientation_mixed 1 missing 0 foreign_bodies 0}] \
    foreign_in_gap    [list [list extra [list [gw::box 128 0 [expr {$c3 + $W + 300}] 1000 [expr {$c3 + $W + 800}] 3000] [gw::box 14 0 [expr {$c3 + $W + 200}] 800 [expr {$c3 + $W + 900}] 3200] [gw::box 28 0 [expr {$c3 + $W + 250}] 1000 [expr {$c3 + $W + 850}] 3000]]] 1 {foreign_bodies 1 missing 0}] \
    foreign_outside   [list [list extra [list [gw::box 128 0 -20000 1000 -19500 3000] [gw::box 14 0 -20100 800 -19400 3200] [gw::box 28 0 -20050 1000 -19450 3000]]] 0 {foreign_bodies 0}] \
    not_rppd          {{nosal {{0 9}}} 1 {foreign_bodies 1 missing 1}} \
    extra_row         [list [list extra [list [gw::sref RU $c3 [expr {2 * $PY}]]]] 1 {extra 1 grid_rows 3}] \
    m1_abut_right     [list [list extra [list [gw::box 8 0 [expr {$bx + $W}] $by [expr {$bx + $W + 500}] [expr {$by + $L}]]]] 0 {metal_over_body 0}] \
    m1_over_right_1nm [list [list extra [list [gw::box 8 0 [expr {$bx + $W - 1}] $by [expr {$bx + $W + 500}] [expr {$by + $L}]]]] 1 {metal_over_body 1}] \
    m1_abut_top       [list [list extra [list [gw::box 8 0 $bx [expr {$by + $L}] [expr {$bx + $W}] [expr {$by + $L + 300}]]]] 0 {metal_over_body 0}] \
    m1_over_top_1nm   [list [list extra [list [gw::box 8 0 $bx [expr {$by + $L - 1}] [expr {$bx + $W}] [expr {$by + $L + 300}]]]] 1 {metal_over_body 1}] \
    m1_abut_left      [list [list extra [list [gw::box 8 0 [expr {$bx - 500}] $by $bx [expr {$by + $L}]]]] 0 {metal_over_body 0}] \
    m1_over_left_1nm  [list [list extra [list [gw::box 8 0 [expr {$bx - 500}] $by [expr {$bx + 1}] [expr {$by + $L}]]]] 1 {metal_over_body 1}] \
    m1_abut_bottom    [list [list extra [list [gw::box 8 0 $bx [expr {$by - 300}] [expr {$bx + $W}] $by]]] 0 {metal_over_body 0}] \
    m1_over_bottom_1nm [list [list extra [list [gw::box 8 0 $bx [expr {$by - 300}] [expr {$bx + $W}] [expr {$by + 1}]]]] 1 {metal_over_body 1}] \
    m1_filler_over    [list [list extra [list [gw::box 8 22 [expr {$bx + 500}] 1000 [expr {$bx + 900}] 1400]]] 1 {metal_over_body 1}] \
    m1_pin_only       [list [list extra [list [gw::box 8 2 [expr {$bx + 500}] 1000 [expr {$bx + 900}] 1400]]] 0 {metal_over_body 0}] \
]
foreach {ln nm} {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1 134 TopMetal2} {
    lappend cases ${nm}_over_body [list [list extra [list [gw::box $ln 0 [expr {$bx + 1000}] 2000 [expr {$bx + 1500}] 2500]]] 1 {metal_over_body 1}]
}
set t0 [clock milliseconds]
foreach {case spec} $cases {
    lassign $spec opts want figs
    if {[catch {make_case $case $opts} gds]} {
        check geom_res_$case 0 "writing the case GDS: $gds"
        continue
    }
    lassign [geom $gds $case] rc res out
    set bad {}
    if {$rc != $want} { lappend bad "exit $rc, want $want" }
    foreach {k v} $figs {
        if {[fig $res $k] ne $v} { lappend bad "$k=[fig $res $k], want $v" }
    }
    set verdict [expr {[dict exists $res verdict] ? [dict get $res verdict] : ""}]
    if {$verdict ne [expr {$want ? "fail" : "pass"}]} { lappend bad "verdict '$verdict'" }
    if {[fig $res faults] eq "" || ($want == 0) != ([fig $res faults] == 0)} { lappend bad "faults=[fig $res faults]" }
    if {[fig $res centroid_checked] ne "0" || ![dict exists $res detail roles skipped]} { lappend bad "roles part not recorded as skipped" }
    check geom_res_$case {![llength $bad]} "[join $bad {; }] :: [string range $out 0 300]"
}
puts "synthetic unwired cases: [hovrat::since $t0] s"
# where the faults are: the missing dummy at the top row's right end, the metal on slot (0,5)
set r [hovrat::read_result [file join $T geom end_dummy_missing result.tcl]]
set m [lindex [dict get $r detail missing] 0]
check geom_res_fault_position {[dict get $m row] == 1 && [dict get $m col] == $last
    && [dict get $m x] == $last * $PX / 1000.0 && [dict get $m y] == $PY / 1000.0} "missing entry $m"
set r [hovrat::read_result [file join $T geom m1_over_top_1nm result.tcl]]
set m [lindex [dict get $r detail metal_over_body] 0]
check geom_res_metal_position {[dict get $m row] == 0 && [dict get $m col] == 5 && [dict get $m layer] eq "Metal1"
    && [dict get $m overlap] eq [list [expr {$bx / 1000.0}] [expr {($L - 1) / 1000.0}] [expr {($bx + $W) / 1000.0}] [expr {$L / 1000.0}]]} "metal entry $m"

# ================================================================ wired cases (roles, mirror, centroids)
if {[catch {hovrat::kitdir; hovrat::need_tool magic} msg]} {
    check setup_tools 0 $msg
    done
}
set decl [hovrat::cell idiv]
# a planted variant's copy of the sources (tests/plant_layout.tcl), made once per run
proc planted {variant} {
    global T
    set dir [file join $T planted $variant]
    if {![file exists [file join $dir cells idiv sizing.tcl]]} { planted_tree idiv $variant $dir }
    return $dir
}
# the placement a variant draws: the sizing's, for a planted variant that of its copy
proc placement_of {variant} {
    global SZ
    if {$variant eq "ok"} { return [dict get $SZ placement] }
    set r [run_tcl {} tests/sizing_of.tcl [planted $variant] idiv placement]
    if {[dict get $r rc]} { error "the sizing of the planted $variant: [dict get $r out]" }
    return [dict get $r out]
}
proc cen {res u k} {
    if {[dict exists $res detail roles centroids $u $k]} { return [dict get $res detail roles centroids $u $k] }
    return ""
}
proc near {a b {tol 1e-4}} { expr {$a ne "" && $b ne "" && abs($a - $b) <= $tol} }
set pxu [expr {$PX / 1000.0}]; set pyu [expr {$PY / 1000.0}]
# the y offsets the placement gives (2 rows at -py/2, +py/2 about the middle), and the
# columns' x offsets, counted here from the placement rows (top row first)
proc offsets {pl} {
    global pxu pyu
    set out {}
    set mid [expr {([llength [lindex $pl 0]] - 1) / 2.0}]
    foreach role {PO PA NO NA} {
        set sx 0.0; set sy 0.0; set n 0
        foreach prow $pl yr [list [expr {$pyu / 2}] [expr {-$pyu / 2}]] {
            set c 0
            foreach r $prow {
                if {$r eq $role} { set sx [expr {$sx + ($c - $mid) * $pxu}]; set sy [expr {$sy + $yr}]; incr n }
                incr c
            }
        }
        dict set out $role [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $out
}
set t0 [clock milliseconds]
# the cell as the sizing places it: every role found, mirror-symmetric, PO 1/30 py below
set g [make_case wired_ok {wired 1}]
lassign [geom $g wired_ok ok] rc res out
set off [offsets [placement_of ok]]
check geom_res_wired_ok {$rc == 0 && [fig $res faults] == 0 && [fig $res placement_mismatch] == 0 && [fig $res units_unidentified] == 0
    && [fig $res asymmetric_pairs] == 0 && [fig $res structure_faults] == 0 && [fig $res dummies_missing] == 0
    && [fig $res centroid_offset_max] == 0 && [fig $res centroid_spread] == 0
    && [near [lindex [dict get $off PO] 1] [expr {-$pyu / 30}] 1e-9]
    && [near [expr {[fig $res centroid_y_offset_PO] * 1e6}] [expr {-$pyu / 30}]]
    && [near [expr {[fig $res centroid_y_offset_NO] * 1e6}] [expr {$pyu / 30}]]
    && [fig $res centroid_y_offset_PA] == 0 && [fig $res centroid_y_offset_NA] == 0
    && [near [expr {[fig $res centroid_y_offset_max] * 1e6}] [expr {$pyu / 30}]]
    && [dict get $res detail roles chains] eq {PA {4 4 4 4} NO 15 PO 15 NA {4 4 4 4}}
    && [dict get $res detail roles roles] eq [lmap prow [placement_of ok] {concat D $prow D}]} \
    "exit $rc: [string range $out 0 400]"
# placement_swap drawn (wiring by role): 2 asymmetric pairs; PO one column left of its
# place, NA one right: PO px/15 left of the axis, NA px/16 right
set g [make_case wired_swap [list wired 1 placement [placement_of placement_swap]]]
lassign [geom $g wired_swap placement_swap] rc res out
set off [offsets [placement_of placement_swap]]
check geom_res_wired_placement_swap {$rc == 1 && [fig $res asymmetric_pairs] == 2 && [fig $res centroid_faults] == 2
    && [fig $res placement_mismatch] == 0 && [fig $res missing] == 0 && [fig $res faults] == 4
    && [cen $res PO ok] == 0 && [cen $res NA ok] == 0 && [cen $res PA ok] == 1 && [cen $res NO ok] == 1
    && [near [cen $res PO dx] [expr {-$pxu / 15}]] && [near [cen $res NA dx] [expr {$pxu / 16}]]
    && [near [cen $res PO dx] [lindex [dict get $off PO] 0]] && [near [cen $res PO dy] [expr {-$pyu / 30}]]
    && [near [expr {[fig $res centroid_offset_max] * 1e6}] [expr {$pxu / 15}]]} "exit $rc: [string range $out 0 400]"
# the same layout checked as the cell: its two places differ from the sizing's too
lassign [geom $g wired_swap_as_ok ok] rc res out
set mm [expr {[dict exists $res detail roles placement_mismatch] ? [dict get $res detail roles placement_mismatch] : {}}]
check geom_res_wired_swap_as_ok {$rc == 1 && [fig $res placement_mismatch] == 2 && [fig $res asymmetric_pairs] == 2
    && [lsort [lmap e $mm {list [dict get $e row] [dict get $e col] [dict get $e want] [dict get $e got]}]] eq {{1 1 NA PO} {1 2 PO NA}}} \
    "exit $rc: mismatch $mm"
# placement_flip (rows exchanged): symmetric, PO now 1/30 py above the middle
set g [make_case wired_flip [list wired 1 placement [placement_of placement_flip]]]
lassign [geom $g wired_flip placement_flip] rc res out
check geom_res_wired_placement_flip {$rc == 0 && [fig $res faults] == 0
    && [near [expr {[fig $res centroid_y_offset_PO] * 1e6}] [expr {$pyu / 30}]]} "exit $rc: [string range $out 0 400]"
# no_dummy: XRD2 (top row, right end) left out: missing 1, nothing else
set g [make_case wired_no_dummy [list wired 1 skip [list [list 1 $last]] units {{us} {lsearch -all -inline -not -index 0 $us XRD2}}]]
lassign [geom $g wired_no_dummy no_dummy] rc res out
check geom_res_wired_no_dummy {$rc == 1 && [fig $res missing] == 1 && [fig $res dummies_missing] == 1 && [fig $res faults] == 1
    && [dict get [lindex [dict get $res detail missing] 0] row] == 1 && [dict get [lindex [dict get $res detail missing] 0] col] == $last} \
    "exit $rc: [string range $out 0 400]"
# a unit moved from PO to PA in the wiring: XRPO15 (DP .. OUTP's last) becomes the fifth
# unit of P's first R_a string: its place's role is PA, PO has 14 units, PA 17
set g [make_case wired_po_to_pa {wired 1 units {{us} {
    set out {}
    foreach u $us {
        switch -- [lindex $u 0] {
            XRPO14  { lset u 2 OUTP }
            XRPO15  { lset u 1 PA1_4; lset u 2 AGND }
            XRPA1_4 { lset u 2 PA1_4 }
        }
        lappend out $u
    }
    return $out
}}}]
set place [lindex [lsearch -inline -index 0 [dict get $SZ units] XRPO15] 3]
set prow [expr {[lindex $place 0] == 1 ? 1 : 0}]
set pcol [expr {[lindex $place 1] + $ENDS}]
lassign [geom $g wired_po_to_pa ok] rc res out
set mm [expr {[dict exists $res detail roles placement_mismatch] ? [dict get $res detail roles placement_mismatch] : {}}]
check geom_res_wired_po_to_pa {$rc == 1 && [fig $res placement_mismatch] == 1 && [fig $res asymmetric_pairs] == 1
    && [cen $res PO devices] == 14 && [cen $res PA devices] == 17 && [cen $res PO ok] == 0 && [cen $res PA ok] == 0
    && [lmap k {row col want got} {dict get [lindex $mm 0] $k}] eq [list $prow $pcol PO PA]
    && [dict get $res detail roles chains PO] eq 14 && [dict get $res detail roles chains PA] eq {4 4 4 5}} \
    "exit $rc: mismatch $mm :: [string range $out 0 300]"
puts "synthetic wired cases: [hovrat::since $t0] s"
# the roles rest on Magic's own read of the resistors (flattened on read, as the R+C
# extraction reads them: hovrat::flat_on_read names the generator-like unit cells): the
# same wired layout without EXTBlock has no resistor at any body, every slot unidentified
check geom_res_flat_on_read {[lsort [hovrat::flat_on_read [file join $T cases wired_ok.gds] idiv]] eq {RH RNS RU}} \
    "flattened on read: [hovrat::flat_on_read [file join $T cases wired_ok.gds] idiv]"
set g [make_case wired_noext {wired 1 noext 1}]
lassign [geom $g wired_noext ok] rc res out
check geom_res_wired_no_extblock {$rc == 1 && [fig $res units_unidentified] == 2 * $NC && [fig $res unit_bodies] == 2 * $NC} \
    "exit $rc: unidentified [fig $res units_unidentified] :: [string range $out 0 300]"

# ================================================================ role logic (synthetic extraction)
# geom::res_roles on the lattice and a .ext of the test's own (1 nm units): each unit of
# idiv::units at its place, its body lower-left the device position. shift {r,c {dx dy}}
# moves a body (its centre); units: a rewiring of the unit list; ports: the pins Magic
# would report; chains: 1 adds the sizing's chains to the declaration's array.
source [file join $root flow geomcheck.tcl]
proc roles_synth {args} {
    global SZ W L PX PY NC ENDS decl
    set o [dict merge {shift {} units {} ports {DP DN OUTP OUTN AGND VSS} chains 0} $args]
    set units [dict get $SZ units]
    if {[dict get $o units] ne ""} { set units [apply [dict get $o units] $units] }
    set slots {}; set devs {}
    foreach u $units {
        lassign $u inst n1 n2 place
        lassign $place row c
        set c [expr {$c + $ENDS}]
        lassign [expr {[dict exists [dict get $o shift] $row,$c] ? [dict get [dict get $o shift] $row,$c] : {0 0}}] dx dy
        set x [expr {$c * $PX + $dx}]; set y [expr {$row * $PY + $dy}]
        dict set slots $row,$c [list $x $y [expr {$x + $W}] [expr {$y + $L}]]
        lappend devs [dict create model rppd x $x y $y gate "body_$inst" terms [list $n1 $n2] line 0]
    }
    set lat [dict create x0 0 y0 0 px $PX py $PY R 2 C $NC bw $W bh $L slots $slots]
    set arr [geom::res_array_of $decl $SZ]
    # the declaration's chains (cell.tcl geom sizing) only where the case asks for them
    if {[dict get $o chains]} { dict set arr chains [dict get $SZ chains] } else { dict unset arr chains }
    return [geom::res_roles $lat $arr [dict get $SZ placement] \
        [dict create unit_um 0.001 ports [dict get $o ports] devices $devs] 0.001]
}
# the places of units (lattice row, col) by instance
proc slot_of {inst} {
    global SZ ENDS
    lassign [lindex [lsearch -inline -index 0 [dict get $SZ units] $inst] 3] row c
    return $row,[expr {$c + $ENDS}]
}
set po_to_pa {{us} {
    lmap u $us {
        switch -- [lindex $u 0] {
            XRPO14  { lset u 2 OUTP }
            XRPO15  { lset u 1 PA1_4; lset u 2 AGND }
            XRPA1_4 { lset u 2 PA1_4 }
        }
        set u
    }
}}
# the top-row PO unit XRPO1 and the NO unit below it trade places (same column): the x
# centroids stay, PO gets 6 units in the top row and 9 below: py/10 off the middle
set po_no_rows {{us} {
    lmap u $us {
        switch -- [lindex $u 0] {
            XRPO1 { lset u 3 {0 1} }
            XRNO1 { lset u 3 {1 1} }
        }
        set u
    }
}}
# PO sits py/30 below the middle (8 of its 15 units in the bottom row), NO above it: a
# bottom-row PO unit moved down, a top-row NO unit moved up drive them past their bound
set pob [slot_of XRPO2]; set pot [slot_of XRPO1]; set nob [slot_of XRNO1]; set not [slot_of XRNO2]
foreach {name opts want} [list \
    ok            {}                                            {faults 0 cm 0 pm 0 asym 0 st 0 un 0} \
    ok_chains     {chains 1}                                    {faults 0 cm 0 pm 0 asym 0 st 0} \
    po_to_pa      [list units $po_to_pa]                        {cm 2 pm 1 asym 1 st 0} \
    po_to_pa_chains [list units $po_to_pa chains 1]             {cm 2 pm 1 asym 1 st 2} \
    x_2nm         [list shift [list $pot {30 0}]]               {cm 0 dx_PO 0.002} \
    x_3nm         [list shift [list $pot {45 0}]]               {cm 1 dx_PO 0.003} \
    x_minus_3nm   [list shift [list $pot {-45 0}]]              {cm 1 dx_PO -0.003} \
    x_minus_2nm   [list shift [list $pot {-30 0}]]              {cm 0 dx_PO -0.002} \
    y_bound_2nm   [list shift [list $pob {0 -30}]]              {cm 0 dy_PO -0.002} \
    y_bound_3nm   [list shift [list $pob {0 -45}]]              {cm 1 dy_PO -0.003} \
    y_bound_NO_2nm [list shift [list $not {0 30}]]              {cm 0 dy_NO 0.002} \
    y_bound_NO_3nm [list shift [list $not {0 45}]]              {cm 1 dy_NO 0.003} \
    spread_2nm    [list shift [list $pot {15 0} $nob {-15 0}]]  {cm 0 dx_PO 0.001 dx_NO -0.001} \
    spread_4nm    [list shift [list $pot {30 0} $nob {-30 0}]]  {cm 1 dx_PO 0.002 dx_NO -0.002} \
    rows_unbalanced [list units $po_no_rows]                    [list cm 2 pm 2 asym 2 dx_PO 0 dy_PO [expr {-$PY / 15000.0}]] \
    dummy_on_agnd [list units {{us} {lmap u $us { if {[lindex $u 0] eq "XRD1"} { lset u 2 AGND }; set u }}}] {un 1 pm 1 dm 1} \
    dummy_floating [list units {{us} {lmap u $us { if {[lindex $u 0] eq "XRD3"} { lset u 2 nc }; set u }}}] {st 1 pm 0 un 0} \
    chain_branch  [list units {{us} {lmap u $us { if {[lindex $u 0] eq "XRPO8"} { lset u 1 PO6 }; set u }}}] {st 1 pm 0} \
    no_pin_AGND   {ports {DP DN OUTP OUTN VSS}}                 {un 32 pm 32} \
] {
    if {[catch {roles_synth {*}$opts} got]} { check geom_res_roles_$name 0 "error: $got"; continue }
    lassign $got figs det
    set bad {}
    set fsum [expr {[dict get $figs placement_mismatch] + [dict get $figs structure_faults] + [dict get $figs asymmetric_pairs] + [dict get $figs centroid_faults]}]
    foreach {k v} $want {
        switch -- $k {
            faults { set g $fsum }
            cm { set g [dict get $figs centroid_faults] }
            pm { set g [dict get $figs placement_mismatch] }
            asym { set g [dict get $figs asymmetric_pairs] }
            st { set g [dict get $figs structure_faults] }
            un { set g [dict get $figs units_unidentified] }
            dm { set g [dict get $figs dummies_missing] }
            default {
                # dx_<role>, dy_<role>: the centroid's offset beyond the placement's own (um)
                lassign [split $k _] kk role
                set base [expr {$kk ne "dy" ? 0.0 : ($role eq "PO" ? -$PY / 30000.0 : ($role eq "NO" ? $PY / 30000.0 : 0.0))}]
                set g [expr {[dict get $det centroids $role $kk] - $base}]
                if {abs($g - $v) > 1e-4} { lappend bad "$k $g, want $v" }
                continue
            }
        }
        if {$g != $v} { lappend bad "$k $g, want $v" }
    }
    if {$fsum == 0 && [lsearch $want cm] < 0 && $name ne "ok" && $name ne "ok_chains"} { lappend bad "no fault" }
    check geom_res_roles_$name {![llength $bad]} "[join $bad {; }] :: $figs"
}

# ================================================================ declaration and errors
check geom_res_kind_default {[geom::kind_of {file x geom {sizing {}}}] eq "mos" && [geom::kind_of $decl] eq "resistor"} "kinds"
check geom_res_kind_unknown {[catch {geom::kind_of {file cells/x/cell.tcl geom {kind capacitor}}} m] && [string match "*cell.tcl: geom kind 'capacitor'*" $m]} "no error"
set bad [dict replace $decl geom [dict replace [dict get $decl geom] nets {roles {PO {DP OUTQ} D {VSS}}}]]
check geom_res_role_pin_unknown {[catch {geom::res_array_of $bad $SZ} m] && [string match "*pin OUTQ of role PO is not a pin*" $m]} "no error"
set bad [dict replace $decl geom [dict replace [dict get $decl geom] mirror horizontal]]
check geom_res_mirror_unsupported {[catch {geom::res_array_of $bad $SZ} m] && [string match "*mirror 'horizontal' is not supported*" $m]} "no error"
set good [file join $T cases grid_complete.gds]
# -nocentroid is refused in a run folder named after a layout variant (the flow's)
set r [run_tcl {} flow/geomcheck.tcl -nocentroid $good [file join $T geom nocentroid ok] idiv]
check geom_res_nocentroid_refused {[dict get $r rc] == 2 && [string match "*-nocentroid given for the layout variant ok*" [dict get $r out]]} \
    "exit [dict get $r rc]: [dict get $r out]"
set r [run_tcl {} flow/geomcheck.tcl [file join $T cases no_such.gds] [file join $T geom nofile] idiv]
check geom_res_missing_file {[dict get $r rc] == 2 && [string match "*missing file*no_such.gds*" [dict get $r out]]} "exit [dict get $r rc]: [dict get $r out]"
set r [run_tcl {env PDK_ROOT=/nonexistent} flow/geomcheck.tcl $good [file join $T geom nokit] idiv]
check geom_res_nokit {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} "exit [dict get $r rc]: [dict get $r out]"
# the unwired grid run as the cell: Magic finds its 66 resistors (heads contacted, no
# wire), but none touches a pin: every role unidentified, named
lassign [geom $good grid_no_nets ok] rc res out
check geom_res_no_nets {$rc == 1 && [fig $res centroid_checked] == 1 && [fig $res units_unidentified] == 2 * $NC
    && [dict get $res detail roles devices] == 2 * $NC
    && [string match "*touches the pins {}: no role's pins*" [dict get [lindex [dict get $res detail roles units_unidentified] 0] why]]} \
    "exit $rc: [string range $out 0 300]"

# ================================================================ the real cell
# build/idiv/layout/<variant>/idiv.gds, drawn by cells/idiv/layout.tcl and, for a planted
# variant, by that of a copy with its patch applied (make CELL=idiv variants-idiv); each
# checked here as the flow checks it (a planted one by its copy's geomcheck)
set LD [file join [hovrat::build_dir] idiv layout]
set t0 [clock milliseconds]
foreach v {ok no_dummy placement_swap placement_flip} {
    set g [file join $LD $v idiv.gds]
    if {![check geom_res_cell_layout_$v {[file exists $g]} "no $g: the layout is not built (make CELL=idiv variants-idiv)"]} continue
    lassign [geom $g cell_$v $v] rc res out
    set grid [expr {[dict exists $res detail grid] ? [dict get $res detail grid] : {}}]
    switch -- $v {
        ok {
            check geom_res_cell_ok {$rc == 0 && [fig $res faults] == 0 && [fig $res grid_rows] == 2 && [fig $res grid_cols] == $NC
                && [fig $res unit_bodies] == 2 * $NC && [fig $res metal_over_body] == 0 && [fig $res placement_mismatch] == 0
                && [fig $res asymmetric_pairs] == 0 && [fig $res dummies_missing] == 0 && [fig $res structure_faults] == 0
                && [fig $res centroid_offset_max] <= 2.5e-9
                && [near [expr {[fig $res centroid_y_offset_PO] * 1e6}] [expr {-$pyu / 30}]]
                && [near [expr {[fig $res centroid_y_offset_NO] * 1e6}] [expr {$pyu / 30}]]
                && [dict get $res detail roles roles] eq [lmap prow [placement_of ok] {concat D $prow D}]
                && [dict get $res detail roles chains] eq {PA {4 4 4 4} NO 15 PO 15 NA {4 4 4 4}}} \
                "exit $rc: [string range $out 0 600]"
            # the lattice is the sizing's (section 7: px = W + gx, py = L + 0.86 + gy)
            check geom_res_cell_pitch {[dict exists $grid pitch] && [near [lindex [dict get $grid pitch] 0] $pxu 1e-3]
                && [near [lindex [dict get $grid pitch] 1] $pyu 1e-3] && [string match vertical* [dict get $grid orientation]]} "grid $grid"
        }
        no_dummy {
            set m [expr {[dict exists $res detail missing] ? [lindex [dict get $res detail missing] 0] : {}}]
            check geom_res_cell_no_dummy {$rc == 1 && [fig $res missing] == 1 && [fig $res dummies_missing] == 1 && [fig $res faults] == 1
                && [dict get $m row] == 1 && [dict get $m col] == $last} "exit $rc: [string range $out 0 600]"
        }
        placement_swap {
            check geom_res_cell_placement_swap {$rc == 1 && [fig $res asymmetric_pairs] == 2 && [fig $res centroid_faults] == 2
                && [fig $res placement_mismatch] == 0 && [fig $res missing] == 0 && [fig $res faults] == 4
                && [cen $res PO ok] == 0 && [cen $res NA ok] == 0 && [cen $res PA ok] == 1 && [cen $res NO ok] == 1
                && [near [cen $res PO dx] [expr {-$pxu / 15}] 1e-3] && [near [cen $res NA dx] [expr {$pxu / 16}] 1e-3]} \
                "exit $rc: [string range $out 0 600]"
        }
        placement_flip {
            check geom_res_cell_placement_flip {$rc == 0 && [fig $res faults] == 0
                && [near [expr {[fig $res centroid_y_offset_PO] * 1e6}] [expr {$pyu / 30}]]
                && [dict get $res detail roles roles] eq [lmap prow [placement_of placement_flip] {concat D $prow D}]} \
                "exit $rc: [string range $out 0 600]"
        }
    }
    if {[dict exists $res seconds]} { puts "geometry of idiv $v: [dict get $res seconds] s" }
}
done
