# Check mc_check: the pair mismatch of bench mc by two routes of its own.
#
# (a) Paired Monte Carlo (figure sigma_pair): the same samples as bench mc (the spec's
#     seed_base and samples; sample k `setseed seed_base+k; reset`, kit devices in the same
#     parse order, so every sample draws the same mismatch), measured another way: switch
#     state S2 instead of S1 (unit A through its OUTN switch, B through its OUTP switch),
#     each output held at v_sum by an ideal transimpedance stage and the unit currents read
#     as voltages across the feedback resistors (bench mc: currents of the voltage sources
#     holding OUTP and OUTN in S1); samples interleaved over the processes (bench mc:
#     contiguous chunks); sigma_pair = sample standard deviation of (u_A - u_B)/mean(u_A,
#     u_B) by this file's own code. Deck mc_check_pair.sp with mc_check_sample.sp per sample;
#     writes pairs.tcl (one line "k seed pair") beside result.tcl.
# (b) Pelgrom prediction (figure sigma_pair_pred) from simulated gm/Id:
#        sigma_half^2 = (gm/Id sigma_VT)^2 + sigma_beta^2 + (sigma_W/W)^2 + (sigma_L/L)^2
#        sigma_pair   = sqrt(2) sigma_half / sqrt(n_h)      (n_h halves per unit)
#     with sigma_VT = A_VT / sqrt(m W L), sigma_beta = A_beta / sqrt(m W L) and sigma_W,
#     sigma_L read by this file's own parser from the kit: the mismatch section that the
#     paired decks ran (cornerMOShv.lib), the files it includes, the sg13_hv_nmos
#     subcircuit's agauss() lines (which coefficient, which area scaling) and the .param
#     values; W, L, m of the mirror devices (gate on UMIRR) from the netlist the decks ran;
#     n_h from the device count and the simulated currents. Nothing comes from the sizing
#     script. gm/Id by finite difference of the reference current (works on any netlist
#     with the cell's pins); on the schematic also the devices' own gm/ids (detail only).
#     Deck mc_check.sp (mos_<mc_corner>, no mismatch).
# Conditions read back from what ran: model sections, sensor temperature and supply of every
# record, seeds (setseed lines of the decks), sample count, v_sum (the decks' summing-node
# sources).

namespace eval hbench::mc_check {
    variable drel 0.01
    variable halves {xma1 xma2 xmb1 xmb2}
    variable rf 100e3
    variable gain 1e6
}

proc hbench::mc_check::has_devices {ctx} {
    variable halves
    set text [hsim::readfile [dict get $ctx netlist]]
    foreach h $halves {
        if {![regexp -nocase -line "^\\s*$h\\s" $text]} { return 0 }
    }
    return 1
}

proc hbench::mc_check::jobs {ctx} {
    variable drel; variable halves; variable rf; variable gain
    set c [dict get $ctx cond]
    set iref [dict get $c i_ref]
    # (b) gm/Id at the Monte Carlo condition, no mismatch
    set dev {}
    if {[has_devices $ctx]} {
        foreach h $halves {
            append dev "let gm_$h = @n.x1.$h.nsg13_hv_nmos\[gm\]\n"
            append dev "let id_$h = @n.x1.$h.nsg13_hv_nmos\[ids\]\n"
            append dev "echo \"@ dev $h\"\nprint gm_$h id_$h its vdd\n"
        }
    }
    set map [dict create DREL $drel DEVPRINT $dev MCCORNER [dict get $c mc_corner] \
        MCTEMP [dict get $c mc_temp] MCSUPPLY [dict get $c mc_supply] \
        VDD0 [dict get $c mc_supply] \
        IREF_LO [format %.9g [expr {$iref * (1 - $drel)}]] \
        IREF_HI [format %.9g [expr {$iref * (1 + $drel)}]]]
    set jobs [list [dict create name gm deck [hsim::deck $ctx mc_check.sp $map]]]
    # (a) the paired samples, interleaved over the processes
    set n [dict get $c samples]
    if {$n < 2} { error "mc_check: samples must be at least 2 for a standard deviation, got $n" }
    set base [dict get $c seed_base]
    set nch [expr {min([dict get $ctx maxjobs], $n)}]
    set tpl [hsim::readfile [file join [hsim::benchdir] mc_check_sample.sp]]
    set vout0 [format %.6g [expr {[dict get $c v_sum] + $rf * $iref / 2.0}]]
    for {set j 0} {$j < $nch} {incr j} {
        set body {}
        for {set k $j} {$k < $n} {incr k $nch} {
            append body [string map [list "{{K}}" $k "{{SEED}}" [expr {$base + $k}]] $tpl]
        }
        set name [format "pair%dof%d" $j $nch]
        lappend jobs [dict create name $name deck [hsim::deck $ctx mc_check_pair.sp \
            [dict create CHUNK $name SAMPLES $body SEED_BASE $base RF $rf GAIN $gain VOUT0 $vout0 \
                MCCORNER [dict get $c mc_corner] MCTEMP [dict get $c mc_temp] \
                MCSUPPLY [dict get $c mc_supply] VDD0 [dict get $c mc_supply]]]]
    }
    return $jobs
}

