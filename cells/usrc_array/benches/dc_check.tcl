# placeholder until the dc_check bench is written (issue 6 work in progress)
namespace eval hbench::dc_check {}
proc hbench::dc_check::jobs {ctx} { error "usrc_array dc_check bench: not written yet" }
proc hbench::dc_check::reduce {ctx runs} { error "usrc_array dc_check bench: not written yet" }
