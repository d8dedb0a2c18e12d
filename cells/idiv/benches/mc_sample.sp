* ---- sample {{K}}: one draw, the two end codes of the binary half (a: 15 units on DP,
* none on DN; b: none on DP, 15 units on DN), one operating point each, the same draw
* (alter changes the sources only)
setseed {{SEED}}
reset
destroy all
echo "@ sample {{K}} {{SEED}}"
alter idp dc={{IFULL}}
alter idn dc=0
op
let ipa = -i(voutp)
let ina = -i(voutn)
let iinpa = i(vidp)
let iinna = i(vidn)
let vdpa = v(dp)
let vdna = v(dn)
print ipa ina iinpa iinna vdpa vdna
destroy all
alter idp dc=0
alter idn dc={{IFULL}}
op
let ipb = -i(voutp)
let inb = -i(voutn)
let iinpb = i(vidp)
let iinnb = i(vidn)
let vdpb = v(dp)
let vdnb = v(dn)
let its = -i(vtsens)
print ipb inb iinpb iinnb vdpb vdnb its
destroy all
