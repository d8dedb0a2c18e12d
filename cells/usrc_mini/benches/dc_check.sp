* usrc_mini check dc_check, corner {{CORNER}}: one transient walks the switch gates through
* the states of dc_check.tcl's gate table ({{W}} s each, {{TR}} s edges; each step toggles
* one switch pair). OUTP and OUTN are each held at v_sum by an ideal transimpedance stage:
* a VCVS of gain {{GAIN}} (input v_sum - node) drives an ideal {{RF}} Ohm feedback resistor
* into the node, so the current the cell sinks at the node is (V(tia) - V(node)) / {{RF}}
* (no ammeter, no operating point). Gate level = supply (B sources scale 0/1 PWLs).
* Written per temperature and supply: time, V(tiap)-V(outp), V(tian)-V(outn), V(outp),
* V(outn), its (sensor current of bias.sp), v(vdd).
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-12 method=gear
{{BIAS}}
VSA  sa  0 pwl({{PWL_DA}})
VSAB sab 0 pwl({{PWL_DAB}})
VSB  sb  0 pwl({{PWL_DB}})
VSBB sbb 0 pwl({{PWL_DBB}})
BDA  da  0 v = v(vdd) * v(sa)
BDAB dab 0 v = v(vdd) * v(sab)
BDB  db  0 v = v(vdd) * v(sb)
BDBB dbb 0 v = v(vdd) * v(sbb)
* transimpedance stages: the reference is v_sum, the stages hold the nodes at it
VTREF tref 0 dc {{VSUM}}
ETP tiap 0 tref outp {{GAIN}}
RFP tiap outp {{RF}}
ETN tian 0 tref outn {{GAIN}}
RFN tian outn {{RF}}

.control
set numdgt=12
set wr_singlescale
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
    destroy all
    tran {{TSTEP}} {{TSTOP}}
    let dp = v(tiap) - v(outp)
    let dn = v(tian) - v(outn)
    let its = -i(vtsens)
    wrdata tran_{$t}_{$v}.dat dp dn v(outp) v(outn) its v(vdd)
    echo "@ {{CORNER}} $t $v done"
  end
end
echo "@ end"
.endc
.end
