* usrc_array: the unit-source array of the DAC core.
* The one source netlist. `hovrat::netlist` writes from it the simulation form and the
* LVS form; @name is replaced by the value of name in cells/usrc_array/sizing.tcl (um).
*
* 32 units of I_UNIT = 8 uA, each two halves (w_s/l_s, gate UMIRR, source VSS), placed by
* sizing.tcl (an 8 x 8 array on one common centroid, a ring of 36 dummies around it):
*   U1..U15  unary units in switching order (U<k> turns on at code 16 k); drain NU<k>,
*            cascode XMCU<k> (gate UCAS) to CU<k>, switch pair XSU<k>P (gate T<k>, to
*            OUTP) and XSU<k>N (gate T<k>B, to OUTN)
*   B0..B3   binary bits of 2^j units; drains NB<j>, one cascode per unit (XMCB<j>_<i>)
*            to CB<j>, one switch pair per bit made of 2^j unit switches in parallel
*            (XSB<j>P_<i> gate B<j> to DP, XSB<j>N_<i> gate B<j>B to DN): the inputs of the
*            15:1 divider
*   R        the reference, two units (I_REF = 16 uA): drains NR, cascodes XMCR_1, XMCR_2
*            to UMIRR (diode connection through the cascodes)
* Cascodes and switches sit outside the array.
*
* Pins: UMIRR  reference current in (I_REF = 16 uA), mirror gate line
*       UCAS   cascode gate line
*       T<k> T<k>B   switch gates of unary unit k (T<k> high steers it to OUTP)
*       B<j> B<j>B   switch gates of binary bit j (B<j> high steers it to DP)
*       OUTP OUTN    unary summing nodes (currents sink into the cell)
*       DP DN        divider inputs of the binary half
*       VSS    sources, bulk and substrate
.subckt usrc_array UMIRR UCAS T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B T6 T6B T7 T7B T8 T8B T9 T9B T10 T10B T11 T11B T12 T12B T13 T13B T14 T14B T15 T15B B0 B0B B1 B1B B2 B2B B3 B3B OUTP OUTN DP DN VSS
* reference: four halves, two cascodes
XMR_1 NR UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMR_2 NR UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMR_3 NR UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMR_4 NR UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCR_1 UMIRR UCAS NR VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCR_2 UMIRR UCAS NR VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
* unary unit U1
XMU1_1 NU1 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU1_2 NU1 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU1 CU1 UCAS NU1 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU1P OUTP T1 CU1 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU1N OUTN T1B CU1 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U2
XMU2_1 NU2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU2_2 NU2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU2 CU2 UCAS NU2 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU2P OUTP T2 CU2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU2N OUTN T2B CU2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U3
XMU3_1 NU3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU3_2 NU3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU3 CU3 UCAS NU3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU3P OUTP T3 CU3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU3N OUTN T3B CU3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U4
XMU4_1 NU4 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU4_2 NU4 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU4 CU4 UCAS NU4 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU4P OUTP T4 CU4 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU4N OUTN T4B CU4 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U5
XMU5_1 NU5 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU5_2 NU5 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU5 CU5 UCAS NU5 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU5P OUTP T5 CU5 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU5N OUTN T5B CU5 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U6
XMU6_1 NU6 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU6_2 NU6 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU6 CU6 UCAS NU6 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU6P OUTP T6 CU6 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU6N OUTN T6B CU6 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U7
XMU7_1 NU7 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU7_2 NU7 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU7 CU7 UCAS NU7 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU7P OUTP T7 CU7 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU7N OUTN T7B CU7 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U8
XMU8_1 NU8 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU8_2 NU8 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU8 CU8 UCAS NU8 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU8P OUTP T8 CU8 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU8N OUTN T8B CU8 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U9
XMU9_1 NU9 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU9_2 NU9 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU9 CU9 UCAS NU9 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU9P OUTP T9 CU9 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU9N OUTN T9B CU9 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U10
XMU10_1 NU10 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU10_2 NU10 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU10 CU10 UCAS NU10 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU10P OUTP T10 CU10 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU10N OUTN T10B CU10 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U11
XMU11_1 NU11 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU11_2 NU11 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU11 CU11 UCAS NU11 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU11P OUTP T11 CU11 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU11N OUTN T11B CU11 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U12
XMU12_1 NU12 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU12_2 NU12 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU12 CU12 UCAS NU12 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU12P OUTP T12 CU12 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU12N OUTN T12B CU12 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U13
XMU13_1 NU13 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU13_2 NU13 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU13 CU13 UCAS NU13 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU13P OUTP T13 CU13 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU13N OUTN T13B CU13 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U14
XMU14_1 NU14 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU14_2 NU14 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU14 CU14 UCAS NU14 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU14P OUTP T14 CU14 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU14N OUTN T14B CU14 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* unary unit U15
XMU15_1 NU15 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMU15_2 NU15 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCU15 CU15 UCAS NU15 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSU15P OUTP T15 CU15 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSU15N OUTN T15B CU15 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* binary bit B0: 1 unit
XMB0_1 NB0 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB0_2 NB0 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCB0_1 CB0 UCAS NB0 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSB0P_1 DP B0 CB0 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB0N_1 DN B0B CB0 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* binary bit B1: 2 units
XMB1_1 NB1 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB1_2 NB1 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB1_3 NB1 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB1_4 NB1 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCB1_1 CB1 UCAS NB1 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB1_2 CB1 UCAS NB1 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSB1P_1 DP B1 CB1 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB1P_2 DP B1 CB1 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB1N_1 DN B1B CB1 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB1N_2 DN B1B CB1 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* binary bit B2: 4 units
XMB2_1 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_2 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_3 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_4 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_5 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_6 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_7 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB2_8 NB2 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCB2_1 CB2 UCAS NB2 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB2_2 CB2 UCAS NB2 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB2_3 CB2 UCAS NB2 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB2_4 CB2 UCAS NB2 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSB2P_1 DP B2 CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2P_2 DP B2 CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2P_3 DP B2 CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2P_4 DP B2 CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2N_1 DN B2B CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2N_2 DN B2B CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2N_3 DN B2B CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB2N_4 DN B2B CB2 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* binary bit B3: 8 units
XMB3_1 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_2 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_3 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_4 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_5 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_6 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_7 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_8 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_9 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_10 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_11 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_12 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_13 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_14 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_15 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMB3_16 NB3 UMIRR VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMCB3_1 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_2 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_3 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_4 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_5 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_6 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_7 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XMCB3_8 CB3 UCAS NB3 VSS sg13_hv_nmos w=@w_c l=@l_c ng=1 m=1
XSB3P_1 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_2 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_3 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_4 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_5 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_6 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_7 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3P_8 DP B3 CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_1 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_2 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_3 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_4 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_5 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_6 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_7 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
XSB3N_8 DN B3B CB3 VSS sg13_hv_nmos w=@w_sw l=@l_sw ng=1 m=1
* dummy ring: 36 places around the 8 x 8 array, all terminals on VSS
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD3 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD4 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD5 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD6 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD7 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD8 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD9 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD10 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD11 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD12 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD13 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD14 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD15 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD16 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD17 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD18 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD19 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD20 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD21 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD22 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD23 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD24 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD25 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD26 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD27 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD28 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD29 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD30 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD31 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD32 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD33 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD34 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD35 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
XMD36 VSS VSS VSS VSS sg13_hv_nmos w=@w_s l=@l_s ng=1 m=1
.ends usrc_array
