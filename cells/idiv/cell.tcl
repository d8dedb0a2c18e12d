# cell.tcl: what the shared flow needs of idiv (read by hovrat::cell, lib/hovrat.tcl).
# Plain Tcl, no packages, no kit: the Makefile reads it through flow/cellinfo.tcl.
# The keys are those of cells/usrc_mini/cell.tcl (documented there), plus:
#   uses     bench -> the other cells whose netlist (the same kind: schematic or rc) the
#            bench's decks include beside this cell's (the Makefile makes them first;
#            flow/sim.tcl hands them to the bench as ctx uses)
#   runs     bench -> {set corners|mc models {mos res} supply 0|1}: the condition set the
#            bench runs (the corner loop, or the Monte Carlo condition), the model
#            families of its decks (cornerMOShv.lib mos_<c>, cornerRES.lib res_<c>; the
#            corners of a resistor-only bench are condition res_corners), and whether it
#            has a supply at all (a resistor network has none); default for a cell
#            without it: mc* benches at mc, the others at the corners, models mos, supply 1;
#            nominal 1: an mc-set bench that also runs the nominal sections (a check's
#            no-mismatch job; tests/consist.tcl consist::runs)
#   geom kind resistor: the geometry check of a resistor array (flow/geomcheck.tcl):
#            sizing keys of the unit W L, rows, cols, the end dummy columns and the
#            placement, and the chains (each role's series chains: their count and
#            lengths are checked); nets roles: role -> the pins the role's series chain
#            touches (D: the dummies); mirror: the axis the placement is
#            mirror-symmetric about
#   extract  figures {key {factor sizing-key} ?tol?} (flow/extract.tcl; tol default 0.5 %):
#            I_STEP, the change of the summing-node current over the binary half's full
#            scale (the ratio the DAC sees, extract_check.sp cases 2-3), within the
#            divider's own systematic budget (rows div_ratio_*: 0.12 %) of the schematic's;
#            V_DROP within 3 %: it holds every unit's wiring and contacts (measured +1.3 %),
#            the same on every unit, and still catches a lost or shorted R_a unit (-7 %);
#            the heads are proven counted once by tests/test_idiv_extract.tcl
namespace eval idiv {}

proc idiv::cell {} {
    return {
        pins     {DP DN OUTP OUTN AGND VSS}
        benches  {dc {schematic rc} mc {schematic rc} ipath {schematic rc}
                  dc_check {schematic rc} mc_check {schematic rc} ipath_check {schematic rc}}
        reads    {dc_check dc mc_check mc ipath_check ipath}
        uses     {ipath usrc_array ipath_check usrc_array}
        runs     {dc          {set corners models res supply 0}
                  dc_check    {set corners models res supply 0}
                  mc          {set mc models res supply 0}
                  mc_check    {set mc models res supply 0 nominal 1}
                  ipath       {set mc models {mos res} supply 1}
                  ipath_check {set mc models {mos res} supply 1 nominal 1}}
        pin_grid 0.5
        plots    {placement ratio_hist ipath_dnl_inl}
        conditions {v_sum VOUTP i_ref IREF}
        geom {
            kind   resistor
            sizing {w w_r l l_r rows rows cols cols ends ends placement placement chains chains}
            nets   {roles {PO {DP OUTP} PA {AGND DP} NO {DN OUTN} NA {AGND DN} D {VSS}}}
            mirror vertical
        }
        variants {
        ok               {patch {}
                         gate all verdict pass rule {} twin {}
                         what {the cell}}
        unit_long        {patch tests/cases/idiv_unit_long.layout.patch
                         gate lvs verdict fail rule {} twin unit_long_1step
                         what {XRPO8 (the axis unit of R_o P) drawn 0.5 um (10 %) longer than the netlist}}
        unit_long_1step  {patch tests/cases/idiv_unit_long_1step.layout.patch
                         gate lvs verdict fail rule {} twin unit_long
                         what {XRPO8 drawn one 10 nm step longer (LVS compares l exactly)}}
        spacing_cut      {patch tests/cases/idiv_spacing_cut.layout.patch
                         gate drc verdict fail rule M1.b twin spacing_at_rule
                         what {two Metal1 tabs of divider P and N nets 0.17 um apart, M1.b - 0.01 um}}
        spacing_at_rule  {patch tests/cases/idiv_spacing_at_rule.layout.patch
                         gate drc verdict pass rule {} twin spacing_cut
                         what {the same tabs exactly 0.18 um apart}}
        no_dummy         {patch tests/cases/idiv_no_dummy.layout.patch
                         gate geom verdict fail rule {} twin placement_flip
                         what {end dummy XRD2 (top row, right end) left out}}
        placement_swap   {patch tests/cases/idiv_placement_swap.layout.patch
                         gate geom verdict fail rule {} twin placement_flip
                         what {top row's first two places swapped (NA and PO): the mirror symmetry and the PO and NA centroids broken}}
        placement_flip   {patch tests/cases/idiv_placement_flip.layout.patch
                         gate geom verdict pass rule {} twin placement_swap
                         what {the placement's rows exchanged (P and N trade places): still mirror-symmetric, every centroid on the axis}}
    }
        extract {
            deck    extract_check.sp
            figures {I_OUTP {iop {0.9375 I_UNIT}} I_OUTN {ion {0.9375 I_UNIT}}
                     I_STEP_P {stepp {0.9375 I_UNIT} 0.0012} I_STEP_N {stepn {0.9375 I_UNIT} 0.0012}
                     V_DROP_P {dropp {1 drop_typ} 0.03} V_DROP_N {dropn {1 drop_typ} 0.03}}
            record  {I_AGND iag}
        }
    }
}
