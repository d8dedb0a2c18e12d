* usrc_mini check mc_check: gm/Id of the unit halves at {{MCCORNER}}, {{MCTEMP}} C, {{MCSUPPLY}} V, S1, for the
* Pelgrom prediction. Route 1: the reference current stepped by -/+ {{DREL}} (relative):
* gm/Id = d ln I_A / d V(UMIRR) (sources at VSS, so V(UMIRR) is their VGS). Route 2
* (schematic only): the PSP device's own gm and ids.
* Every record carries the read-back its = -i(vtsens) and vdd = v(vdd).
.lib {{MODELLIB}} mos_{{MCCORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
.temp {{MCTEMP}}
* solver hint (bench-only): start near the bias lines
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
op
let ia = -i(voutp)
let ib = -i(voutn)
let vg = v(umirr)
let its = -i(vtsens)
let vdd = v(vdd)
echo "@ nom"
print ia ib vg its vdd
{{DEVPRINT}}
destroy all
alter iref dc={{IREF_LO}}
op
let ia = -i(voutp)
let ib = -i(voutn)
let vg = v(umirr)
let its = -i(vtsens)
let vdd = v(vdd)
echo "@ lo"
print ia ib vg its vdd
destroy all
alter iref dc={{IREF_HI}}
op
let ia = -i(voutp)
let ib = -i(voutn)
let vg = v(umirr)
let its = -i(vtsens)
let vdd = v(vdd)
echo "@ hi"
print ia ib vg its vdd
echo "@ end"
.endc
.end
