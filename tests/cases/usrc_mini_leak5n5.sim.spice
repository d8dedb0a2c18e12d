* DELIBERATE TEST FAULT (planted): an ideal leak RLEAKN (6.36364e+07 ohm) from OUTN to VSS, 5.5e-9 A per off switch at v_sum
* used by tests/test_mut_dc.tcl, which writes it; not the netlist of the cell usrc_mini (that is cells/usrc_mini/usrc_mini.sp)
.subckt usrc_mini UMIRR UCAS DA DAB DB DBB OUTP OUTN VSS
* reference: four halves, diode-connected through its cascode pair
XMR1 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMR2 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMR3 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMR4 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMCR1 UMIRR UCAS NR VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XMCR2 UMIRR UCAS NR VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* unit source A: two halves, cascode, switch pair
XMA1 NA UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMA2 NA UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMCA CA UCAS NA VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XSAP OUTP DA CA VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSAN OUTN DAB CA VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* unit source B: two halves, cascode, switch pair
XMB1 NB UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMB2 NB UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMCB CB UCAS NB VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XSBP OUTP DB CB VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSBN OUTN DBB CB VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
* dummy ring
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD3 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD4 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD5 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD6 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD7 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD8 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD9 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD10 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD11 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD12 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD13 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD14 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD15 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMD16 VSS VSS VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
* planted (test input): an ideal leak RLEAKN (6.36364e+07 ohm) from OUTN to VSS, 5.5e-9 A per off switch at v_sum
RLEAKN OUTN VSS 6.36364e+07
.ends usrc_mini
