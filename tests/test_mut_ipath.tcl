# cells: idiv usrc_array
# test_mut_ipath.tcl: mutation proofs for bench ipath of idiv (the current path: the array
# and the divider pair in one netlist) against its check ipath_check and the array's own
# mc (tests/agree_ipath.tcl), the agreement of its ratio statistics with the divider's
# own mc, and the repeatability of a sample.
#
#   tclsh tests/test_mut_ipath.tcl ?-mode ci|full?
#
# Needs the flow's own runs of ipath and ipath_check (build/idiv/sim/<mode>/ipath-<netlist>/
# and ipath_check-<netlist>/), of the array's mc (build/usrc_array/sim/<mode>/mc-<netlist>/)
# and of the divider's mc (build/idiv/sim/<mode>/mc-<netlist>/), made by flow/sim.tcl or
# make, on the schematic, and on the rc netlist once both cells have one (build/idiv/
# extract/idiv.rc.spice, build/usrc_array/extract/usrc_array.rc.spice). A missing result
# is a FAIL, not a skip.
# Each mutation is a copy of the benches with one change in ipath.tcl (tests/mutlib.tcl).
# Bench ipath's ngspice runs are reduced again by the mutated copy into a folder of this
# test, then ipath_check's own runs are reduced again by the unmutated benches into the
# sibling folder, so the check compares against the mutated ipath (ipath_check reads
# ipath from the sibling ipath-<netlist> of its output folder): nothing is simulated
# again. The mutated ipath must get through (its own guards: the state of each op, the
# switch sums, are not what is proved here) and the agreement must then report a failure;
# an unmutated copy (control) must reproduce the flow's figures and agree everywhere, else
# the proofs prove nothing. Repeatability: sample K of ipath re-run alone (a simulation of
# one sample each) gives byte-identical currents and ratios to its line in the flow's
# samples.tcl. Prints `PASS name` / `FAIL name: why`.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] mutlib.tcl]
source [file join [file dirname [info script]] agree_ipath.tcl]
source [file join [file dirname [info script]] consist.tcl]

set mut::cell idiv
set mode [mut::mode $argv test_mut_ipath.tcl]
set out [file join [hovrat::build_dir] tests mut_ipath]
set want [hovrat::spec_conditions $mode]
set decl [hovrat::cell idiv]

set kinds schematic
if {[file exists [file join [hovrat::build_dir] idiv extract idiv.rc.spice]]
        && [file exists [file join [hovrat::build_dir] usrc_array extract usrc_array.rc.spice]]} {
    lappend kinds rc
} else {
    puts "  (idiv or usrc_array has no R+C netlist yet: the proofs run on the schematic only)"
}

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ipath reduced by the benches of bd, then ipath_check by the unmutated benches of ctl,
# both from the flow's runs, into dir/ipath-<kind> and dir/ipath_check-<kind>: {ip chk}.
proc pair_of {bd ctl kind dir} {
    global mode
    set m [mut::rereduce ipath $kind $mode $bd [mut::simdir ipath $kind $mode] [file join $dir ipath-$kind]]
    set c [mut::rereduce ipath_check $kind $mode $ctl [mut::simdir ipath_check $kind $mode] [file join $dir ipath_check-$kind]]
    return [list $m $c]
}

# The other benches ipath is held against: the array's mc, the divider's mc (the bench
# and figure of row div_sigma), the flow's own results.
proc other_result {cell bench kind} {
    global mode
    set f [hovrat::result_path $cell $bench $kind $mode]
    if {![file exists $f]} { error "no $f (run flow/sim.tcl $cell $bench $kind $mode)" }
    return [hovrat::read_result $f]
}
set divrow [dict get [hovrat::spec_load] rows div_sigma]

# all comparisons of an ipath result: against its check, the array's mc and (when its
# result is there: its absence is a FAIL of its own, below) the divider's mc
proc agree_all {ip chk arr div} {
    set out [concat [agree::each agree::ipath $ip $chk] [agree::each agree::ipath_array $ip $arr]]
    if {$div ne ""} { lappend out {*}[agree::each agree::ipath_div $ip $div] }
    return $out
}

