# common.tcl: helpers of the usrc_array plots (sourced by the plot files, not a plot). The
# helpers every cell's plots share are lib/plots.tcl's (namespace plots): rel, f,
# nlcolour and maxabs imported here, the rest called by their full name.
source [file join [hovrat::root] lib plots.tcl]
namespace eval usrc_array::plot { namespace import ::plots::* }

# The Monte Carlo results of the netlists that have them, from the mc bench
# (cells/usrc_array/benches/mc.tcl, its header gives the formats):
# build/<cell>/sim/<mode>/mc-<netlist>/dnl_inl.tcl (lines `k max|DNL| max|INL|`, k
# ascending, then `worst k seed {DNL} {INL}`: 255 and 256 values, LSB; plots::dnl_inl_file)
# and result.tcl beside it (figures dnl_m3s, inl_m3s: mean + 3 sigma of the per-sample
# maxima, when there). Returns a list of dicts {netlist file result maxima {{k dnl inl} ..}
# worst {k seed dnl inl} figures {..}}. A malformed line is an error naming file and line.
proc usrc_array::plot::mc_sets {ctx} {
    set out {}
    foreach nl {schematic rc} {
        set dir [plots::mc_dir $ctx mc $nl]
        set f [file join $dir dnl_inl.tcl]
        if {![file readable $f]} continue
        set rf [file join $dir result.tcl]
        lappend out [dict merge [dict create netlist $nl file $f result $rf] [plots::dnl_inl_file $f] \
            [dict create figures [plots::figures $rf]]]
    }
    return $out
}
