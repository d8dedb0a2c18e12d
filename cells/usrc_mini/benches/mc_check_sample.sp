* ---- paired sample {{K}}
setseed {{SEED}}
reset
destroy all
op
let ua = v(on) - v(outn)
let ub = v(op) - v(outp)
let vsa = v(outn)
let vsb = v(outp)
let its = -i(vtsens)
let vdd = v(vdd)
echo "@ pair {{K}} {{SEED}}"
print ua ub vsa vsb its vdd
