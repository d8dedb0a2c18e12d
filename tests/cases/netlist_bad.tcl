# netlist_bad.tcl: malformed source netlists for tests/test_env.tcl. Each case replaces
# the XMA1 line of cells/usrc_mini/usrc_mini.sp; hovrat::netlist must fail naming the
# file, that line and the `want` text.
# name        replacement line                                                want
set netlist_bad {
    unknown_ref  {XMA1 NA UMIRR VSS VSS sg13_hv_nmos w=@w_unit l=@l_s ng=1 m=1} {@w_unit is not a sizing value}
    ideal_source {VX NA VSS 1.0}                                               {only X-calls}
    bad_model    {XMA1 NA UMIRR VSS VSS nfet_ideal w=@w_s l=@l_s}               {not a kit device}
    three_nodes  {XMA1 NA UMIRR VSS sg13_hv_nmos w=@w_s l=@l_s}                 {4 nodes}
    bad_number   {XMA1 NA UMIRR VSS VSS sg13_hv_nmos w=nine l=@l_s}             {neither a number}
}
