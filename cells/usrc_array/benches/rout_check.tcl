# placeholder until the rout_check bench is written (issue 6 work in progress)
namespace eval hbench::rout_check {}
proc hbench::rout_check::jobs {ctx} { error "usrc_array rout_check bench: not written yet" }
proc hbench::rout_check::reduce {ctx runs} { error "usrc_array rout_check bench: not written yet" }
