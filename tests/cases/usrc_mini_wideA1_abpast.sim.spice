* usrc_mini: the spine cell, a mini unit-source array (two unary MSB units A and B).
* The one source netlist. `hovrat::netlist` writes from it the simulation form
* (X-calls of the kit subcircuits) and the LVS form (CDL element letters); @name is
* replaced by the value of name in cells/usrc_mini/sizing.tcl, in um.
*
* Array (2 rows x 4 columns of half-unit devices, all w_s/l_s, gates on UMIRR):
*   R A B R
*   R B A R
* ringed by 16 dummies (all terminals on VSS): 4 rows x 6 columns in all.
* Cascodes (gate UCAS) and the differential switch pairs sit outside the array.
*
* Pins: UMIRR  reference current in (I_REF = 16 uA), mirror gate line
*       UCAS   cascode gate line
*       DA DAB switch gates of unit A (DA high steers A to OUTP)
*       DB DBB switch gates of unit B (DB high steers B to OUTP)
*       OUTP OUTN  summing-node outputs (currents sink into the cell)
*       VSS    sources, bulk and substrate
.subckt usrc_mini UMIRR UCAS DA DAB DB DBB OUTP OUTN VSS
* reference: four halves, diode-connected through its cascode pair
XMR1 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMR2 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMR3 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMR4 NR UMIRR VSS VSS sg13_hv_nmos w=9.1u l=8.3u ng=1 m=1
XMCR1 UMIRR UCAS NR VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XMCR2 UMIRR UCAS NR VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* unit source A: two halves, cascode, switch pair
XMA1 NA UMIRR VSS VSS sg13_hv_nmos w=9.1273u l=8.3u ng=1 m=1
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
.ends usrc_mini

