# Check mc_check: the Pelgrom prediction of the pair mismatch from simulated gm/Id,
#   sigma_pair_pred = sqrt(2) sqrt((gm/Id A_VT)^2 + A_beta^2) / sqrt(2 w_s l_s)
# with A_VT, A_beta read from the kit (usrc_mini::kit_mismatch) and w_s, l_s from the
# sizing. gm/Id by finite difference of the reference current (works on any netlist with
# the cell's pins); on the schematic also the devices' own gm/ids (detail only).
# Deck: mc_check.sp (one process, at the Monte Carlo condition: tt 27 C 3.3 V, S1).

namespace eval usrc_bench::mc_check {
    variable drel 0.01
    variable halves {xma1 xma2 xmb1 xmb2}
}

proc usrc_bench::mc_check::has_devices {ctx} {
    variable halves
    set text [usrc_sim::readfile [dict get $ctx netlist]]
    foreach h $halves {
        if {![regexp -nocase -line "^\\s*$h\\s" $text]} { return 0 }
    }
    return 1
}

proc usrc_bench::mc_check::jobs {ctx} {
    variable drel; variable halves
    set iref [dict get $ctx cond i_ref]
    set dev {}
    if {[has_devices $ctx]} {
        foreach h $halves {
            append dev "let gm_$h = @n.x1.$h.nsg13_hv_nmos\[gm\]\n"
            append dev "let id_$h = @n.x1.$h.nsg13_hv_nmos\[ids\]\n"
            append dev "echo \"@ dev $h\"\nprint gm_$h id_$h\n"
        }
    }
    set c [dict get $ctx cond]
    set map [dict create DREL $drel DEVPRINT $dev MCCORNER [dict get $c mc_corner] \
        MCTEMP [dict get $c mc_temp] MCSUPPLY [dict get $c mc_supply] \
        VDD0 [dict get $c mc_supply] \
        IREF_LO [format %.9g [expr {$iref * (1 - $drel)}]] \
        IREF_HI [format %.9g [expr {$iref * (1 + $drel)}]]]
    return [list [dict create name tt deck [usrc_sim::deck $ctx mc_check.sp $map]]]
}

proc usrc_bench::mc_check::reduce {ctx runs} {
    variable halves
    set run [dict get $runs tt]
    usrc_sim::rec $run end {}
    set lo [usrc_sim::rec $run lo {ia ib vg}]
    set hi [usrc_sim::rec $run hi {ia ib vg}]
    set nom [usrc_sim::rec $run nom {ia ib vg}]
    set dvg [expr {[dict get $hi vg] - [dict get $lo vg]}]
    if {$dvg <= 0} { error "[dict get $run log]: V(UMIRR) does not rise with I_REF" }
    set gmid_a [expr {(log([dict get $hi ia]) - log([dict get $lo ia])) / $dvg}]
    set gmid_b [expr {(log([dict get $hi ib]) - log([dict get $lo ib])) / $dvg}]
    set gmid [expr {($gmid_a + $gmid_b) / 2.0}]
    set dev {}
    if {[has_devices $ctx]} {
        foreach h $halves {
            set v [usrc_sim::rec $run "dev $h" [list gm_$h id_$h]]
            dict set dev $h [expr {[dict get $v gm_$h] / [dict get $v id_$h]}]
        }
    }
    set s [dict get $ctx sizing]
    set mm [usrc_mini::kit_mismatch [dict get $ctx kitdir]]
    set avt [dict get $mm A_VT]; set abeta [dict get $mm A_beta]
    set ws [dict get $s w_s]; set ls [dict get $s l_s]
    set pred [expr {sqrt(2.0) * hypot($gmid * $avt, $abeta) / sqrt(2.0 * $ws * $ls)}]
    set c [dict get $ctx cond]
    set where [dict create corner [dict get $c mc_corner] temp [dict get $c mc_temp] \
        vdd [dict get $c mc_supply] state S1]
    return [dict create \
        conditions [dict create corners [list [dict get $c mc_corner]] \
            temps [list [dict get $c mc_temp]] supplies [list [dict get $c mc_supply]] \
            seed_base {} samples 0] \
        figures [dict create sigma_pair_pred $pred gm_id $gmid] \
        where [dict create sigma_pair_pred $where gm_id $where] \
        detail [dict create gm_id_a $gmid_a gm_id_b $gmid_b gm_id_device $dev \
            A_VT $avt A_beta $abeta w_s $ws l_s $ls i_a [dict get $nom ia] i_b [dict get $nom ib] \
            v_umirr [dict get $nom vg]]]
}
