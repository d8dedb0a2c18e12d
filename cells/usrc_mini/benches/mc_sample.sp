* ---- sample {{K}}
setseed {{SEED}}
reset
destroy all
op
let ia = -i(voutp)
let ib = -i(voutn)
echo "@ sample {{K}} {{SEED}}"
print ia ib
