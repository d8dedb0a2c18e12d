# placeholder until the rout bench is written (issue 6 work in progress)
namespace eval hbench::rout {}
proc hbench::rout::jobs {ctx} { error "usrc_array rout bench: not written yet" }
proc hbench::rout::reduce {ctx runs} { error "usrc_array rout bench: not written yet" }