# ---------------------------------------------------------------- own readers

# A SPICE number with an optional scale suffix (f p n u m k meg g t), else "".
proc hbench::mc_check::spicenum {s} {
    set s [string tolower [string trim $s "'\" "]]
    if {[string is double -strict $s]} { return [expr {double($s)}] }
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])[a-z]*$} $s -> x u]} {
        set f [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $u]
        return [expr {$x * $f}]
    }
    return ""
}

# Logical lines (continuations joined) of a SPICE file: list of {lineno text}.
proc hbench::mc_check::spice_lines {f} {
    set out {}
    set n 0
    foreach line [split [hsim::readfile $f] \n] {
        incr n
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $out]} {
            lset out end 1 "[lindex $out end 1] $rest"
        } else {
            lappend out [list $n $line]
        }
    }
    return $out
}

# The first `.lib <file> <section>` and `.include <file>` of a deck that ran.
proc hbench::mc_check::deck_files {run} {
    set f [file join [dict get $run dir] deck.sp]
    set lib ""; set sec ""; set inc ""
    foreach line [split [hsim::readfile $f] \n] {
        if {$lib eq "" && [regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> lib sec]} continue
        if {$inc eq "" && [regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> inc]} continue
    }
    if {$lib eq "" || $inc eq ""} { error "$f: no .lib or no .include line in the deck that ran" }
    return [list [string trim $lib {"'}] [string tolower $sec] [string trim $inc {"'}]]
}

# The hv nmos mismatch coefficients of a section of the kit's corner library, read from
# the kit's own text: dict {A_VT A_beta sigma_W sigma_L files}. The sg13_hv_nmos
# subcircuit must draw delvto = agauss(0, A_VT/sqrt(m*l*w*1e12), 1), factuo = agauss(1,
# A_beta/sqrt(m*l*w*1e12), 1), w = agauss(w, sigma_W, 1), l = agauss(l, sigma_L, 1) (one
# sigma: the third argument evaluates to 1 with mm_ok=1); any other form is an error
# naming the file and line.
proc hbench::mc_check::kit_mismatch {libfile section} {
    if {![file readable $libfile]} { error "nokit: $libfile not readable (is \$PDK_ROOT/ihp-sg13g2 the IHP SG13G2 kit?)" }
    set dir [file dirname $libfile]
    set in 0; set incs {}; set found 0
    foreach l [spice_lines $libfile] {
        lassign $l n text
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $text -> s]} {
            set in [string equal -nocase $s $section]
            if {$in} { set found $n }
        } elseif {[regexp -nocase {^\s*\.endl} $text]} {
            set in 0
        } elseif {$in && [regexp -nocase {^\s*\.include\s+(\S+)} $text -> f]} {
            lappend incs [file join $dir [string trim $f {"'}]]
        }
    }
    if {!$found} { error "$libfile: no section $section" }
    if {![llength $incs]} { error "$libfile:$found: section $section includes no file" }
    set params {}
    set draws {}
    foreach f $incs {
        if {![file readable $f]} { error "$libfile: section $section includes $f, not readable" }
        set insub 0
        foreach l [spice_lines $f] {
            lassign $l n text
            if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $text -> k v]} {
                set x [spicenum $v]
                if {$x ne ""} { dict set params [string tolower $k] [list $x "$f:$n"] }
            }
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> s]} {
                set insub [string equal -nocase $s sg13_hv_nmos]
            } elseif {[regexp -nocase {^\s*\.ends} $text]} {
                set insub 0
            } elseif {$insub} {
                foreach {- p nom sd sig} [regexp -all -inline -nocase \
                        {\m(w|l|delvto|factuo)\s*=\s*'agauss\(([^,]+),([^,]+),\s*(\([^()]*\)|[^,()']+)\s*\)'} $text] {
                    set p [string tolower $p]
                    set nom [string trim $nom]; set sd [string trim $sd]
                    set sig [string map {" " ""} $sig]
                    if {$sig ni {1 (mm_ok!=1?0:1)}} { error "$f:$n: $p agauss with sigma divisor '$sig' (expected 1)" }
                    switch -- $p {
                        delvto - factuo {
                            if {![regexp -nocase {^(\w+)\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)$} $sd -> name]} {
                                error "$f:$n: $p spread '$sd' is not <coefficient>/sqrt(m*l*w*1e12)"
                            }
                            set want [expr {$p eq "delvto" ? 0 : 1}]
                            if {[spicenum $nom] != $want} { error "$f:$n: $p agauss nominal '$nom', expected $want" }
                        }
                        w - l {
                            if {![regexp {^(\w+)$} $sd -> name] || [string tolower $nom] ne $p} {
                                error "$f:$n: $p agauss '$nom, $sd' is not ($p, <coefficient>)"
                            }
                        }
                    }
                    set name [string tolower $name]
                    if {[dict exists $draws $p] && [lindex [dict get $draws $p] 0] ne $name} {
                        error "$f:$n: $p draws with $name, elsewhere with [lindex [dict get $draws $p] 0]"
                    }
                    dict set draws $p [list $name "$f:$n"]
                }
            }
        }
    }
    set out [dict create files $incs]
    foreach {p key} {delvto A_VT factuo A_beta w sigma_W l sigma_L} {
        if {![dict exists $draws $p]} { error "$libfile section $section: the sg13_hv_nmos subcircuit draws no $p (files $incs)" }
        lassign [dict get $draws $p] name at
        if {![dict exists $params $name]} { error "$at: $p draws with $name, which no .param of section $section sets" }
        dict set out $key [lindex [dict get $params $name] 0]
        dict set out ${key}_from [lindex [dict get $params $name] 1]
    }
    return $out
}

