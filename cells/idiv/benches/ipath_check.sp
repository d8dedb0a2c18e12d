* idiv check ipath_check, job {{JOB}}: {{WHAT}}
* Transistor and resistor level: the array (X1, its bench bias from cells/usrc_array/benches/
* bias.sp, the switch gates set per code by ideal sources at {{MCSUPPLY}} V) and the divider pair
* (X2) in one netlist, wired as in bench ipath: array DP, DN -> VLP, VLN (0 V) -> divider
* DP, DN; array OUTP, OUTN at v_sum (VOUTPA, VOUTNA), divider OUTP, OUTN at v_sum (VOUTP,
* VOUTN), AGND at v_sum (VAGND). One op per code; each record prints the pin currents
* ioa = I(VOUTPA), ina = I(VOUTNA), iodp = I(VOUTP), iodn = I(VOUTN) (into the cells),
* ilp = I(VLP), iln = I(VLN), iag, the divider inputs vdp, vdn and the read-back
* its = -i(vtsens), vdd = v(vdd), ucas = v(ucas).
* {{MOSSECTION}}, {{RESSECTION}}, {{MCTEMP}} C, VDD {{MCSUPPLY}} V, UCAS from the replica.
.lib {{MODELLIB}} {{MOSSECTION}}
.lib {{RESLIB}} {{RESSECTION}}
.include {{ARRNETLIST}}
.include {{NETLIST}}
* the netlists as the bench found them (their bytes and CRC-32, read back by the reduction)
{{NETSUMS}}
{{OPTIONS}}
{{SOLVER}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.temp {{MCTEMP}}
* solver hint (bench-only): a start near the bias lines; the solution is the same
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{ARRBIAS}}
* ---- the divider pair and its links (bench-only ideal sources)
X2 ddp ddn doutp doutn agnd 0 idiv
VLP ddp dp dc 0
VLN ddn dn dc 0
VOUTPA outp 0 dc {{VSUM}}
VOUTNA outn 0 dc {{VSUM}}
VOUTP doutp 0 dc {{VSUM}}
VOUTN doutn 0 dc {{VSUM}}
VAGND agnd 0 dc {{VSUM}}

.control
set numdgt=12
* the clock of the job (wall time of this single-thread process, ngspice's own), from
* before the draw to after the last code
echo "@ clock start"
rusage totalcputime
{{DRAW}}
{{CODES}}
echo "@ clock end"
rusage totalcputime
echo "@ end"
.endc
.end