# ---------------------------------------------------------------- control
set ctl [mut::copy_benches ipath_control {}]
set ok_kinds {}
set others {}
foreach kind $kinds {
    set missing 0
    foreach b {ipath ipath_check} {
        set sd [mut::simdir $b $kind $mode]
        if {![file isdirectory [file join $sd run]] || ![file exists [file join $sd result.tcl]]} {
            check mut_ipath_flow_runs_$b-$kind 0 "no flow runs in $sd (run flow/sim.tcl idiv $b $kind $mode)"
            set missing 1
        }
    }
    # the array's mc is needed by the proofs; the divider's mc only by its own comparison
    foreach {c b need} [list usrc_array mc 1 idiv [dict get $divrow bench] 0] {
        dict set others $kind $c ""
        if {[catch {other_result $c $b $kind} r]} {
            check mut_ipath_flow_runs_$c-$b-$kind 0 $r
            if {$need} { set missing 1 }
        } else {
            dict set others $kind $c $r
        }
    }
    if {$missing} continue
    set arr [dict get $others $kind usrc_array]; set div [dict get $others $kind idiv]
    if {[catch {pair_of $ctl $ctl $kind [file join $out control]} pr]} {
        check mut_ipath_control_$kind 0 $pr
        continue
    }
    lassign $pr m c
    foreach b {ipath ipath_check} res [list $m $c] {
        set flow [hovrat::read_result [file join [mut::simdir $b $kind $mode] result.tcl]]
        if {$b eq "ipath"} {
            set same [expr {[dict get $flow figures] eq [dict get $res figures]}]
        } else {
            # the check's figures hold differences of order 1e-6 LSB: equal to the flow's
            # within 1e-9 (the re-reduction reads the same logs and files)
            set same 1
            dict for {f v} [dict get $flow figures] {
                if {![dict exists $res figures $f] || abs([dict get $res figures $f] - $v) > 1e-9} { set same 0 }
            }
        }
        check mut_ipath_control_same_$b-$kind {$same} \
            "re-reduced {[dict get $res figures]}, the flow's {[dict get $flow figures]}: re-run flow/sim.tcl idiv $b $kind $mode"
        set bad [consist::result $b $res $want $decl]
        check mut_ipath_control_consist_$b-$kind {[llength $bad] == 0} [join $bad {; }]
    }
    # every comparison of the unmutated pair, by name (the evidence behind each limit)
    set all [agree_all $m $c $arr $div]
    foreach a $all {
        lassign $a name ok why
        check mut_ipath_control_${name}_$kind {$ok} $why
    }
    if {![llength [mut::failing $all]]} { lappend ok_kinds $kind }
}

