* usrc_array check dc_check, corner {{CORNER}}, cascode bias {{MODE}}: one DC transfer sweep
* of the walk source VSEL ({{NPTS}} points 0, 1, ..) steps the switch gates (B sources, gate
* level = supply) through the walk of dc_check.tcl; OUTP, OUTN, DP, DN are each held at
* v_sum by an ideal transimpedance stage: a VCVS of gain {{GAIN}} (input v_sum - node)
* drives an ideal {{RF}} Ohm feedback resistor into the node, so the current the cell sinks
* at a node is (V(tia) - V(node)) / {{RF}} (no ammeter, no operating point).
* Written per temperature and supply: sel, the four stage voltages across R_F, the four
* node voltages, its (sensor current of bias.sp), v(vdd), v(ucas).
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-12
* solver (dc.tcl etc. fill it by netlist): KLU on the R+C netlist (an operating point of its
* 8000 elements 0.17 s instead of 0.35 s with Sparse 1.3), Sparse 1.3 on the schematic
* (KLU hit singular pivots on PSP's internal noise nodes there: gmin stepping, slower)
{{SOLVER}}
* solver hint (bench-only): a start near the mirror gate line; the replica's deck adds
* one for ucas (a nodeset on the ideal source's node of the lo / hi decks would fight it)
.nodeset v(umirr)=0.86
* only what the records use (the R+C netlist has 5870 nodes: smaller plots, about 10 %
* faster there)
.save v(tiap) v(outp) v(tian) v(outn) v(tiadp) v(dp) v(tiadn) v(dn) i(vtsens) v(vdd) v(ucas)
{{BIAS}}
VSEL sel 0 dc 0
* transimpedance stages: the reference is v_sum, the stages hold the nodes at it
VTREF tref 0 dc {{VSUM}}
ETP tiap 0 tref outp {{GAIN}}
RFP tiap outp {{RF}}
ETN tian 0 tref outn {{GAIN}}
RFN tian outn {{RF}}
ETDP tiadp 0 tref dp {{GAIN}}
RFDP tiadp dp {{RF}}
ETDN tiadn 0 tref dn {{GAIN}}
RFDN tiadn dn {{RF}}

.control
set numdgt=15
set wr_singlescale
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
    dc vsel 0 {{SELMAX}} 1
    let rp = v(tiap) - v(outp)
    let rn = v(tian) - v(outn)
    let rdp = v(tiadp) - v(dp)
    let rdn = v(tiadn) - v(dn)
    let its = -i(vtsens)
    wrdata walk_{$t}_{$v}.dat rp rn rdp rdn v(outp) v(outn) v(dp) v(dn) its v(vdd) v(ucas)
    destroy all
    echo "@ {{CORNER}} {{MODE}} $t $v done"
  end
end
echo "@ end"
.endc
.end
