# placeholder until the mc bench is written (issue 6 work in progress)
namespace eval hbench::mc {}
proc hbench::mc::jobs {ctx} { error "usrc_array mc bench: not written yet" }
proc hbench::mc::reduce {ctx runs} { error "usrc_array mc bench: not written yet" }
