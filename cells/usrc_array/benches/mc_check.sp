* usrc_array check mc_check, job {{JOB}}: {{WHAT}}
* Transistor level: the switch gates set per code by ideal sources (gate level
* {{MCSUPPLY}} V), one op per code; OUTP, OUTN, DP, DN held at v_sum; each record prints the pin
* currents iop = I(OUTP), idp = I(DP) (the bench's Tcl divides DP by 16), ion, idn and the
* read-back its = -i(vtsens), vdd = v(vdd), ucas = v(ucas).
* {{SECTION}}, {{MCTEMP}} C, VDD {{MCSUPPLY}} V, UCAS from the replica.
.lib {{MODELLIB}} {{SECTION}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.temp {{MCTEMP}}
* solver hint (bench-only): a start near the bias lines; the solution is the same
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{BIAS}}
* the summing nodes and the divider inputs, held at v_sum
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}
VDP dp 0 dc {{VSUM}}
VDN dn 0 dc {{VSUM}}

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
