* idiv check mc_check, job {{JOB}}: {{WHAT}}
* ({{SECTION}}, {{MCTEMP}} C, no supply). Another excitation than bench mc's: the input
* nodes DP and DN are FORCED by ideal voltage sources (bench mc sinks a current through an
* ammeter), in two states of one draw (alter changes the sources only):
*   a   DP at {{VDPA}} V, DN at {{VDNA}} V
*   b   DP at {{VDPB}} V, DN at {{VDNB}} V
* for a re-run sample these are the node voltages bench mc recorded with 15 units on DP
* (a) and on DN (b), so each operating point is mc's, AGND's shared wire included; OUTP,
* OUTN, AGND held at v_sum by ideal sources. The ratio of each divider is the change of
* the current into the cell at its summing node over the change of the current its drive
* source takes from its input node. The records "@ drive a", "@ drive b" print iop, ion
* (OUTP, OUTN), ia (AGND), idp, idn (the drive sources' currents), its (the sensor of
* bias.sp).
.lib {{RESLIB}} {{SECTION}}
.include {{NETLIST}}
{{OPTIONS}}
* reltol 1e-10 as bench dc (dc.sp: 1e-9 once left an R+C netlist's operating points unconverged)
.options reltol=1e-10 abstol=1e-15 vntol=1e-12
.temp {{MCTEMP}}
{{BIAS}}
X1 dp dn outp outn agnd 0 idiv
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}
VAGND agnd 0 dc {{VSUM}}
VFDP dp 0 dc {{VDPA}}
VFDN dn 0 dc {{VDNA}}

.control
set num_threads=1
set numdgt=15
{{DRAW}}
op
let iop = -i(voutp)
let ion = -i(voutn)
let ia = -i(vagnd)
let idp = i(vfdp)
let idn = i(vfdn)
let its = -i(vtsens)
echo "@ drive a"
print iop ion ia idp idn its
destroy all
alter vfdp dc={{VDPB}}
alter vfdn dc={{VDNB}}
op
let iop = -i(voutp)
let ion = -i(voutn)
let ia = -i(vagnd)
let idp = i(vfdp)
let idn = i(vfdn)
let its = -i(vtsens)
echo "@ drive b"
print iop ion ia idp idn its
destroy all
echo "@ end"
.endc
.end
