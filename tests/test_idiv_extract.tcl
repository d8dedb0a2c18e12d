# cells: idiv
# test_idiv_extract.tcl: the R+C extraction of the resistor cell idiv (flow/extract.tcl on
# the kit's rppd), on the flow's own extraction of the real cell.
#
#   tclsh tests/test_idiv_extract.tcl
#
# Input: $B/idiv/extract/{result.tcl,idiv.rc.spice} and $B/idiv/layout/ok/idiv.gds
# (B = hovrat::build_dir), made by `make CELL=idiv $B/idiv/extract/result.tcl`; the test
# runs that make only when they are missing (the extraction is never run a second time
# here). Everything it writes goes below $B/idiv/test/extract/ (never committed): its own
# ngspice runs (run/<case>/, each with its own .spiceinit, one thread), the netlist copies
# it mutates at run time (nets/<case>/) and the -verify runs of flow/extract.tcl on them
# (verify/<case>/).
#
# The test's own bench (an independent route to the figures the flow recorded with the
# cell's extract_check.sp) drives one input at a time: 120 uA (15 units of I_UNIT) sunk
# out of DP (case p), then out of DN (case n); OUTP, OUTN, AGND at v_sum 0.70 V, VSS 0;
# res_typ 27 C; `.option rshunt=1e15` (bench only); 12 digits (print). Per case the
# currents into OUTP, OUTN, AGND and V(DP), V(DN). Derived (the network is linear in DC):
#   a_p  own ratio of divider P: I(OUTP) / 120 uA with DP driven
#   c_p  the other input's share: I(OUTP) / 120 uA with DN driven (through wiring the
#        dividers share: AGND); likewise a_n, c_n for OUTN
#   both-driven figures (the flow deck's case 1: iop, ion, dropp, dropn) = the sum of the
#        two cases; iop / 120 uA = a_p + c_p
#   step ratio a_p - c_p: the OUTP current's change when the binary half's 15 units move
#        from DN to DP (the deck's stepp / 120 uA): in the DAC I(DP) + I(DN) is always 15
#        units, so I(OUTP) = (a - c) I(DP) + c 15 units: a - c is the ratio the DAC's
#        transfer sees; c alone is a code-independent offset
#
# Cases (every gate with a just-inside case that passes and a just-past one that fails,
# on each side it has):
#   route         the flow's figures (I_OUTP/N, I_STEP_P/N, V_DROP_P/N _sch and _rc, the
#                 deck driving both inputs at once or moving them) equal this test's (one
#                 at a time, summed) within 2e-5 (the flow prints 6 digits), I_AGND_rc
#                 within 3e-4 (4 digits); KCL per case within 1e-6
#   nominal       the schematic's drop equals the hand value drop_typ (sizing.tcl: the
#                 rppd hand model) within 0.05 %, its ratio 1/16 within 1e-6
#   gds read      Magic's device extraction of the real GDS through the flow's own script
#                 head: with the flow's flat_on_input list 66 rppd, without it none (the
#                 EXTBlock is the top cell's mask hint, the PolyRes in the generator cell)
#   (a) ratio     the R+C step ratio a - c within L_a of the schematic's (1/16), P and N.
#                 L_a = div_ratio_typ / 4 = 0.03 %: row div_ratio_typ (0.12 %) is all the
#                 systematic error the divider may have, at typ; the R+C netlist's wiring
#                 (fixed R) is a larger share of a smaller unit at bcs -40 C (x 1.11,
#                 row div_ratio_max) and P and N may err in opposite directions (row
#                 div_pn, 0.12 % on r_P / r_N); the extraction check keeps a quarter.
#                 Planted: a resistor in series with the OUTP (OUTN) pin lowers the step,
#                 one from DP (DN) to OUTP (OUTN) raises it, sized (secant on measured
#                 probes) to 1.25 L_a (fails) and 0.75 L_a (passes) on each side.
#                 Printed: a, c, a + c (the both-driven figure the flow deck and the dc
#                 bench measure) against the schematic's
#   (b) heads     counted once: the R+C netlist with Magic's wire resistors taken out
#                 (their nodes merged) is the devices alone; its drop must be the
#                 schematic's less the model's contact part 2 rqrc/w per unit (the kit's
#                 rqrc, w_r; -0.65 % of R_u) within L_b = half that part (0.32 %): Magic
#                 draws the contact itself, postsim=1 removes the model's. The same
#                 netlist without postsim=1 (mutation) is off by the whole part and fails.
#                 Planted: every unit 1.25 L_b (fails) and 0.75 L_b (passes) longer, each
#                 sign. Printed: the R+C drop's excess over the schematic's split into
#                 devices (-2 rqrc/w), Magic's poly contacts (15 ohm per cut / cuts per
#                 head, counted in the GDS: Cont on GatPoly) and the rest (metal, vias)
#   (c) rshunt    without `.option rshunt` ngspice warns `singular matrix` on a node of
#                 the R+C netlist joined by capacitors only (a resistor body), its gmin
#                 and source stepping fail and it falls back to a transient op: it does
#                 not fail (exit 0; how far its answer is off is printed). With rshunt: no
#                 such warning. The schematic without it: no warning. The cell netlist
#                 itself holds no .option.
#   (d) verify    flow/extract.tcl -verify: the flow's netlist passes the structural
#                 checks; postsim removed from every resistor fails naming all 66, from
#                 one resistor fails naming that one; pre_layout is asked of no resistor
#   (e) devices   the same -verify: one resistor one 10 nm step long (l 5.11u) fails on
#                 the (model, w, l) multiset; two resistors as one line with m=2 pass
#   (f) gates     the flow's own DC gates at the tolerances cells/idiv/cell.tcl declares
#                 (default ext::tol_rel 0.5 %), through -verify on planted netlists: each
#                 of I_OUTP, I_STEP_P, V_DROP_P (where declared) planted to 1.25 tol
#                 (named in dc_mismatch) and 0.75 tol (not named), on both sides
#   (g) declared  ext::figure_specs: {key nominal} takes ext::tol_rel, {key nominal tol}
#                 its own; tol 0, 1, a word, a fourth element, a bad nominal: bad input

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib hovrat.tcl]
source [file join $root tests testlib.tcl]
source [file join $root flow gds.tcl]
source [file join $root flow extract.tcl]
cd $root

