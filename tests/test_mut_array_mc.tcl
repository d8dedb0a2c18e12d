# cells: usrc_array
# test_mut_array_mc.tcl: mutation proofs for bench mc of usrc_array against its check
# mc_check (tests/agree_array_mc.tcl), and the repeatability of a Monte Carlo sample.
#
#   tclsh tests/test_mut_array_mc.tcl ?-mode ci|full?
#
# Needs the flow's own runs of mc and mc_check (build/usrc_array/sim/<mode>/mc-<netlist>/
# and mc_check-<netlist>/, made by flow/sim.tcl or make) on the schematic, and on the rc
# netlist once the cell has one (build/usrc_array/extract/usrc_array.rc.spice).
# Each mutation is a copy of the benches with one change in mc.tcl (tests/mutlib.tcl).
# Bench mc's ngspice runs are reduced again by the mutated copy into a folder of this
# test, then mc_check's own runs are reduced again by the unmutated benches into the
# sibling folder, so the check compares against the mutated mc (mc_check reads mc from
# the sibling mc-<netlist> of its output folder): nothing is simulated again. An
# unmutated copy (control) must reproduce the flow's figures and agree everywhere, else
# the proofs prove nothing. Repeatability: sample K of mc re-run alone (a simulation of
# one sample each) gives byte-identical currents to its line in the flow's samples.tcl.
# Prints `PASS name` / `FAIL name: why`.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
source [file join [file dirname [info script]] mutlib.tcl]
source [file join [file dirname [info script]] agree_array_mc.tcl]
source [file join [file dirname [info script]] consist.tcl]

set mut::cell usrc_array
set mode [mut::mode $argv test_mut_array_mc.tcl]
set out [file join [hovrat::build_dir] tests mut_array_mc]
set want [hovrat::spec_conditions $mode]

set kinds schematic
if {[file exists [file join [hovrat::build_dir] usrc_array extract usrc_array.rc.spice]]} {
    lappend kinds rc
} else {
    puts "  (usrc_array has no R+C netlist yet: the proofs run on the schematic only)"
}

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# mc reduced by the benches of bd, then mc_check by the unmutated benches of ctl, both
# from the flow's runs, into dir/mc-<kind> and dir/mc_check-<kind>: {mc chk}.
proc pair_of {bd ctl kind dir} {
    global mode
    set m [mut::rereduce mc $kind $mode $bd [mut::simdir mc $kind $mode] [file join $dir mc-$kind]]
    set c [mut::rereduce mc_check $kind $mode $ctl [mut::simdir mc_check $kind $mode] [file join $dir mc_check-$kind]]
    return [list $m $c]
}

# ---------------------------------------------------------------- control
set ctl [mut::copy_benches array_mc_control {}]
set ok_kinds {}
foreach kind $kinds {
    set missing 0
    foreach b {mc mc_check} {
        set sd [mut::simdir $b $kind $mode]
        if {![file isdirectory [file join $sd run]]} {
            check mut_array_flow_runs_$b-$kind 0 "no flow runs in $sd (run flow/sim.tcl usrc_array $b $kind $mode)"
            set missing 1
        }
    }
    if {$missing} continue
    if {[catch {pair_of $ctl $ctl $kind [file join $out control]} pr]} {
        check mut_array_control_$kind 0 $pr
        continue
    }
    lassign $pr m c
    foreach b {mc mc_check} res [list $m $c] {
        set flow [hovrat::read_result [file join [mut::simdir $b $kind $mode] result.tcl]]
        if {$b eq "mc"} {
            set same [expr {[dict get $flow figures] eq [dict get $res figures]}]
        } else {
            # the check's figures hold differences of order 1e-8 LSB: equal to the flow's
            # within 1e-6 (the re-reduction reads the same logs and files)
            set same 1
            dict for {f v} [dict get $flow figures] {
                if {![dict exists $res figures $f] || abs([dict get $res figures $f] - $v) > 1e-6} { set same 0 }
            }
        }
        check mut_array_control_same_$b-$kind {$same} \
            "re-reduced {[dict get $res figures]}, the flow's {[dict get $flow figures]}: re-run flow/sim.tcl usrc_array $b $kind $mode"
        set bad [consist::result $b $res $want [hovrat::cell usrc_array]]
        check mut_array_control_consist_$b-$kind {[llength $bad] == 0} [join $bad {; }]
    }
    set f [mut::failing [agree::each agree::array_mc $m $c]]
    check mut_array_control_agree_$kind {[llength $f] == 0} "the unmutated re-reduction disagrees: $f"
    if {![llength $f]} { lappend ok_kinds $kind }
}

