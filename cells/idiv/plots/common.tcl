# common.tcl: helpers of the idiv plots (sourced by the plot files, not a plot). The
# helpers every cell's plots share are lib/plots.tcl's (namespace plots): rel, f,
# nlcolour and maxabs imported here, the rest called by their full name.
source [file join [hovrat::root] lib plots.tcl]
namespace eval idiv::plot { namespace import ::plots::* }
