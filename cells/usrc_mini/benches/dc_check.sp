* usrc_mini check dc_check, corner {{CORNER}}: one transient walks the switch gates
* through S1, S2, S3, S4 ({{W}} s each, {{TR}} s edges); OUTP and OUTN are each loaded by
* an ideal {{RL}} Ohm resistor from {{VL}} V; the currents are the voltages across the
* resistors divided by {{RL}} (no ammeters). Gate level = supply (B sources scale 0/1 PWLs).
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-12 method=gear
{{BIAS}}
* state sequence: S1 (DA DBB high), S2 (DAB DB), S3 (DA DB), S4 (DAB DBB)
VSA  sa  0 pwl({{PWL_DA}})
VSAB sab 0 pwl({{PWL_DAB}})
VSB  sb  0 pwl({{PWL_DB}})
VSBB sbb 0 pwl({{PWL_DBB}})
BDA  da  0 v = v(vdd) * v(sa)
BDAB dab 0 v = v(vdd) * v(sab)
BDB  db  0 v = v(vdd) * v(sb)
BDBB dbb 0 v = v(vdd) * v(sbb)
VLP lp 0 dc {{VL}}
VLN ln 0 dc {{VL}}
RLP lp outp {{RL}}
RLN ln outn {{RL}}

.control
set numdgt=12
set wr_singlescale
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
    destroy all
    tran {{TSTEP}} {{TSTOP}}
    let dp = v(lp) - v(outp)
    let dn = v(ln) - v(outn)
    wrdata tran_{$t}_{$v}.dat dp dn
    echo "@ {{CORNER}} $t $v done"
  end
end
echo "@ end"
.endc
.end