set cell idiv
set B [file join [hovrat::build_dir] $cell]
set X [file join $B extract]
set T [file join $B test extract]
file delete -force $T
file mkdir $T
set kit [hovrat::kitdir]
set sz [hovrat::cell_sizing $cell $kit]
set decl [hovrat::cell $cell]
set gds [file join $B layout ok $cell.gds]

# ---------------------------------------------------------------- the flow's extraction
if {![file exists [file join $X result.tcl]] || ![file exists [file join $X $cell.rc.spice]]} {
    puts "INFO no extraction in $X: make CELL=$cell [file join $X result.tcl]"
    catch {exec make -s -C $root CELL=$cell [file join $X result.tcl] < /dev/null 2>@1} mout
    puts "INFO make: [string range $mout end-400 end]"
}
if {![file exists [file join $X result.tcl]] || ![file exists [file join $X $cell.rc.spice]]} {
    check extraction_present 0 "no [file join $X $cell.rc.spice] (layout not built?)"
    done
}
set xres [hovrat::read_result [file join $X result.tcl]]
set rcfile [file normalize [file join $X $cell.rc.spice]]
set fh [open $rcfile]; set rctext [read $fh]; close $fh
proc fig {r k} { if {[dict exists $r figures $k]} { return [dict get $r figures $k] }; return "" }
proc det {r k} { if {[dict exists $r detail $k]} { return [dict get $r detail $k] }; return "" }
check extraction_verified {[dict get $xres verdict] eq "pass" && [fig $xres verified] == 1} \
    "the flow's extraction: verdict [dict get $xres verdict], dc_mismatch {[det $xres dc_mismatch]}\
     devices_differ {[det $xres devices_differ_rc]} error {[det $xres error]}"

# the schematic (simulation form), written by this test from the source and the sizing
set schtext [hovrat::netlist [file join $root cells $cell $cell.sp] $sz sim]
set schfile [file normalize [hovrat::write_file [file join $T $cell.sch.spice] $schtext\n]]
# the resistors of the R+C netlist
set resnames {}
foreach l [split $rctext \n] {
    set toks [regexp -all -inline {\S+} $l]
    if {[string toupper [string index [lindex $toks 0] 0]] eq "X" && "rppd" in $toks} { lappend resnames [lindex $toks 0] }
}
set nres [llength $resnames]

