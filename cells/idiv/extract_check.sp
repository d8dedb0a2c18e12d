* idiv extraction check (flow/extract.tcl): the divider pair's DC split, res_typ 27 C, the
* same bench on the schematic and the R+C netlist. Bench-only ideal sources; OUTP, OUTN
* (the summing nodes, v_sum) and AGND held at 0.70 V, VSS (the substrate under the
* bodies, the dummies) at 0.
* Case 1, both inputs driven: 15 units of 8 uA (120 uA) sunk out of DP and out of DN by
* ideal current sources:
*   iop, ion   current into the cell at OUTP, OUTN: 1/16 of 120 uA = 7.5 uA each
*   iag        current into the cell at AGND: 15/16 of both inputs = 225 uA
*   dropp, dropn   0.70 V - V(DP), - V(DN): 15/16 x 120 uA x R_u (about 71 mV)
* Cases 2 and 3, the binary half's two end codes (its 15 units all on DP, then all on DN;
* in the DAC I(DP) + I(DN) is always 15 units):
*   stepp = iop(case 2) - iop(case 3), stepn = ion(case 3) - ion(case 2) (case 2 is plot
*   op2): the change of
*   the OUTP (OUTN) current over the binary half's full scale, 7.5 uA. Its ratio to 120 uA
*   is the divider's ratio as the DAC sees it: the share of the other input that reaches
*   a summing node through wiring the two dividers share (AGND) cancels in it, while iop
*   and ion (case 1) carry it.
* Every unit of both dividers carries current (R_o 15 in series, R_a 4 strings of 4); the
* dummies carry none.
* Resistor bodies float in DC in Magic's netlist (each body is a node joined by
* capacitors only): rshunt gives every node a 1e15 ohm path to ground, on both netlists
* alike (a bench option, never in the cell netlist; 0.07 V / 1e15 ohm is 1e-16 A).
.lib @RESLIB@ res_typ
.include @NET@
.temp 27
.option rshunt=1e15
VOP outp 0 0.70
VON outn 0 0.70
VAG agnd 0 0.70
IDP dp 0 120u
IDN dn 0 120u
X1 dp dn outp outn agnd 0 idiv
.control
set num_threads=1
op
let iop = -i(vop)
let ion = -i(von)
let iag = -i(vag)
let dropp = 0.70 - v(dp)
let dropn = 0.70 - v(dn)
echo "RES iop $&iop"
echo "RES ion $&ion"
echo "RES iag $&iag"
echo "RES dropp $&dropp"
echo "RES dropn $&dropn"
* case 2: all 15 units on DP
alter idn dc=0
op
let iop2 = -i(vop)
let ion2 = -i(von)
* case 3: all 15 units on DN
alter idp dc=0
alter idn dc=120u
op
let iop3 = -i(vop)
let ion3 = -i(von)
let stepp = op2.iop2 - iop3
let stepn = ion3 - op2.ion2
echo "RES stepp $&stepp"
echo "RES stepn $&stepn"
quit
.endc
.end
