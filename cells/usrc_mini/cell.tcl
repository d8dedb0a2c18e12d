# cell.tcl: what the shared flow needs of usrc_mini (read by hovrat::cell, lib/hovrat.tcl).
# Plain Tcl, no packages, no kit: the Makefile reads it through flow/cellinfo.tcl.
#
#   pins       the subckt pins, in order (source netlist, CDL, extracted netlist, benches)
#   benches    the simulation benches (cells/usrc_mini/benches/<bench>.tcl), in run order
#   netlists   the netlists every bench runs on (schematic = the source netlist's sim form,
#              rc = the R+C extraction)
#   conditions the conditions read from the deck that ran (flow/sim.tcl): condition ->
#              the bench deck element whose `dc` value it is (bias.sp, the decks)
#   variants   (from variants.tcl) the layout variants: the cell (ok) and its planted faults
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
        benches  {dc rout mc dc_check rout_check mc_check}
        netlists {schematic rc}
        conditions {i_ref IREF v_sum VOUTN}
        geom {
            sizing {w w_s l l_s rows rows cols cols ring ring placement placement}
            nets   {ground VSS mirror UMIRR cascode UCAS reference R
                    pairs {A {DA DAB} B {DB DBB}}}
        }
        extract {
            deck    extract_check.sp
            figures {I_AB {iop1 {2 I_UNIT}} I_A {iop2 {1 I_UNIT}} I_B {ion2 {1 I_UNIT}}}
            record  {I_OUTN_case1 ion1}
        }
    }
}