# ---------------------------------------------------------------- the test's bench
set I_IN [expr {15.0 * [dict get $sz I_UNIT]}]
set VSUM [dict get $sz v_sum]
proc deck {net {rshunt 1}} {
    global I_IN VSUM kit
    set lib [file join $kit libs.tech ngspice models cornerRES.lib]
    set t "* test_idiv_extract bench\n.lib $lib res_typ\n.include $net\n.temp 27\n"
    if {$rshunt} { append t ".option rshunt=1e15\n" }
    append t "VOP outp 0 $VSUM\nVON outn 0 $VSUM\nVAG agnd 0 $VSUM\n"
    append t "IDP dp 0 $I_IN\nIDN dn 0 0\nX1 dp dn outp outn agnd 0 idiv\n"
    append t ".control\nset num_threads=1\nset numdgt=12\nop\n"
    foreach c {p n} {
        if {$c eq "n"} { append t "alter idp dc=0\nalter idn dc=$I_IN\nop\n" }
        foreach {k e} [list iop i(vop) ion i(von) iag i(vag) vdp v(dp) vdn v(dn)] {
            append t "let ${c}_$k = $e\nprint ${c}_$k\n"
        }
    }
    append t "quit\n.endc\n.end\n"
    return $t
}
# run a deck in its own folder; returns {res-dict log exit}
proc spice {name text} {
    global T
    set d [file normalize [file join $T run $name]]
    hovrat::spice_rundir $d
    hovrat::write_file [file join $d bench.cir] $text
    set pwd [pwd]; cd $d
    set rc [catch {exec ngspice -b bench.cir >& bench.log < /dev/null} msg]
    cd $pwd
    set fh [open [file join $d bench.log]]; set log [read $fh]; close $fh
    set res {}
    foreach l [split $log \n] { if {[regexp {^([pn]_\w+) = (\S+)$} $l -> k v]} { dict set res $k $v } }
    return [list $res $log $rc]
}
# the figures of a run (see the header); {} when a value is missing
proc figs {res} {
    global VSUM I_IN
    set v {}
    foreach c {p n} {
        foreach k {iop ion iag vdp vdn} {
            if {![dict exists $res ${c}_$k] || ![string is double -strict [dict get $res ${c}_$k]]} { return {} }
            dict set v ${c}_$k [dict get $res ${c}_$k]
        }
    }
    dict with v {
        set f [dict create \
            iop [expr {-($p_iop + $n_iop)}] ion [expr {-($p_ion + $n_ion)}] iag [expr {-($p_iag + $n_iag)}] \
            dropp [expr {$VSUM - ($p_vdp + $n_vdp - $VSUM)}] dropn [expr {$VSUM - ($p_vdn + $n_vdn - $VSUM)}] \
            a_p [expr {-$p_iop / $I_IN}] c_p [expr {-$n_iop / $I_IN}] \
            a_n [expr {-$n_ion / $I_IN}] c_n [expr {-$p_ion / $I_IN}] \
            kcl_p [expr {-($p_iop + $p_ion + $p_iag) / $I_IN - 1.0}] \
            kcl_n [expr {-($n_iop + $n_ion + $n_iag) / $I_IN - 1.0}]]
    }
    dict set f stepp [expr {([dict get $f a_p] - [dict get $f c_p]) * $I_IN}]
    dict set f stepn [expr {([dict get $f a_n] - [dict get $f c_n]) * $I_IN}]
    return $f
}
proc run_figs {name net {rshunt 1}} {
    lassign [spice $name [deck $net $rshunt]] res log rc
    return [figs $res]
}
proc pct {x} { return [format %.4f%% [expr {100.0 * $x}]] }

set S [run_figs sch $schfile]
set R [run_figs rc $rcfile]
check bench_ran {[llength $S] && [llength $R]} "schematic [llength $S] / rc [llength $R] figures (see $T/run)"
if {![llength $S] || ![llength $R]} { done }
# relative deviation of figure k of run F from the schematic's
proc rel {F k} { global S; return [expr {[dict get $F $k] / [dict get $S $k] - 1.0}] }

# ---------------------------------------------------------------- route and nominal
foreach {net F} [list sch $S rc $R] {
    foreach {k flow} {iop I_OUTP ion I_OUTN stepp I_STEP_P stepn I_STEP_N dropp V_DROP_P dropn V_DROP_N} {
        set fv [fig $xres ${flow}_$net]
        if {$fv eq "" && [string match I_STEP* $flow]} continue   ;# not declared (yet)
        check route_${flow}_$net {$fv ne "" && abs($fv / [dict get $F $k] - 1.0) < 2e-5} \
            "flow $fv, test [dict get $F $k] (one input at a time, summed)"
    }
    foreach c {p n} {
        check kcl_${c}_$net {abs([dict get $F kcl_$c]) < 1e-6} "currents into the cell off 120 uA by [pct [dict get $F kcl_$c]]"
    }
}
set fa [fig $xres I_AGND_rc]
check route_I_AGND_rc {$fa ne "" && abs($fa / [dict get $R iag] - 1.0) < 3e-4} "flow $fa (4 digits), test [dict get $R iag]"
foreach {d drop i} {P dropp iop N dropn ion} {
    set e [expr {[dict get $S $drop] / [dict get $sz drop_typ] - 1.0}]
    check nominal_drop_$d {abs($e) < 5e-4} "schematic drop [dict get $S $drop] vs hand drop_typ [dict get $sz drop_typ]: [pct $e]"
    set e [expr {[dict get $S $i] / $I_IN * 16.0 - 1.0}]
    check nominal_ratio_$d {abs($e) < 1e-6} "schematic ratio [expr {[dict get $S $i] / $I_IN}] vs 1/16"
}