# The hv nmos devices of the usrc_mini subcircuit of a netlist whose gate is net gate:
# list of {name w l m} (SI), gate net compared without an extraction suffix (.t<n>).
proc hbench::mc_check::gate_devices {netlist gate} {
    set in 0; set devs {}
    foreach l [spice_lines $netlist] {
        lassign $l n text
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> s]} { set in [string equal -nocase $s usrc_mini]; continue }
        if {[regexp -nocase {^\s*\.ends} $text]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^\s*x} $text]} continue
        set toks [regexp -all -inline {\S+} $text]
        set mi [lsearch -nocase $toks sg13_hv_nmos]
        if {$mi != 5} continue
        set g [string tolower [regsub {\.t\d+$} [lindex $toks 2] ""]]
        if {$g ne [string tolower $gate]} continue
        set p [dict create m 1.0]
        foreach t [lrange $toks 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set p [string tolower $k] [spicenum $v] }
        }
        foreach k {w l m} {
            if {![dict exists $p $k] || [dict get $p $k] eq ""} { error "$netlist:$n: device [lindex $toks 0] has no numeric $k" }
        }
        lappend devs [list [lindex $toks 0] [dict get $p w] [dict get $p l] [dict get $p m]]
    }
    if {![llength $devs]} { error "$netlist: no sg13_hv_nmos with its gate on $gate in subcircuit usrc_mini" }
    return $devs
}

