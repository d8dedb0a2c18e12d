* usrc_array extraction check (flow/extract.tcl): array currents, tt 27 C, the same bench
* on the schematic and the R+C netlist. Bench-only ideal sources; outputs at v_sum 0.7 V,
* UCAS from the replica (4 uA into a diode-connected W/L 1/4 um hv nmos), I_REF 16 uA.
* Case 1: every unary switch to OUTP (T<k> 3.3 V, T<k>B 0), every binary bit to DP:
*         I(OUTP) = 15 units (U1..U15), I(DP) = 15 units (B0 + B1 + B2 + B3).
* Case 2: U1 alone to OUTP, B3 alone to DP: I(OUTP) = 1, I(OUTN) = 14, I(DP) = 8,
*         I(DN) = 7 units.
* Case 3: U15 alone to OUTP, B0 alone to DP: I(OUTP) = 1, I(DP) = 1, I(DN) = 14 units.
* Every unary unit, every binary bit and the reference (the mirror) carry a checked
* current in some case.
.lib @LIB@ mos_tt
.include @NET@
Iref 0 UMIRR 16u
Icas 0 UCAS 4u
XMBC UCAS UCAS 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
VT1 T1 0 3.3
VT1B T1B 0 0
VT2 T2 0 3.3
VT2B T2B 0 0
VT3 T3 0 3.3
VT3B T3B 0 0
VT4 T4 0 3.3
VT4B T4B 0 0
VT5 T5 0 3.3
VT5B T5B 0 0
VT6 T6 0 3.3
VT6B T6B 0 0
VT7 T7 0 3.3
VT7B T7B 0 0
VT8 T8 0 3.3
VT8B T8B 0 0
VT9 T9 0 3.3
VT9B T9B 0 0
VT10 T10 0 3.3
VT10B T10B 0 0
VT11 T11 0 3.3
VT11B T11B 0 0
VT12 T12 0 3.3
VT12B T12B 0 0
VT13 T13 0 3.3
VT13B T13B 0 0
VT14 T14 0 3.3
VT14B T14B 0 0
VT15 T15 0 3.3
VT15B T15B 0 0
VB0 B0 0 3.3
VB0B B0B 0 0
VB1 B1 0 3.3
VB1B B1B 0 0
VB2 B2 0 3.3
VB2B B2B 0 0
VB3 B3 0 3.3
VB3B B3B 0 0
VOP OUTP 0 0.7
VON OUTN 0 0.7
VDP DP 0 0.7
VDN DN 0 0.7
VVSS VSS 0 0
X1 UMIRR UCAS T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B T6 T6B T7 T7B T8 T8B T9 T9B T10 T10B
+ T11 T11B T12 T12B T13 T13B T14 T14B T15 T15B B0 B0B B1 B1B B2 B2B B3 B3B
+ OUTP OUTN DP DN VSS usrc_array
.control
set num_threads=1
op
let iop1 = -i(vop)
let ion1 = -i(von)
let idp1 = -i(vdp)
let idn1 = -i(vdn)
echo "RES iop1 $&iop1"
echo "RES ion1 $&ion1"
echo "RES idp1 $&idp1"
echo "RES idn1 $&idn1"
* case 2: U1 and B3 alone
alter vt2 dc=0
alter vt2b dc=3.3
alter vt3 dc=0
alter vt3b dc=3.3
alter vt4 dc=0
alter vt4b dc=3.3
alter vt5 dc=0
alter vt5b dc=3.3
alter vt6 dc=0
alter vt6b dc=3.3
alter vt7 dc=0
alter vt7b dc=3.3
alter vt8 dc=0
alter vt8b dc=3.3
alter vt9 dc=0
alter vt9b dc=3.3
alter vt10 dc=0
alter vt10b dc=3.3
alter vt11 dc=0
alter vt11b dc=3.3
alter vt12 dc=0
alter vt12b dc=3.3
alter vt13 dc=0
alter vt13b dc=3.3
alter vt14 dc=0
alter vt14b dc=3.3
alter vt15 dc=0
alter vt15b dc=3.3
alter vb0 dc=0
alter vb0b dc=3.3
alter vb1 dc=0
alter vb1b dc=3.3
alter vb2 dc=0
alter vb2b dc=3.3
op
let iop2 = -i(vop)
let ion2 = -i(von)
let idp2 = -i(vdp)
let idn2 = -i(vdn)
echo "RES iop2 $&iop2"
echo "RES ion2 $&ion2"
echo "RES idp2 $&idp2"
echo "RES idn2 $&idn2"
* case 3: U15 and B0 alone
alter vt1 dc=0
alter vt1b dc=3.3
alter vt15 dc=3.3
alter vt15b dc=0
alter vb3 dc=0
alter vb3b dc=3.3
alter vb0 dc=3.3
alter vb0b dc=0
op
let iop3 = -i(vop)
let ion3 = -i(von)
let idp3 = -i(vdp)
let idn3 = -i(vdn)
echo "RES iop3 $&iop3"
echo "RES ion3 $&ion3"
echo "RES idp3 $&idp3"
echo "RES idn3 $&idn3"
quit
.endc
.end