# ---------------------------------------------------------------- netlist mutations
# Each element line l of a netlist replaced by [{*}cmd l]; dot lines, continuation lines
# and comments kept.
proc body_map {text cmd} {
    set out {}
    foreach l [split $text \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] in {* . +}} { lappend out $l; continue }
        lappend out [{*}$cmd $l]
    }
    return [join $out \n]
}
proc no_postsim {text} { return [body_map $text {apply {{l} { regsub { postsim=1} $l {} }}}] }
# Magic's wire resistors taken out: the nodes each R element joins merged into one (the
# pin's name where a group holds a pin), the R lines dropped: the devices alone.
# (Shorting them with 1 uOhm instead leaves KCL 1e-4 off: 1e6 S against double precision.)
proc short_wires {text} {
    global wire_parent
    array unset wire_parent
    set pins {}
    foreach l [split $text \n] {
        set toks [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $toks 0]] eq ".subckt"} { set pins [lrange $toks 2 end] }
        if {[string toupper [string index [lindex $toks 0] 0]] eq "R"} {
            set a [wroot [lindex $toks 1]]; set b [wroot [lindex $toks 2]]
            if {$a ne $b} {
                if {$a in $pins} { set wire_parent($b) $a } else { set wire_parent($a) $b }
            }
        }
    }
    return [body_map $text {apply {{l} {
        set toks [regexp -all -inline {\S+} $l]
        set c [string toupper [string index [lindex $toks 0] 0]]
        if {$c eq "R"} { return "* (wire) $l" }
        set n [expr {$c eq "X" ? 3 : ($c eq "C" ? 2 : 0)}]
        for {set i 1} {$i <= $n} {incr i} { lset toks $i [wroot [lindex $toks $i]] }
        if {$c eq "C" && [lindex $toks 1] eq [lindex $toks 2]} { return "* (both ends merged) $l" }
        return [join $toks]
    }}}]
}
proc wroot {x} {
    global wire_parent
    while {[info exists wire_parent($x)]} { set x $wire_parent($x) }
    return $x
}
# a resistor r in series with pin node pin (the node's other uses moved behind it)
proc series_pin {text pin r} {
    set out [body_map $text [list apply {{pin l} {
        set new {}
        foreach t [regexp -all -inline {\S+} $l] { lappend new [expr {$t eq $pin ? "${pin}_mut" : $t}] }
        return [join $new]
    }} $pin]]
    set i [string last ".ends" $out]
    return "[string range $out 0 [expr {$i - 1}]]Rmut_$pin $pin ${pin}_mut $r\n[string range $out $i end]"
}
# a resistor r between two pins
proc shunt_pins {text a b r} {
    set i [string last ".ends" $text]
    return "[string range $text 0 [expr {$i - 1}]]Rmut_${a}_$b $a $b $r\n[string range $text $i end]"
}
# every rppd l longer by dl (um)
proc longer {text dl} {
    return [body_map $text [list apply {{dl l} {
        if {![regexp {^(X.* rppd .*)l=([0-9.]+)u(.*)$} $l -> a v b]} { return $l }
        return "${a}l=[format %.6f [expr {$v + $dl}]]u$b"
    }} $dl]]
}
proc write_net {name text} {
    global T cell
    return [file normalize [hovrat::write_file [file join $T nets $name $cell.rc.spice] $text\n]]
}
# flow/extract.tcl -verify on a netlist file: {exit result-dict}
proc verify {name net} {
    global T cell
    set vd [file join $T verify $name]
    file delete -force $vd
    set r [run_tcl {} flow/extract.tcl -verify $net $vd $cell]
    set vr {}
    catch {set vr [hovrat::read_result [file join $vd result.tcl]]}
    return [list [dict get $r rc] $vr]
}

