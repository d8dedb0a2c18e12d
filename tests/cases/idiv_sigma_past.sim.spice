* DELIBERATE TEST FAULT (planted): every unit w = 0.965 um l = 2.238 um: hand sigma of eps 1.161 x the limit
* used by tests/test_idiv_faults.tcl, which writes it; not the netlist of the cell idiv (that is cells/idiv/idiv.sp)
.subckt idiv DP DN OUTP OUTN AGND VSS
* divider P, R_o (DP -> OUTP)
XRPO1 DP PO1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO2 PO1 PO2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO3 PO2 PO3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO4 PO3 PO4 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO5 PO4 PO5 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO6 PO5 PO6 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO7 PO6 PO7 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO8 PO7 PO8 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO9 PO8 PO9 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO10 PO9 PO10 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO11 PO10 PO11 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO12 PO11 PO12 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO13 PO12 PO13 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO14 PO13 PO14 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPO15 PO14 OUTP VSS rppd w=0.965u l=2.238u b=0 m=1
* divider P, R_a (DP -> AGND)
XRPA1_1 DP PA1_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA1_2 PA1_1 PA1_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA1_3 PA1_2 PA1_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA1_4 PA1_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA2_1 DP PA2_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA2_2 PA2_1 PA2_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA2_3 PA2_2 PA2_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA2_4 PA2_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA3_1 DP PA3_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA3_2 PA3_1 PA3_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA3_3 PA3_2 PA3_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA3_4 PA3_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA4_1 DP PA4_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA4_2 PA4_1 PA4_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA4_3 PA4_2 PA4_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRPA4_4 PA4_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
* divider N, R_o (DN -> OUTN)
XRNO1 DN NO1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO2 NO1 NO2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO3 NO2 NO3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO4 NO3 NO4 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO5 NO4 NO5 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO6 NO5 NO6 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO7 NO6 NO7 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO8 NO7 NO8 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO9 NO8 NO9 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO10 NO9 NO10 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO11 NO10 NO11 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO12 NO11 NO12 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO13 NO12 NO13 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO14 NO13 NO14 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNO15 NO14 OUTN VSS rppd w=0.965u l=2.238u b=0 m=1
* divider N, R_a (DN -> AGND)
XRNA1_1 DN NA1_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA1_2 NA1_1 NA1_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA1_3 NA1_2 NA1_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA1_4 NA1_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA2_1 DN NA2_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA2_2 NA2_1 NA2_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA2_3 NA2_2 NA2_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA2_4 NA2_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA3_1 DN NA3_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA3_2 NA3_1 NA3_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA3_3 NA3_2 NA3_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA3_4 NA3_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA4_1 DN NA4_1 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA4_2 NA4_1 NA4_2 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA4_3 NA4_2 NA4_3 VSS rppd w=0.965u l=2.238u b=0 m=1
XRNA4_4 NA4_3 AGND VSS rppd w=0.965u l=2.238u b=0 m=1
* end dummies
XRD1 VSS VSS VSS rppd w=0.965u l=2.238u b=0 m=1
XRD2 VSS VSS VSS rppd w=0.965u l=2.238u b=0 m=1
XRD3 VSS VSS VSS rppd w=0.965u l=2.238u b=0 m=1
XRD4 VSS VSS VSS rppd w=0.965u l=2.238u b=0 m=1
.ends idiv
