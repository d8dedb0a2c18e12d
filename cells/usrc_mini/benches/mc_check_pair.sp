* usrc_mini check mc_check, paired Monte Carlo, chunk {{CHUNK}}: the samples of bench mc
* again (same kit devices in the same parse order, so `setseed {{SEED_BASE}}+k; reset` draws
* the same mismatch), measured another way: switch state S2 (unit A steered to OUTN
* through XSAN, unit B to OUTP through XSBP) and each output held at v_sum by an ideal
* transimpedance stage (gain {{GAIN}}, feedback resistor {{RF}} ohm, no temperature
* coefficient): a unit's current is read as the voltage across its feedback resistor,
* ua = V(on) - V(outn) (unit A), ub = V(op) - V(outp) (unit B).
* mos_{{MCCORNER}}_mismatch, {{MCTEMP}} C, VDD {{MCSUPPLY}} V. Every record carries the
* read-back its = -i(vtsens) and vdd = v(vdd).
.lib {{MODELLIB}} mos_{{MCCORNER}}_mismatch
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
.temp {{MCTEMP}}
* solver hint (bench-only): start near the bias lines and the stages' outputs
.nodeset v(umirr)=0.86 v(ucas)=1.2 v(op)={{VOUT0}} v(on)={{VOUT0}}
{{BIAS}}
* S2: DA low, DAB high (A to OUTN); DB high, DBB low (B to OUTP)
VDA da 0 dc 0
VDAB dab 0 dc {{MCSUPPLY}}
VDB db 0 dc {{MCSUPPLY}}
VDBB dbb 0 dc 0
* the summing-node reference and the two transimpedance stages
VSUMR vsr 0 dc {{VSUM}}
EOP op 0 vsr outp {{GAIN}}
RFP op outp {{RF}}
EON on 0 vsr outn {{GAIN}}
RFN on outn {{RF}}

.control
set numdgt=12
{{SAMPLES}}
echo "@ end"
.endc
.end
