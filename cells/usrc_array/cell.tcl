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
        benches  {dc rout mc dc_check rout_check mc_check} \
        netlists {schematic rc} \
        conditions {i_ref IREF} \
        geom [dict create \
            sizing {w w_s l l_s rows rows cols cols ring ring placement placement} \
            nets   [dict create ground VSS mirror UMIRR cascode UCAS reference R pairs $pairs]] \
    ]
}
