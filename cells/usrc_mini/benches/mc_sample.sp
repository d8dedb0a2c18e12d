* ---- sample {{K}}
setseed {{SEED}}
reset
destroy all
op
let ia = -i(voutp)
let ib = -i(voutn)
let its = -i(vtsens)
let vdd = v(vdd)
echo "@ sample {{K}} {{SEED}}"
print ia ib its vdd
