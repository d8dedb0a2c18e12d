* idiv bench dc, resistor corner {{CORNER}}: the ratio of both dividers through the pins.
* OUTP, OUTN and AGND held by ideal sources (at v_sum; AGND stepped in the states p15ah,
* p15al, n15ah, n15al); ideal current sources sink the input out of DP and DN through 0 V
* ammeters VIDP, VIDN. Per temperature (option temp) the states of dc.tcl are set by alter
* (I(DP), I(DN): the two end codes of the binary half, one unit moved from them, the
* largest current on one input; never both inputs full at once), one operating point
* each; every record prints
*   ip, in, ia    the currents into the cell at OUTP, OUTN, AGND  (-i(v<pin>))
*   iinp, iinn    the input currents sunk out of DP, DN            (i(vidp), i(vidn))
*   vdp vdn vag vop von   the node voltages
*   its           the read-back of the temperature sensor (bias.sp); no supply (none)
.lib {{RESLIB}} res_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
* tight tolerances: the ratio error of the schematic is about 1e-8 (the model's field
* dependence), far below the default reltol; on an R+C netlist (3000 nodes, an earlier
* extraction) reltol 1e-9 left the operating points of this state sequence up to 1.7e-6 off
* in eps (7e-8 V at DP), while reltol 1e-10 .. 1e-13 agreed within 1e-10 (measured)
.options reltol=1e-10 abstol=1e-15 vntol=1e-12
{{BIAS}}
X1 dp dn outp outn agnd 0 idiv
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}
VAGND agnd 0 dc {{VSUM}}
VIDP dp dpi dc 0
IDP dpi 0 dc 0
VIDN dn dni dc 0
IDN dni 0 dc 0

.control
set num_threads=1
set numdgt=15
foreach t {{TEMPS}}
  option temp=$t
{{STATES}}
end
echo "@ end"
.endc
.end