# ---------------------------------------------------------------- mutation proofs
# name what {file regexp replacement ...}: mc re-reduced by the mutated copy must get
# through (no error of its own) and agree::array_mc must then report a failure.
set mutations {
    unit_order_assembly {(a) U1 and U2 swapped in mc's 256-code assembly (samples.tcl intact)} {
        mc.tcl {foreach g \$gs i \$cur \{ dict set cd \$g \[expr \{\$i / \$iunit\}\] \}} {foreach g [lreplace $gs 0 1 U2 U1] i $cur { dict set cd $g [expr {$i / $iunit}] }}
    }
    unit_order_read {(a) U1 and U2 swapped where mc reads the group currents (samples.tcl columns)} {
        mc.tcl {lappend ucas \[dict get \$v ucas\]} {set cur [lreplace $cur 0 1 [lindex $cur 1] [lindex $cur 0]]; lappend ucas [dict get $v ucas]}
    }
    output_side {(b) mc reads the OUTN side (switches and pins) for OUTP} {
        mc.tcl {variable side \{sw ip unary iop bits idp\}} {variable side {sw in unary ion bits idn}}
    }
    min_dnl_for_max {(c) mc reports min |DNL| over the codes as each sample's max} {
        mc.tcl {set md \[usrc_array::maxabs \$dnl\]} {set md [tcl::mathfunc::min {*}[lmap x $dnl {expr {abs($x)}}]]}
    }
    best_for_worst {(c) mc reports its best sample (smallest max |INL|) as the worst} {
        mc.tcl {if \{\$mi > \$wv\} \{ set worst \$k; set wv \$mi; set wvec \[list \$seed \$dnl \$inl\] \}} {if {$wv < 0 || $mi < $wv} { set worst $k; set wv $mi; set wvec [list $seed $dnl $inl] }}
    }
    unit_sigma_as_pair {sqrt 2: mc reports sigma_unit as sigma_pair} {
        mc.tcl {sigma_pair \$sp mean_pair} {sigma_pair $su mean_pair}
    }
    inl_m3s_x2 {factor 2 on inl_m3s} {
        mc.tcl {inl_m3s \[expr \{\$mi \+ 3\.0 \* \$si\}\]} {inl_m3s [expr {2.0 * ($mi + 3.0 * $si)}]}
    }
}
foreach {name what muts} $mutations {
    if {[catch {mut::copy_benches array_mc_$name $muts} bd]} { check mut_array_$name 0 $bd; continue }
    foreach kind $ok_kinds {
        set tag mut_array_${name}_$kind
        if {[catch {pair_of $bd $ctl $kind [file join $out $name]} pr]} {
            check $tag 0 "$what: the re-reduction failed: [string range $pr 0 300]"
            continue
        }
        lassign $pr m c
        set f [mut::failing [agree::each agree::array_mc $m $c]]
        if {[llength $f]} { puts "  $name ($kind) caught by: $f" }
        check $tag {[llength $f] > 0} "$what: the agreement accepts the mutated mc"
    }
}

# ---------------------------------------------------------------- repeatability
# sample K alone (its own ngspice process, `setseed seed_base+K; reset`) gives the same
# currents, byte for byte, as in the flow's run of all samples: K = mc's worst (at the
# worst condition) and 1, at the worst condition's (the result's detail)
foreach kind $ok_kinds {
    set sd [mut::simdir mc $kind $mode]
    set flow [hovrat::read_result [file join $sd result.tcl]]
    set label [dict get $flow detail detail_condition]
    set lines [split [string trim [readf [dict get $flow detail samples_file]]] \n]
    check mut_array_samples_differ_$kind {[lrange [lindex $lines 0] 2 end] ne [lrange [lindex $lines 1] 2 end]} \
        "samples 0 and 1 have the same currents (the seed is not used)"
    foreach K [lsort -unique -integer [list 1 [dict get $flow detail worst_sample]]] {
        set d [file join $out repeat mc-$kind-k$K]
        lassign [mut::sim mc $kind $mode -sample $K -out $d -mc $label] rc msg
        if {$rc != 0} { check mut_array_repeat_${kind}_k$K 0 "exit $rc: [string range $msg 0 300]"; continue }
        set alone [string trim [readf [file join [file dirname $d] $label [file tail $d] samples.tcl]]]
        check mut_array_repeat_${kind}_k$K {$alone eq [lindex $lines $K]} \
            "sample $K alone at $label '$alone', in the full run '[lindex $lines $K]'"
    }
}

done
