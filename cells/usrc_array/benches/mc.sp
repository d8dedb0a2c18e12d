* usrc_array bench mc, chunk {{CHUNK}}: local mismatch (mos_{{MCCORNER}}_mismatch), {{MCTEMP}} C,
* VDD {{MCSUPPLY}} V, UCAS from the replica (ICAS into a diode-connected kit device).
* One operating point per sample at code 255: every unary unit steered to OUTP, every
* binary bit to DP; OUTP, OUTN, DP, DN held at v_sum by ideal sources. Each group's
* current is the current of its OUTP/DP switch devices (found by their gate pin, see
* cells/usrc_array/benches/mc.tcl); the pin currents of the same operating point check
* their sums. Sample k draws with `setseed {{SEED_BASE}}+k` then `reset`, so any sample
* re-runs alone with the same draw. Every record carries the read-back its = -i(vtsens),
* vdd = v(vdd) and ucas = v(ucas).
.lib {{MODELLIB}} mos_{{MCCORNER}}_mismatch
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
