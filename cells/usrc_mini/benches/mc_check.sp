* usrc_mini check mc_check: gm/Id of the unit halves at {{MCCORNER}}, {{MCTEMP}} C, {{MCSUPPLY}} V, S1, for the
* Pelgrom prediction. Route 1: the reference current stepped by -/+ {{DREL}} (relative):
* gm/Id = d ln I_A / d V(UMIRR) (sources at VSS, so V(UMIRR) is their VGS). Route 2
* (schematic only): the PSP device's own gm and ids.
.lib {{MODELLIB}} mos_{{MCCORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
.temp {{MCTEMP}}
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
echo "@ nom"
print ia ib vg
{{DEVPRINT}}
destroy all
alter iref dc={{IREF_LO}}
op
let ia = -i(voutp)
let ib = -i(voutn)
let vg = v(umirr)
echo "@ lo"
print ia ib vg
destroy all
alter iref dc={{IREF_HI}}
op
let ia = -i(voutp)
let ib = -i(voutn)
let vg = v(umirr)
echo "@ hi"
print ia ib vg
echo "@ end"
.endc
.end
