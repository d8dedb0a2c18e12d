* idiv bench mc, chunk {{CHUNK}}: local mismatch of both dividers (cornerRES.lib
* res_{{MCRES}}_mismatch), {{MCTEMP}} C, no supply. Two operating points per sample, the
* binary half's two end codes: a, the full input ({{IFULL}} A, 15 units) sunk out of DP and
* none out of DN; b, the other way round (ideal current sources through 0 V ammeters, set
* by alter); OUTP, OUTN, AGND held at v_sum by ideal sources. Sample k draws with
* `setseed {{SEED_BASE}}+k` then `reset` (every rppd unit of the netlist drawn again, in
* parse order), so any sample re-runs alone with the same draw. Every record prints, per
* state (suffix a, b), the currents into the cell at OUTP and OUTN (ip, in), the input
* currents (iinp, iinn), V(DP), V(DN), and the read-back its = -i(vtsens).
.lib {{RESLIB}} res_{{MCRES}}_mismatch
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
VIDP dp dpi dc 0
IDP dpi 0 dc 0
VIDN dn dni dc 0
IDN dni 0 dc 0

.control
set num_threads=1
set numdgt=15
* the clock of the sample loop (wall time, this single-thread process): rusage's
* "Total elapsed time" before the first and after the last sample
echo "@ clock start"
rusage totalcputime
{{SAMPLES}}
echo "@ clock end"
rusage totalcputime
echo "@ end"
.endc
.end