# Plant a mutation on base text `text` that moves metric {k} (figure k relative to the
# schematic) to `target`: kind series PIN (a resistor x ohm in series with the pin) or
# shunt A B (a conductance x siemens between two pins). x from a probe and secant steps
# (the metric is smooth in x, zero mutation gives rel0) until within 1 % of the target.
# Returns {x rel netfile} (x "" when the mutation cannot move the metric that way).
proc plant {tag text kind k target} {
    global R
    set rel0 [rel $R $k]
    set x0 0.0; set r0 $rel0
    set x [expr {[lindex $kind 0] eq "series" ? 1.0 : 1e-7}]
    for {set it 0} {$it < 6} {incr it} {
        set v [expr {[lindex $kind 0] eq "series" ? $x : 1.0 / $x}]
        set t [expr {[lindex $kind 0] eq "series" ? [series_pin $text [lindex $kind 1] [format %.6g $v]] \
                         : [shunt_pins $text [lindex $kind 1] [lindex $kind 2] [format %.6g $v]]}]
        set net [write_net ${tag}_$it $t]
        set M [run_figs ${tag}_$it $net]
        if {![llength $M]} { return [list $x 1.0 $net] }
        set r [rel $M $k]
        if {abs($r / $target - 1.0) < 0.01} { return [list $x $r $net] }
        if {$r == $r0} { return [list "" $r $net] }
        set xn [expr {$x + ($target - $r) * ($x - $x0) / ($r - $r0)}]
        if {$xn <= 0} { return [list "" $r $net] }
        set x0 $x; set r0 $r; set x $xn
    }
    return [list $x $r $net]
}

# ---------------------------------------------------------------- GDS read (flat_on_input)
# Magic's device extraction alone (no R network) of the real GDS through the flow's own
# script head (ext::magic_script), with and without the flow's list of cells flattened
# on input.
set flatlist [det $xres flat_on_input]
proc magic_devices {name flatcells} {
    global T kit gds cell
    set d [file normalize [file join $T magic_read $name]]
    file delete -force $d; file mkdir $d
    set head [ext::magic_script layout.gds $cell ${cell}_flat . $flatcells]
    set i [string first "extract do resistance" $head]
    set s "[string range $head 0 [expr {$i - 1}]]extract all\nquit -noprompt\n"
    catch {hovrat::magic_batch $d $s [list layout.gds [file normalize $gds]]}
    set n 0
    if {![catch {open [file join $d ${cell}_flat.ext]} fh]} {
        foreach l [split [read $fh] \n] { if {[regexp {^device rsubckt rppd } $l]} { incr n } }
        close $fh
    }
    return $n
}
if {[file exists $gds]} {
    set nf [magic_devices flat $flatlist]
    set nn [magic_devices noflat {}]
    check gds_read_flat_on_input {[llength $flatlist] >= 1 && $nf == 66 && $nn == 0} \
        "flattened on input: {$flatlist}; Magic's rppd devices: $nf with, $nn without (see $T/magic_read)"
} else {
    check gds_read_flat_on_input 0 "no layout $gds"
}

# ---------------------------------------------------------------- (a) ratio
set L_a [expr {[dict get $sz limits div_ratio_typ] / 4.0}]
puts "INFO (a) limit L_a [pct $L_a] (div_ratio_typ [pct [dict get $sz limits div_ratio_typ]] / 4)"
foreach {d step pin in c} {P stepp OUTP DP p N stepn OUTN DN n} {
    set e [rel $R $step]
    set both [expr {[dict get $R a_$c] + [dict get $R c_$c]}]
    puts "INFO (a) $d: step ratio a - c [format %.8f [expr {[dict get $R $step] / $I_IN}]] ([pct $e] off 1/16);\
        own ratio a [format %.8f [dict get $R a_$c]] ([pct [expr {16.0 * [dict get $R a_$c] - 1.0}]]),\
        other input's share c [format %.3e [dict get $R c_$c]] ([pct [expr {16.0 * [dict get $R c_$c]}]] of 1/16);\
        both driven a + c [pct [expr {16.0 * $both - 1.0}]]"
    check ratio_step_$d {abs($e) <= $L_a} "R+C step ratio [pct $e] off the schematic's, limit [pct $L_a]"
    foreach {tag sgn k want} {past_low -1 1.25 0 inside_low -1 0.75 1 past_high 1 1.25 0 inside_high 1 0.75 1} {
        set target [expr {$sgn * $k * $L_a}]
        # what lowers the step: a series resistor at the pin; what raises it: a conductance
        # from the input to the pin (the one that moves it towards the target)
        set kind [expr {$target < $e ? [list series $pin] : [list shunt $in $pin]}]
        lassign [plant ratio_${d}_$tag $rctext $kind $step $target] x mrel
        if {$x eq ""} {
            check ratio_step_${d}_planted_$tag 0 "{$kind} cannot move the step ratio from [pct $e] to [pct $target]"
            continue
        }
        check ratio_step_${d}_planted_$tag {(abs($mrel) <= $L_a) == $want && abs($mrel / $target - 1.0) < 0.01} \
            "{$kind} [format %.4g $x] ([expr {[lindex $kind 0] eq {series} ? {ohm} : {S}}]): step ratio [pct $mrel]\
             (planted at [pct $target]), limit [pct $L_a] ([expr {$want ? {must pass} : {must fail}}])"
    }
}

