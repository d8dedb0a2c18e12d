# cell.tcl: what the shared flow needs of usrc_array (read by hovrat::cell, lib/hovrat.tcl).
# Plain Tcl, no packages, no kit: the Makefile reads it through flow/cellinfo.tcl.
# The keys are those of cells/usrc_mini/cell.tcl (documented there).
namespace eval usrc_array {}

proc usrc_array::cell {} {
    set pins {UMIRR UCAS}
    set pairs {}
    for {set k 1} {$k <= 15} {incr k} { lappend pins T$k T${k}B; lappend pairs U$k [list T$k T${k}B] }
    foreach j {0 1 2 3} { lappend pins B$j B${j}B; lappend pairs B$j [list B$j B${j}B] }
    lappend pins OUTP OUTN DP DN VSS
    return [dict create \
        pins     $pins \
        benches  {dc {schematic rc} rout {schematic rc} mc {schematic rc}
                  dc_check {schematic rc} rout_check {schematic rc} mc_check {schematic rc}} \
        pin_grid 0.5 \
        reads    {mc_check mc} \
        plots    {array dnl_inl mc_hist} \
        conditions {i_ref IREF v_sum VOUTN ucas_replica ICAS} \
        geom [dict create \
            sizing {w w_s l l_s rows rows cols cols ring ring placement placement} \
            nets   [dict create ground VSS mirror UMIRR cascode UCAS reference R pairs $pairs]] \
        variants {
        ok               {patch {}
                         gate all verdict pass rule {} twin {}
                         what {the cell}}
        unit_wide        {patch tests/cases/usrc_array_unit_wide.layout.patch
                         gate lvs verdict fail rule {} twin unit_wide_1step
                         what {XMU1_1 (one half of unary unit U1) drawn 10 % wider than the netlist}}
        unit_wide_1step  {patch tests/cases/usrc_array_unit_wide_1step.layout.patch
                         gate lvs verdict fail rule {} twin unit_wide
                         what {XMU1_1 drawn one 10 nm W step wider (LVS compares W exactly)}}
        gate_short       {patch tests/cases/usrc_array_gate_short.layout.patch
                         gate lvs verdict fail rule {} twin gate_gap
                         what {gate lines of T1 and T2 strapped in Metal1 (Via1 from their Metal2 risers)}}
        gate_gap         {patch tests/cases/usrc_array_gate_gap.layout.patch
                         gate lvs verdict pass rule {} twin gate_short
                         what {the same strap cut by a 0.18 um gap (M1.b): no short, DRC clean}}
        spacing_cut      {patch tests/cases/usrc_array_spacing_cut.layout.patch
                         gate drc verdict fail rule M1.b twin spacing_at_rule
                         what {two Metal1 tabs in an array column gap 0.17 um apart, M1.b - 0.01 um}}
        spacing_at_rule  {patch tests/cases/usrc_array_spacing_at_rule.layout.patch
                         gate drc verdict pass rule {} twin spacing_cut
                         what {the same tabs exactly 0.18 um apart}}
        no_dummy         {patch tests/cases/usrc_array_no_dummy.layout.patch
                         gate geom verdict fail rule {} twin placement_mirror
                         what {ring dummy XMD2 left out}}
        placement_mirror {patch tests/cases/usrc_array_placement_mirror.layout.patch
                         gate geom verdict pass rule {} twin placement_swap
                         what {the placement's mirror image (every row reversed): every unit still on the common centroid}}
        placement_swap   {patch tests/cases/usrc_array_placement_swap.layout.patch
                         gate geom verdict fail rule {} twin placement_mirror
                         what {top row's first two places swapped (R and U14): the R and U14 centroids leave the centre}}
    } \
        extract {
            deck    extract_check.sp
            figures {I_UALL {iop1 {15 I_UNIT}} I_BALL {idp1 {15 I_UNIT}}
                     I_U1 {iop2 {1 I_UNIT}} I_U2_15 {ion2 {14 I_UNIT}}
                     I_B3 {idp2 {8 I_UNIT}} I_B012 {idn2 {7 I_UNIT}}
                     I_U15 {iop3 {1 I_UNIT}} I_B0 {idp3 {1 I_UNIT}} I_B123 {idn3 {14 I_UNIT}}}
            record  {I_OUTN_case1 ion1 I_DN_case1 idn1 I_OUTN_case3 ion3}
        } \
    ]
}