# The seed each sample of a deck that ran was drawn with (its setseed line before the
# sample's echo): dict k -> seed.
proc hbench::mc_check::seeds_ran {run} {
    set f [file join [dict get $run dir] deck.sp]
    set out {}; set s ""; set n 0
    foreach line [split [hsim::readfile $f] \n] {
        incr n
        if {[regexp {^\s*setseed\s+(\d+)\s*$} $line -> s]} continue
        if {[regexp {^\s*echo\s+"@ pair (\d+)} $line -> k]} {
            if {$s eq ""} { error "$f:$n: paired sample $k without a setseed before it" }
            dict set out $k $s
            set s ""
        }
    }
    return $out
}

# ---------------------------------------------------------------- reduction

proc hbench::mc_check::reduce {ctx runs} {
    variable halves
    set ranacc {}
    # (b) gm/Id at the Monte Carlo condition
    set run [dict get $runs gm]
    hsim::rec $run end {}
    set nom [hsim::rec $run nom {ia ib vg its vdd}]
    set lo [hsim::rec $run lo {ia ib vg its vdd}]
    set hi [hsim::rec $run hi {ia ib vg its vdd}]
    set wgm [hsim::ran ranacc $run $nom nom]
    foreach {tag r} [list lo $lo hi $hi] {
        if {[hsim::ran ranacc $run $r $tag] ne $wgm} { error "[dict get $run log]: record $tag ran at another condition than nom" }
    }
    set dvg [expr {[dict get $hi vg] - [dict get $lo vg]}]
    if {$dvg <= 0} { error "[dict get $run log]: V(UMIRR) does not rise with I_REF" }
    set gmid_a [expr {(log([dict get $hi ia]) - log([dict get $lo ia])) / $dvg}]
    set gmid_b [expr {(log([dict get $hi ib]) - log([dict get $lo ib])) / $dvg}]
    set gmid [expr {($gmid_a + $gmid_b) / 2.0}]
    set dev {}
    if {[has_devices $ctx]} {
        foreach h $halves {
            set v [hsim::rec $run "dev $h" [list gm_$h id_$h its vdd]]
            hsim::ran ranacc $run $v "dev $h"
            dict set dev $h [expr {[dict get $v gm_$h] / [dict get $v id_$h]}]
        }
    }
    set vsum [hsim::deck_value $run VOUTN]
    set iref [hsim::deck_value $run IREF]

    # (a) the paired samples
    set got {}
    set bases {}
    set wpair ""
    set lib ""
    dict for {name prun} $runs {
        if {$name eq "gm"} continue
        hsim::rec $prun end {}
        lassign [deck_files $prun] plib psec pnet
        if {$lib eq ""} { set lib $plib; set sec $psec; set net $pnet }
        if {[hsim::deck_value $prun VSUMR] != $vsum} {
            error "[dict get $prun dir]/deck.sp: VSUMR [hsim::deck_value $prun VSUMR], the gm deck's VOUTN $vsum"
        }
        set seeds [seeds_ran $prun]
        foreach r [dict get $prun records] {
            if {[lindex [lindex $r 0] 0] ne "pair"} continue
            lassign [lindex $r 0] - k seed
            set v [hsim::rec $prun [lindex $r 0] {ua ub vsa vsb its vdd}]
            set w [hsim::ran ranacc $prun $v "pair $k"]
            if {$wpair eq ""} { set wpair $w } elseif {$w ne $wpair} {
                error "[dict get $prun log]: paired sample $k ran at {$w}, others at {$wpair}"
            }
            foreach s {vsa vsb} {
                if {abs([dict get $v $s] - $vsum) > 1e-5} {
                    error "[dict get $prun log]: paired sample $k: summing node $s at [dict get $v $s] V, not v_sum $vsum V"
                }
            }
            if {![dict exists $seeds $k] || [dict get $seeds $k] != $seed} {
                error "[dict get $prun dir]/deck.sp: paired sample $k echoes seed $seed, the deck's setseed differs"
            }
            if {[dict exists $got $k]} { error "mc_check: paired sample $k twice in the logs" }
            dict set bases [expr {$seed - $k}] 1
            dict set got $k [list $seed [dict get $v ua] [dict get $v ub]]
        }
    }
    set n [dict size $got]
    if {$n != [dict get $ctx cond samples]} { error "mc_check: the logs hold $n paired samples, the run asked for [dict get $ctx cond samples]" }
    if {[dict size $bases] != 1} { error "mc_check: the paired samples ran with seed bases {[dict keys $bases]}" }
    set base [lindex [dict keys $bases] 0]
    set pairs {}; set lines {}
    foreach k [lsort -integer [dict keys $got]] {
        lassign [dict get $got $k] seed ua ub
        if {!($ua > 0 && $ub > 0)} { error "mc_check: paired sample $k: non-positive unit signal ($ua, $ub V)" }
        set p [expr {2.0 * ($ua - $ub) / ($ua + $ub)}]
        lappend pairs $p
        lappend lines [format "%d %d %.12e" $k $seed $p]
    }
    set pfile [file join [dict get $ctx out] pairs.tcl]
    hovrat::write_file $pfile "[join $lines \n]\n"
    lassign [hsim::mean_sd $pairs] pmean psd

    # (b) the Pelgrom prediction: kit coefficients of the section the paired decks ran,
    # mirror devices of the netlist they ran
    set kit [kit_mismatch $lib $sec]
    set devs [gate_devices $net umirr]
    lassign [lindex $devs 0] - w l m
    foreach d $devs {
        lassign $d dn dw dl dm
        if {abs($dw - $w) > 1e-12 || abs($dl - $l) > 1e-12 || $dm != $m} {
            error "$net: mirror device $dn is $dw x $dl m=$dm, [lindex $devs 0 0] $w x $l m=$m (the prediction assumes equal halves)"
        }
    }
    set ia [dict get $nom ia]; set ib [dict get $nom ib]
    set nhx [expr {[llength $devs] * $ia / ($iref + $ia + $ib)}]
    set nh [expr {round($nhx)}]
    if {$nh < 1 || abs($nhx - $nh) > 0.05} {
        error "$net: [llength $devs] mirror devices at I_REF $iref, I_A $ia, I_B $ib give [format %.3f $nhx] devices per unit, not a whole number"
    }
    set area [expr {$m * $w * $l * 1e12}]
    set svt [expr {[dict get $kit A_VT] / sqrt($area)}]
    set sbeta [expr {[dict get $kit A_beta] / sqrt($area)}]
    set sw [expr {[dict get $kit sigma_W] / $w}]
    set sl [expr {[dict get $kit sigma_L] / $l}]
    set shalf [expr {sqrt(($gmid * $svt) ** 2 + $sbeta ** 2 + $sw ** 2 + $sl ** 2)}]
    set pred [expr {sqrt(2.0) * $shalf / sqrt($nh)}]

    set conditions [hsim::ran_conditions $ranacc $base $n]
    dict set conditions v_sum $vsum
    set wp [dict merge $wpair [dict create state S2 section $sec]]
    set wg [dict merge $wgm {state S1}]
    return [dict create conditions $conditions \
        figures [dict create sigma_pair $psd mean_pair $pmean sigma_pair_pred $pred gm_id $gmid] \
        where [dict create sigma_pair $wp mean_pair $wp sigma_pair_pred $wg gm_id $wg] \
        detail [dict create pairs_file $pfile route {S2, ideal transimpedance outputs} \
            gm_id_a $gmid_a gm_id_b $gmid_b gm_id_device $dev \
            kit $kit mirror_devices [llength $devs] w $w l $l m $m halves_per_unit $nh \
            sigma_half $shalf sigma_vt $svt sigma_beta $sbeta \
            i_a [dict get $nom ia] i_b [dict get $nom ib] v_umirr [dict get $nom vg]]]
}
