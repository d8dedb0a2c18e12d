# cell.tcl: what the shared flow needs of usrc_mini (read by hovrat::cell, lib/hovrat.tcl).
# Plain Tcl, no packages, no kit: the Makefile reads it through flow/cellinfo.tcl.
#
#   pins       the subckt pins, in order (source netlist, CDL, extracted netlist, benches);
#              the LVS gate holds the CDL's .subckt port order and the layout's top-level
#              pins to them (flow/lvs.tcl)
#   benches    the simulation benches (cells/usrc_mini/benches/<bench>.tcl), in run order,
#              each with the netlists it runs on (schematic = the source netlist's sim
#              form, rc = the R+C extraction)
#   reads      (optional) bench -> the benches whose results it reads (the Makefile runs
#              it after them)
#   pin_grid   (optional) the pins are on the cell edge, centres on this grid (um) from
#              the cell box's lower-left corner (tests/test_pins.tcl)
#   plots      (optional) the datasheet plots, cells/<cell>/plots/<name>.tcl (flow/plot.tcl)
#   conditions the conditions read from the deck that ran (flow/sim.tcl): condition ->
#              the bench deck element whose `dc` value it is (bias.sp, the decks)
#   variants   the layout variants: the cell (ok) and its planted layout faults with their
#              just-inside twins, read by the Makefile (make variants: which gate each
#              result is made by) and the spec items. The cell's generator draws the cell
#              only; each planted variant is a patch that tests/plant_layout.tcl applies to a
#              copy of the cell's sources (layout.tcl, sizing.tcl), whose first lines say
#              it is a deliberate test change. Per variant:
#                patch      the patch (repo-relative, tests/cases/<cell>_<variant>.layout.patch);
#                           {} for ok
#                gate       the gate that must catch the fault: drc, lvs, geom; all: the cell
#                verdict    what that gate must say: fail for a fault, pass for a twin
#                rule       the DRC rule that must fire (gate drc, verdict fail), else {}
#                twin       the fault's just-inside twin (or the twin's fault), {} if none
#                what       one line
#              The tests keep their own copy of the expectations (tests/test_drc_lvs.tcl,
#              tests/test_geom_extract.tcl): the patch says what is drawn, the tests what
#              must happen.
#   geom       what the geometry check (flow/geomcheck.tcl) needs of the unit-source array:
#                sizing  the sizing-dict keys of the unit device W, L, the active rows and
#                        columns, the dummy ring depth and the placement (rows of unit names,
#                        top active row first)
#                nets    the pins that tell a device's unit by connectivity: the ground,
#                        the mirror gate line (drain ending there: the diode-connected
#                        reference `reference`), the cascode gate line, and per unit the
#                        switch pair's gate pins
#   extract    the DC verification of the R+C netlist (flow/extract.tcl): the deck
#              template in this folder (tokens @LIB@ and @NET@; it prints `RES name value`
#              lines), and per figure {key nominal}: the RES key compared between
#              schematic and R+C, and the expected value as {factor sizing-key}; record:
#              figures only recorded from the R+C run (name -> RES key)
namespace eval usrc_mini {}

proc usrc_mini::cell {} {
    return {
        pins     {UMIRR UCAS DA DAB DB DBB OUTP OUTN VSS}
        benches  {dc {schematic rc} rout {schematic rc} mc {schematic rc}
                  dc_check {schematic rc} rout_check {schematic rc} mc_check {schematic rc}}
        conditions {i_ref IREF v_sum VOUTN}
        geom {
            sizing {w w_s l l_s rows rows cols cols ring ring placement placement}
            nets   {ground VSS mirror UMIRR cascode UCAS reference R
                    pairs {A {DA DAB} B {DB DBB}}}
        }
        variants {
        ok               {patch {}
                         gate all verdict pass rule {} twin {}
                         what {the cell}}
        gate_short       {patch tests/cases/usrc_mini_gate_short.layout.patch
                         gate lvs verdict fail rule {} twin {}
                         what {DA and DAB strapped together in Metal1}}
        spacing_cut      {patch tests/cases/usrc_mini_spacing_cut.layout.patch
                         gate drc verdict fail rule M1.b twin spacing_at_rule
                         what {two Metal1 tabs 0.17 um apart, M1.b - 0.01 um}}
        spacing_at_rule  {patch tests/cases/usrc_mini_spacing_at_rule.layout.patch
                         gate drc verdict pass rule {} twin spacing_cut
                         what {the same tabs exactly 0.18 um apart}}
        feol_sliver      {patch tests/cases/usrc_mini_feol_sliver.layout.patch
                         gate drc verdict fail rule Gat.a twin feol_at_rule
                         what {isolated GatPoly stripe 0.125 um wide, Gat.a - one 5 nm step}}
        feol_at_rule     {patch tests/cases/usrc_mini_feol_at_rule.layout.patch
                         gate drc verdict pass rule {} twin feol_sliver
                         what {the same stripe exactly 0.13 um wide}}
        no_dummy         {patch tests/cases/usrc_mini_no_dummy.layout.patch
                         gate geom verdict fail rule {} twin placement_mirror
                         what {ring dummy XMD2 left out}}
        missized         {patch tests/cases/usrc_mini_missized.layout.patch
                         gate lvs verdict fail rule {} twin missized_1step
                         what {XMA1 drawn 10 % wider than the netlist}}
        missized_1step   {patch tests/cases/usrc_mini_missized_1step.layout.patch
                         gate lvs verdict fail rule {} twin missized
                         what {XMA1 drawn one 10 nm step wider}}
        placement_swap   {patch tests/cases/usrc_mini_placement_swap.layout.patch
                         gate geom verdict fail rule {} twin placement_mirror
                         what {array drawn R A B R / R A B R: A left of B in both rows, no common centroid}}
        placement_mirror {patch tests/cases/usrc_mini_placement_mirror.layout.patch
                         gate geom verdict pass rule {} twin placement_swap
                         what {array drawn R B A R / R A B R: the mirror image, still common centroid}}
    }
        extract {
            deck    extract_check.sp
            figures {I_AB {iop1 {2 I_UNIT}} I_A {iop2 {1 I_UNIT}} I_B {ion2 {1 I_UNIT}}}
            record  {I_OUTN_case1 ion1}
        }
    }
}