# ---------------------------------------------------------------- (b) heads counted once
set kr [dict get $sz kit_rppd]
set rq [expr {2.0 * [dict get $kr rqrc] / ([dict get $sz w_r] * 1e-6)}]   ;# both heads, ohm
set devtext [short_wires $rctext]
set np [no_postsim $rctext]
set D  [run_figs dev [write_net dev $devtext]]
set Dn [run_figs dev_nopost [write_net dev_nopost [short_wires $np]]]
set N  [run_figs nopost [write_net nopost $np]]
check b_runs {[llength $D] && [llength $Dn] && [llength $N]} "mutated benches ran (see $T/run)"
# Magic's poly-contact resistance per head: the tech file's `contact pc` (mOhm per cut)
# over the cuts per head (Cont 6/0 on GatPoly 5/0 in the GDS, 2 heads a resistor)
set pc_ohm ""
set fh [open [file join $kit libs.tech magic ihp-sg13g2-extract.tech]]; set ttxt [read $fh]; close $fh
if {[regexp -line {^\s*contact\s+pc\s+(\d+)} $ttxt -> mohm] && [file exists $gds]} {
    set f [gds::flatten [gds::read $gds] $cell]
    set rs [dict get $f rects]
    set cont [expr {[dict exists $rs 6/0] ? [dict get $rs 6/0] : {}}]
    set poly [expr {[dict exists $rs 5/0] ? [gds::union [dict get $rs 5/0]] : {}}]
    set ncut 0
    foreach cr $cont { foreach p $poly { if {[llength [gds::isect $cr $p]]} { incr ncut; break } } }
    if {$ncut} { set pc_ohm [expr {$mohm / 1000.0 / ($ncut / (2.0 * $nres))}] }
    puts "INFO Magic's poly contact: [expr {$mohm / 1000.0}] ohm per cut, $ncut cuts on poly / [expr {2 * $nres}] heads\
        -> [expr {$pc_ohm eq {} ? {?} : [format %.3f $pc_ohm]}] ohm per head; the model's contact part rqrc/w\
        [format %.3f [expr {$rq / 2.0}]] ohm per head"
}
if {[llength $D] && [llength $Dn] && [llength $N]} {
    foreach {d drop} {P dropp N dropn} {
        set ds [dict get $S $drop]
        set Ru [expr {$ds / (15.0 / 16.0 * $I_IN)}]            ;# the schematic's unit
        set want [expr {-$rq / $Ru}]
        set L_b [expr {$rq / $Ru / 2.0}]
        set rdev [rel $D $drop]
        set rdevn [rel $Dn $drop]
        check b_heads_once_$d {abs($rdev - $want) <= $L_b} \
            "devices alone [pct $rdev], want -2 rqrc/w / R_u = [pct $want] (R_u [format %.3f $Ru] ohm) within [pct $L_b]"
        check b_heads_nopost_fails_$d {abs($rdevn - $want) > $L_b} \
            "without postsim=1 the devices alone are [pct $rdevn] (want [pct $want] within [pct $L_b]): must fail"
        # boundary: every unit longer (shorter) by the body length worth k L_b of a unit
        set dl_per [expr {$Ru * ([dict get $sz w_r] + [dict get $kr dw]) / [dict get $kr rsh typ]}] ;# um per 100 %
        foreach {tag sgn k want} {past_long 1 1.25 0 inside_long 1 0.75 1 past_short -1 1.25 0 inside_short -1 0.75 1} {
            set dl [expr {$sgn * $k * $L_b * $dl_per - ($rdev - $want) * $dl_per}]
            set M [run_figs b_${d}_$tag [write_net b_${d}_$tag [longer $devtext $dl]]]
            set mrel [expr {[llength $M] ? [rel $M $drop] : 1.0}]
            set dev [expr {$mrel - $want}]
            check b_heads_${d}_planted_$tag {(abs($dev) <= $L_b) == $want && abs(abs($dev) / ($k * $L_b) - 1.0) < 0.02} \
                "every unit [format %+.5f $dl] um: devices alone [pct $mrel], [pct $dev] off [pct $want], limit [pct $L_b]"
        }
        set rrc [rel $R $drop]
        set rno [rel $N $drop]
        set wire [expr {$rrc - $rdev}]
        set msg "INFO (b) $d drop: schematic [format %.7f $ds] V, R+C [format %.7f [dict get $R $drop]] V ([pct $rrc]),\
            without postsim [pct $rno]; of the R+C excess: devices [pct $rdev], Magic's drawn R [pct $wire]"
        if {$pc_ohm ne ""} {
            set pcs [expr {2.0 * $pc_ohm / $Ru}]
            append msg " = poly contacts [pct $pcs] + metal and vias [pct [expr {$wire - $pcs}]]"
        }
        puts $msg
    }
}

