# agree_rout_mc.tcl: bench rout against rout_check, bench mc against mc_check.
#   agree::rout rout rout_check   -> list of {name ok why}
#   agree::mc   mc mc_check       -> list of {name ok why}
# Used by tests/test_benches.tcl on the flow's results and by the mutation proofs
# (tests/test_mut_rout_mc.tcl). Every tolerance is stated with the measurement behind it.
source [file join [file dirname [info script]] agree_lib.tcl]
namespace eval agree {
    # AC against DC central difference of the output resistance (measured: 0.2 %)
    variable rout_tol 0.10
    # paired Monte Carlo: the same draws measured by another route (S2, transimpedance
    # outputs) agree to 2e-6 (schematic) and 4e-7 (rc) relative in sigma_pair (ci, 40
    # samples); 1 % leaves four orders of margin and catches sqrt 2 and a 17 % error
    variable pair_tol 0.01
    # per sample: the same draw gives the same pair value within 1 % of sigma_pair
    variable draw_tol 0.01
    # Pelgrom prediction: half-width in ln(sigma / prediction) of z / sqrt(2 (n - 1))
    # (the sample sigma's own scatter, z = 2) plus the model's error (5 %)
    variable pelgrom_z 2.0
    variable pelgrom_model 0.05
}

proc agree::table_rows {res} {
    set cols [dict get $res detail columns]
    set out {}
    foreach row [dict get $res detail table] {
        set d {}
        foreach c $cols x $row { dict set d $c $x }
        lappend out $d
    }
    return $out
}

proc agree::rout {rout chk} {
    variable rout_tol
    set out {}
    # output resistance: DC central difference against AC small signal
    set a [fig $rout rout_min]; set b [fig $chk rout_min]
    set m [expr {max(abs($a), abs($b))}]
    lappend out [list agree_rout_min [expr {$m == 0 || abs($a - $b) / $m <= $rout_tol}] \
        "rout $a, rout_check (AC) $b (limit [expr {100 * $rout_tol}] %)"]

    # compliance: within half of bench rout's sweep step, value, location and condition
    lassign [dict get $rout detail sweep] - - step
    set tol [expr {$step / 2.0}]
    set a [fig $rout comp_max]; set b [fig $chk comp_max]
    lappend out [list agree_comp_max [expr {abs($a - $b) <= $tol}] \
        "rout comp_max $a V, rout_check (bisection) $b V, differ by [format %.3g [expr {abs($a - $b)}]] V (limit $tol V, half rout's step)"]
    set wa [dict get $rout where comp_max]; set wb [dict get $chk where comp_max]
    lappend out [list agree_comp_where [samecond $wa $wb] "rout at {$wa}, rout_check at {$wb}"]
    # every condition: each of rout_check's conditions has rout's value within tol
    set ra [table_rows $rout]
    set worst 0.0; set at ""; set missing {}; set bad 0
    foreach rb [table_rows $chk] {
        set hit ""
        foreach r $ra { if {[samecond $r $rb]} { set hit $r; break } }
        if {$hit eq ""} {
            lappend missing "[dict get $rb corner] [dict get $rb temp] [dict get $rb vdd]"
            continue
        }
        set d [expr {abs([dict get $hit comp] - [dict get $rb comp])}]
        if {$d > $tol} { incr bad }
        if {$d > $worst} {
            set worst $d
            set at "[dict get $rb corner] [dict get $rb temp] C [dict get $rb vdd] V: rout [dict get $hit comp], rout_check [dict get $rb comp]"
        }
    }
    set n [llength [dict get $chk detail table]]
    lappend out [list agree_comp_each \
        [expr {$bad == 0 && ![llength $missing] && $n > 0 && [llength $ra] == $n}] \
        "$bad of $n conditions differ by more than $tol V; largest [format %.3g $worst] V at $at; conditions rout did not run: {$missing}; rout ran [llength $ra], rout_check $n"]
    return $out
}

# Pair values (I_A - I_B)/mean of bench mc's samples file: dict k -> pair.
proc agree::mc_pairs {file} {
    set out {}
    set fh [open $file]; set t [read $fh]; close $fh
    foreach line [split [string trim $t] \n] {
        lassign $line k ia ib
        dict set out $k [expr {($ia - $ib) / (($ia + $ib) / 2.0)}]
    }
    return $out
}

proc agree::mc {mc chk} {
    variable pair_tol; variable draw_tol; variable pelgrom_z; variable pelgrom_model
    set out {}
    set s [fig $mc sigma_pair]
    # (a) paired: the same samples by mc_check's own route
    set c [fig $chk sigma_pair]
    set cm [dict get $mc conditions]; set cc [dict get $chk conditions]
    set same [expr {[dict get $cm seed_base] eq [dict get $cc seed_base] \
        && [dict get $cm samples] == [dict get $cc samples]}]
    lappend out [list agree_sigma_pair [expr {$same && abs($s / $c - 1.0) <= $pair_tol}] \
        "mc sigma_pair $s, mc_check (same seeds, S2 and transimpedance route) $c, ratio [format %.6f [expr {$s / $c}]] (limit 1 +- $pair_tol); seeds mc [dict get $cm seed_base]+0..[expr {[dict get $cm samples] - 1}], mc_check [dict get $cc seed_base]+0..[expr {[dict get $cc samples] - 1}]"]
    # the two routes drew the same mismatch: sample by sample
    set why ""
    set ok 0
    if {[catch {
        set pm [agree::mc_pairs [dict get $mc detail samples_file]]
        set pc {}
        set fh [open [dict get $chk detail pairs_file]]; set t [read $fh]; close $fh
        foreach line [split [string trim $t] \n] { lassign $line k - p; dict set pc $k $p }
        set worst 0.0; set at ""
        foreach k [dict keys $pc] {
            if {![dict exists $pm $k]} { error "sample $k not in mc's samples" }
            set d [expr {abs([dict get $pm $k] - [dict get $pc $k])}]
            if {$d > $worst} { set worst $d; set at $k }
        }
        set ok [expr {[dict size $pm] == [dict size $pc] && $worst <= $draw_tol * $c}]
        set why "[dict size $pm] / [dict size $pc] samples; largest per-sample difference [format %.3g $worst] at sample $at (limit [expr {$draw_tol * $c}], $draw_tol sigma)"
    } msg]} { set ok 0; set why $msg }
    lappend out [list agree_mc_same_draws $ok $why]
    # (b) Pelgrom prediction, window from the sample count
    set p [fig $chk sigma_pair_pred]
    set n [dict get $cm samples]
    set h [expr {$pelgrom_z / sqrt(2.0 * ($n - 1)) + $pelgrom_model}]
    set r [expr {$s / $p}]
    lappend out [list agree_sigma_pair_pelgrom [expr {abs(log($r)) <= $h}] \
        "mc sigma_pair $s, Pelgrom prediction $p (ratio [format %.3f $r], limits [format %.3f [expr {exp(-$h)}]]..[format %.3f [expr {exp($h)}]] for $n samples)"]
    return $out
}
