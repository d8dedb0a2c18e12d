* usrc_mini check comp_check, corner {{CORNER}}, {{TEMP}} C, VDD {{VDD}} V: unit A in S1,
* operating points at V(OUTP) = {{VREF}} V (reference), comp - 20 mV and comp + 20 mV.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
.temp {{TEMP}}
{{BIAS}}
VDA da 0 dc {{VDD}}
VDAB dab 0 dc 0
VDB db 0 dc 0
VDBB dbb 0 dc {{VDD}}
VOUTP outp 0 dc {{VREF}}
VOUTN outn 0 dc {{VSUM}}

.control
set numdgt=12
alter vdd dc={{VDD}}
op
let ip = -i(voutp)
echo "@ ref"
print ip
destroy all
alter voutp dc={{VBELOW}}
op
let ip = -i(voutp)
echo "@ below"
print ip
destroy all
alter voutp dc={{VABOVE}}
op
let ip = -i(voutp)
echo "@ above"
print ip
echo "@ end"
.endc
.end