# ---------------------------------------------------------------- (c) rshunt
set badre {singular matrix[^\n]*|gmin stepping failed|source stepping failed}
lassign [spice rc_norshunt [deck $rcfile 0]] res0 log0 rc0
lassign [spice rc_rshunt [deck $rcfile 1]] res1 log1 rc1
lassign [spice sch_norshunt [deck $schfile 0]] res2 log2 rc2
set F0 [figs $res0]
set sing [regexp -inline {singular matrix:\s+check node (\S+)} $log0]
set node [lindex $sing 1]
# the node it names: a node of the R+C netlist joined by capacitors only (a body)
set bodyish 0
if {[regexp {^x1\.(.+)$} [string tolower $node] -> nn]} {
    set rnodes {}; set cnodes {}
    foreach l [split $rctext \n] {
        set toks [regexp -all -inline {\S+} $l]
        set c [string toupper [string index [lindex $toks 0] 0]]
        if {$c eq "C"} { foreach n [lrange $toks 1 2] { dict set cnodes [string tolower $n] 1 } }
        if {$c eq "R"} { foreach n [lrange $toks 1 2] { dict set rnodes [string tolower $n] 1 } }
        if {$c eq "X"} { foreach n [lrange $toks 1 3] { dict set rnodes [string tolower $n] 1 } }
    }
    set bodyish [expr {[dict exists $cnodes $nn] && ![dict exists $rnodes $nn]}]
}
check rshunt_needed_warns {[llength $sing] && $bodyish && [regexp {gmin stepping failed} $log0] && [regexp {source stepping failed} $log0]} \
    "without rshunt: singular-matrix node '$node' (caps only: $bodyish); log $T/run/rc_norshunt/bench.log"
if {[llength $F0]} {
    puts "INFO (c) without rshunt: ngspice exit $rc0, [regexp -all {singular matrix} $log0] singular-matrix warnings,\
        transient-op fallback [regexp {Transient op finished successfully} $log0]; its answer: iop\
        [pct [expr {[dict get $F0 iop] / [dict get $R iop] - 1.0}]] off the rshunt run, KCL case p\
        [pct [dict get $F0 kcl_p]], case n [pct [dict get $F0 kcl_n]] (with rshunt [pct [dict get $R kcl_p]], [pct [dict get $R kcl_n]])"
} else {
    puts "INFO (c) without rshunt: ngspice exit $rc0, no figures"
}
check rshunt_with_clean {$rc1 == 0 && ![regexp $badre $log1]} "with rshunt: [regexp -inline $badre $log1]"
check rshunt_schematic_clean {$rc2 == 0 && ![regexp $badre $log2]} "schematic without rshunt: [regexp -inline $badre $log2]"
check rshunt_not_in_cell {![regexp -nocase -line {^\s*\.option} $rctext]} "the cell netlist holds an .option line"

# ---------------------------------------------------------------- (d) pre_layout / postsim
# (the flow netlist's DC figures are judged in `extraction_verified` and (a), (f); here
# the structural checks of -verify)
set structural {no_pre_layout_0_rc no_postsim_1_rc devices_differ_rc pins_rc includes_models_rc no_subckt_rc}
proc structural_ok {vr} {
    global structural
    foreach k $structural { if {[det $vr $k] ne ""} { return 0 } }
    return [expr {$vr ne ""}]
}
lassign [verify flow_netlist $rcfile] vrc vr
check verify_flow_netlist_structure {[structural_ok $vr]} "exit $vrc, detail [expr {$vr eq {} ? {} : [dict get $vr detail]}]"
lassign [verify nopost_all [write_net v_nopost_all $np]] vrc vr
check verify_nopost_all_fails {$vrc == 1 && $nres == 66 && [lsort [det $vr no_postsim_1_rc]] eq [lsort $resnames] \
    && [det $vr no_pre_layout_0_rc] eq ""} \
    "exit $vrc, $nres resistors, named [llength [det $vr no_postsim_1_rc]]: [string range [det $vr no_postsim_1_rc] 0 200]"
set one [lindex $resnames 0]
set t1 [body_map $rctext [list apply {{one l} {
    if {[lindex [regexp -all -inline {\S+} $l] 0] eq $one} { return [regsub { postsim=1} $l {}] }
    return $l
}} $one]]
lassign [verify nopost_one [write_net v_nopost_one $t1]] vrc vr
check verify_nopost_one_fails {$vrc == 1 && [det $vr no_postsim_1_rc] eq [list $one]} \
    "exit $vrc, named {[det $vr no_postsim_1_rc]} (want $one)"

