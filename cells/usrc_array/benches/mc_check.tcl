# placeholder until the mc_check bench is written (issue 6 work in progress)
namespace eval hbench::mc_check {}
proc hbench::mc_check::jobs {ctx} { error "usrc_array mc_check bench: not written yet" }
proc hbench::mc_check::reduce {ctx runs} { error "usrc_array mc_check bench: not written yet" }
