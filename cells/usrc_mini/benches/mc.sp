* usrc_mini bench mc, chunk {{CHUNK}}: local mismatch (mos_{{MCCORNER}}_mismatch), {{MCTEMP}} C,
* VDD {{MCSUPPLY}} V, S1 (OUTP = I_A, OUTN = I_B). Sample k draws with
* `setseed {{SEED_BASE}}+k` then `reset`, so any sample re-runs alone with the same draw.
* Every record carries the read-back its = -i(vtsens) and vdd = v(vdd).
.lib {{MODELLIB}} mos_{{MCCORNER}}_mismatch
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.temp {{MCTEMP}}
* solver hint (bench-only): a start near the bias lines (plain Newton converges in about 12
* iterations instead of falling back to gmin stepping); the solution is the same
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{BIAS}}
VDA da 0 dc {{MCSUPPLY}}
VDAB dab 0 dc 0
VDB db 0 dc 0
VDBB dbb 0 dc {{MCSUPPLY}}
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}

.control
set numdgt=12
{{SAMPLES}}
echo "@ end"
.endc
.end