# ---------------------------------------------------------------- (e) devices
set t2 [body_map $rctext [list apply {{one l} {
    if {[lindex [regexp -all -inline {\S+} $l] 0] eq $one} { return [regsub {l=5\.1u} $l {l=5.11u}] }
    return $l
}} $one]]
lassign [verify long_1step [write_net v_long_1step $t2]] vrc vr
check devices_l_1step_fails {$vrc == 1 && [string match "*rppd w=2200n l=5110n*" [det $vr devices_differ_rc]]} \
    "exit $vrc, devices_differ_rc {[det $vr devices_differ_rc]}"
set two [lrange $resnames 0 1]
set t3 [body_map $rctext [list apply {{two l} {
    set n [lindex [regexp -all -inline {\S+} $l] 0]
    if {$n eq [lindex $two 0]} { return "$l m=2" }
    if {$n eq [lindex $two 1]} { return "* (merged into [lindex $two 0]) $l" }
    return $l
}} $two]]
lassign [verify merged_m2 [write_net v_merged_m2 $t3]] vrc vr
check devices_m2_counts_twice {$vr ne "" && [det $vr devices_differ_rc] eq "" && [fig $vr devices] == $nres - 1} \
    "exit $vrc, [fig $vr devices] device lines, devices_differ_rc {[det $vr devices_differ_rc]}"

# ---------------------------------------------------------------- (f) the flow's DC gates
set figs [dict get $decl extract figures]
foreach {name k pin in other} {I_OUTP iop OUTP DP AGND I_STEP_P stepp OUTP DP AGND V_DROP_P dropp DP DP AGND} {
    if {![dict exists $figs $name]} { puts "INFO (f) $name is not declared: no gate"; continue }
    set spec [dict get $figs $name]
    set tol [expr {[llength $spec] == 3 ? [lindex $spec 2] : $ext::tol_rel}]
    # what raises / lowers the figure: a current figure falls with a series resistor at
    # its pin and rises with a conductance from the input; the drop rises with a series
    # resistor at the input and falls with a conductance from the input to AGND
    if {$k eq "dropp"} {
        set low [list shunt DP AGND]; set high [list series DP]
    } else {
        set low [list series $pin]; set high [list shunt $in $pin]
    }
    foreach {tag sgn kk want} {past_low -1 1.25 1 inside_low -1 0.75 0 past_high 1 1.25 1 inside_high 1 0.75 0} {
        set target [expr {$sgn * $kk * $tol}]
        set kind [expr {$target < [rel $R $k] ? $low : $high}]
        lassign [plant gate_${name}_$tag $rctext $kind $k $target] x mrel net
        if {$x eq ""} {
            check gate_${name}_$tag 0 "{$kind} cannot move $name from [pct [rel $R $k]] to [pct $target]"
            continue
        }
        lassign [verify gate_${name}_$tag $net] vrc vr
        set named [expr {[lsearch -index 0 [det $vr dc_mismatch] $name] >= 0}]
        set frel [fig $vr ${name}_rel]
        check gate_${name}_$tag {$vr ne "" && $named == $want && ($want == 0 || $vrc == 1) \
            && $frel ne "" && abs($frel / $mrel - 1.0) < 0.01} \
            "{$kind} [format %.4g $x]: ${name}_rel flow $frel, test [format %.4g $mrel], tolerance $tol:\
             exit $vrc, dc_mismatch {[det $vr dc_mismatch]} ([expr {$want ? {must be named} : {must not be named}}])"
    }
}

# ---------------------------------------------------------------- (g) figure declarations
# ext::figure_specs on declarations made up here: the optional third element is the
# figure's tolerance, the default ext::tol_rel (0.5 %); a bad one is bad input (exit 2)
set keep [list $ext::decl $ext::cell]
set ext::cell idiv
foreach {tag figs want} {
    default   {A {k {1 x}}}                    {A k {1 x} 0.005}
    own       {A {k {1 x} 0.0003} B {j {2 y}}} {A k {1 x} 0.0003 B j {2 y} 0.005}
    zero      {A {k {1 x} 0}}                  error
    one       {A {k {1 x} 1}}                  error
    word      {A {k {1 x} tight}}              error
    four      {A {k {1 x} 0.01 more}}          error
    nominal   {A {k {x 1}}}                    error
} {
    set ext::decl [dict create extract [dict create figures $figs]]
    set rc [catch {ext::figure_specs} got]
    if {$want eq "error"} {
        check figure_specs_$tag {$rc == 1 && [string match "bad input: cells/idiv/cell.tcl: extract figure A*" $got]} "got ($rc) $got"
    } else {
        check figure_specs_$tag {$rc == 0 && $got eq $want} "got ($rc) $got, want $want"
    }
}
lassign $keep ext::decl ext::cell

done
