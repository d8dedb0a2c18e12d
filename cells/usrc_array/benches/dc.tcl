# placeholder until the dc bench is written (issue 6 work in progress)
namespace eval hbench::dc {}
proc hbench::dc::jobs {ctx} { error "usrc_array dc bench: not written yet" }
proc hbench::dc::reduce {ctx runs} { error "usrc_array dc bench: not written yet" }