# ---------------------------------------------------------------- mutation proofs
# name what {file regexp replacement ...}: ipath re-reduced by the mutated copy must get
# through (no error of its own) and the agreement must then report a failure.
set mutations {
    bit_ideal16 {(a) the bits on the P side through an ideal /16 again, not r_P (assembly; samples.tcl intact)} {
        ipath.tcl {set p \[expr \{\$p \+ \$rP \* \[lindex \$B \$j\]\}\]} {set p [expr {$p + [lindex $B $j] / 16.0}]}
    }
    bit_ideal16_read {(a) r_P taken as the ideal 1/16 where ipath reads it (samples.tcl column r_P)} {
        ipath.tcl {lassign \[read_op \$run \$tag \$v \$side255 sumerr leak\] cur rP xPN} {lassign [read_op $run $tag $v $side255 sumerr leak] cur rP xPN; set rP 0.0625}
    }
    pn_ratio {(b) the P ratio used for N in the assembly (samples.tcl intact)} {
        ipath.tcl {set q \[expr \{\$q \+ \$rN \* \[lindex \$B \$j\]\}\]} {set q [expr {$q + $rP * [lindex $B $j]}]}
    }
    pn_ratio_read {(b) the P ratio recorded for N (samples.tcl column r_N)} {
        ipath.tcl {dict set got \$k \[list \$s \$cur \$rP \$rN \$xPN \$xNP\]} {dict set got $k [list $s $cur $rP $rP $xPN $xNP]}
    }
    outn_for_outp {(c) the OUTN side read for OUTP: the code-0 op's N side (switch currents, r_N, x_NP) taken as the P side, and the P side as N} {
        ipath.tcl {lassign \[read_op \$run \$tag \$v \$side255 sumerr leak\] cur rP xPN\n            lassign \[read_op \$run \$tag0 \$v0 \$side0 sumerr leak\] cur0 rN xNP} {lassign [read_op $run $tag0 $v0 $side0 sumerr leak] cur rP xPN
            lassign [read_op $run $tag $v $side255 sumerr leak] cur0 rN xNP}
    }
    div_outn_for_outp {(c) the divider's OUTN current read for OUTP at code 255 (and OUTP for OUTN at code 0)} {
        ipath.tcl {variable side255 \{sw ip unary ioa bits ilp div iodp xdiv iodn\}\n    variable side0   \{sw in unary ina bits iln div iodn xdiv iodp\}} {variable side255 {sw ip unary ioa bits ilp div iodn xdiv iodp}
    variable side0   {sw in unary ina bits iln div iodp xdiv iodn}}
    }
    min_dnl_for_max {(d) min |DNL| over the codes reported as each sample's max} {
        ipath.tcl {set md \[usrc_array::maxabs \$dnl\]} {set md [tcl::mathfunc::min {*}[lmap x $dnl {expr {abs($x)}}]]}
    }
    best_for_worst {(d) the best sample (smallest max |INL|) reported as the worst} {
        ipath.tcl {if \{\$mi > \$wv\} \{ set worst \$k; set wv \$mi; set wvec \[list \$seed \$dnl \$inl\] \}} {if {$wv < 0 || $mi < $wv} { set worst $k; set wv $mi; set wvec [list $seed $dnl $inl] }}
    }
    sigma_eps_sqrt2 {(e) sqrt 2: the sigma of eps_P - eps_N reported as sigma_eps} {
        ipath.tcl {lassign \[hsim::meanstd \[concat \$epsp \$epsn\]\] - se} {lassign [hsim::meanstd [lmap a $epsp b $epsn {expr {$a - $b}}]] - se}
    }
    inl_m3s_x2 {(e) factor 2 on inl_m3s} {
        ipath.tcl {inl_m3s \[expr \{\$mi \+ 3\.0 \* \$si\}\]} {inl_m3s [expr {2.0 * ($mi + 3.0 * $si)}]}
    }
    dnl_m3s_sqrt2 {(e) sqrt 2 on dnl_m3s (the sigma of the maxima taken twice: sqrt 2 sd)} {
        ipath.tcl {dnl_m3s \[expr \{\$md \+ 3\.0 \* \$sd\}\]} {dnl_m3s [expr {$md + 3.0 * sqrt(2.0) * $sd}]}
    }
    unit_order_assembly {(f) U1 and U2 swapped in ipath's assembly (samples.tcl intact)} {
        ipath.tcl {set U \[lrange \$cur 0 14\]; set B} {set U [lreplace [lrange $cur 0 14] 0 1 [lindex $cur 1] [lindex $cur 0]]; set B}
    }
    unit_order_read {(f) U1 and U2 swapped where ipath reads the group currents (samples.tcl columns)} {
        ipath.tcl {lappend ucas \[dict get \$v ucas\] \[dict get \$v0 ucas\]} {set cur [lreplace $cur 0 1 [lindex $cur 1] [lindex $cur 0]]; lappend ucas [dict get $v ucas] [dict get $v0 ucas]}
    }
    bit_order_read {(f) bits 0 and 1 swapped where ipath reads the group currents (samples.tcl columns; the checked codes 7, 8 hold bits 0 and 1 together: only the array's mc sees it)} {
        ipath.tcl {lappend ucas \[dict get \$v ucas\] \[dict get \$v0 ucas\]} {set cur [lreplace $cur 15 16 [lindex $cur 16] [lindex $cur 15]]; lappend ucas [dict get $v ucas] [dict get $v0 ucas]}
    }
    sigma_eps_x2 {(e) factor 2 on sigma_eps (the divider's own mc sees it too)} {
        ipath.tcl {sigma_eps \$se} {sigma_eps [expr {2.0 * $se}]}
    }
    bit_order_assembly {(f) bits 0 and 1 swapped in ipath's assembly (a binary unit on the wrong code)} {
        ipath.tcl {set U \[lrange \$cur 0 14\]; set B \[lrange \$cur 15 18\]} {set U [lrange $cur 0 14]; set B [lreplace [lrange $cur 15 18] 0 1 [lindex $cur 16] [lindex $cur 15]]}
    }
}
# Mutations of the cross terms (the shared AGND wiring): only the R+C netlist has them
# (x = 6.4e-5 on the extraction measured; the schematic's |x| < 1e-10 leaves nothing to
# catch), so these run on rc alone.
set rc_mutations {
    xtalk_dropped {(g) the cross terms left out of the assembly (the specification's r_P, r_N alone; samples.tcl intact)} {
        ipath.tcl {lassign \[assemble \$cur \$rP \$rN \$xPN \$xNP\] P N} {lassign [assemble $cur $rP $rN 0.0 0.0] P N}
    }
    xtalk_dropped_read {(g) the cross terms recorded as 0 (samples.tcl columns x_PN, x_NP)} {
        ipath.tcl {dict set got \$k \[list \$s \$cur \$rP \$rN \$xPN \$xNP\]} {dict set got $k [list $s $cur $rP $rN 0.0 0.0]}
    }
}
foreach {name what muts} [concat $mutations $rc_mutations] {
    if {[catch {mut::copy_benches ipath_$name $muts} bd]} { check mut_ipath_$name 0 $bd; continue }
    foreach kind $ok_kinds {
        if {$name in [lmap {n w m} $rc_mutations {set n}] && $kind ne "rc"} continue
        set tag mut_ipath_${name}_$kind
        if {[catch {pair_of $bd $ctl $kind [file join $out $name]} pr]} {
            check $tag 0 "$what: the re-reduction failed: [string range $pr 0 300]"
            continue
        }
        lassign $pr m c
        set f [mut::failing [agree_all $m $c [dict get $others $kind usrc_array] [dict get $others $kind idiv]]]
        if {[llength $f]} { puts "  $name ($kind) caught by: $f" }
        check $tag {[llength $f] > 0} "$what: the agreement accepts the mutated ipath"
    }
}

# ---------------------------------------------------------------- repeatability
# sample K alone (its own ngspice process, `setseed seed_base+K; reset`) gives the same
# currents and ratios, byte for byte, as in the flow's run of all samples: K = ipath's
# worst (at the worst condition: the result's detail) and 1, at that condition
foreach kind $ok_kinds {
    set sd [mut::simdir ipath $kind $mode]
    set flow [hovrat::read_result [file join $sd result.tcl]]
    set label [dict get $flow detail detail_condition]
    set lines [split [string trim [readf [dict get $flow detail samples_file]]] \n]
    check mut_ipath_samples_differ_$kind {[lrange [lindex $lines 0] 2 end] ne [lrange [lindex $lines 1] 2 end]} \
        "samples 0 and 1 have the same currents (the seed is not used)"
    # the divider's draw changes from sample to sample too (its ratios are not the array's)
    check mut_ipath_ratios_differ_$kind {[lrange [lindex $lines 0] 21 22] ne [lrange [lindex $lines 1] 21 22]} \
        "samples 0 and 1 have the same ratios (the divider is not drawn)"
    foreach K [lsort -unique -integer [list 1 [dict get $flow detail worst_sample]]] {
        set d [file join $out repeat ipath-$kind-k$K]
        lassign [mut::sim ipath $kind $mode -sample $K -out $d -mc $label] rc msg
        if {$rc != 0} { check mut_ipath_repeat_${kind}_k$K 0 "exit $rc: [string range $msg 0 300]"; continue }
        set ra [hovrat::read_result [file join $d result.tcl]]
        set d [file join [file dirname $d] $label [file tail $d]]
        check mut_ipath_repeat_netlists_${kind}_k$K {[dict get $ra detail netlist_sums] eq [dict get $flow detail netlist_sums]} \
            "sample $K alone ran the netlists {[dict get $ra detail netlist_sums]}, the flow's run {[dict get $flow detail netlist_sums]}: a netlist was re-made since (re-run the flow)"
        set alone [string trim [readf [file join $d samples.tcl]]]
        check mut_ipath_repeat_${kind}_k$K {$alone eq [lindex $lines $K]} \
            "sample $K alone '$alone', in the full run '[lindex $lines $K]'"
    }
}

done
