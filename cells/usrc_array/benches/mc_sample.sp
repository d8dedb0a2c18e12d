* ---- sample {{K}}
setseed {{SEED}}
reset
destroy all
op
let iop = -i(voutp)
let ion = -i(voutn)
let idp = -i(vdp)
let idn = -i(vdn)
let its = -i(vtsens)
let vdd = v(vdd)
let ucas = v(ucas)
{{DEVLETS}}
echo "@ sample {{K}} {{SEED}}"
print iop ion idp idn its vdd ucas
{{DEVPRINT}}
