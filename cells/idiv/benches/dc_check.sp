* idiv check dc_check, resistor corner {{CORNER}}: the ratios by a transient and R_tot by a
* DC sweep (bench dc: separate operating points set by alter).
* Transient: the input currents of the two dividers step through the plateaus (each ending
* at the time given), I(DP) + I(DN) held from n15 to p15 (I(DP) ramps up as I(DN) ramps
* down, as the DAC's codes move the binary half's 15 units between DN and DP):
{{PLATEAUS}}
* (ramps of {{TRAMP}} s between plateaus of {{THOLD}} s; the reduction reads each plateau at
* its last time point before its end). OUTP, OUTN and AGND held at v_sum by ideal sources;
* the input is sunk by ideal current sources through 0 V ammeters. Written per temperature
* (tran_<t>.dat): time, the currents into the cell at OUTP and OUTN, the input currents,
* V(DP), V(DN), V(OUTP), V(OUTN), V(AGND), its (sensor of bias.sp).
* DC sweep with no input (sweep_<t>.dat): V(AGND) from {{SWLO}} to {{SWHI}} V in {{SWSTEP}} V
* steps; the sweep value, the currents at OUTP and OUTN, the input currents, V(OUTP),
* V(OUTN), V(AGND), its.
.lib {{RESLIB}} res_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
* Gear integration and a bounded step: the plateaus settle to the operating point (trap
* rang by 1e-6 of the ratio at the plateau ends); reltol 1e-10 as bench dc (dc.sp)
.options reltol=1e-10 abstol=1e-15 vntol=1e-12 method=gear
{{BIAS}}
X1 dp dn outp outn agnd 0 idiv
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}
VAGND agnd 0 dc {{VSUM}}
VAMP dp dpi dc 0
IRMP dpi 0 dc 0 pwl({{PWLP}})
VAMN dn dni dc 0
IRMN dni 0 dc 0 pwl({{PWLN}})

.control
set num_threads=1
set numdgt=15
set wr_singlescale
foreach t {{TEMPS}}
  option temp=$t
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
  let ip = -i(voutp)
  let in = -i(voutn)
  let iip = i(vamp)
  let iin = i(vamn)
  let its = -i(vtsens)
  wrdata tran_{$t}.dat ip in iip iin v(dp) v(dn) v(outp) v(outn) v(agnd) its
  destroy all
  dc vagnd {{SWLO}} {{SWHI}} {{SWSTEP}}
  let ip = -i(voutp)
  let in = -i(voutn)
  let iip = i(vamp)
  let iin = i(vamn)
  let its = -i(vtsens)
  wrdata sweep_{$t}.dat ip in iip iin v(outp) v(outn) v(agnd) its
  destroy all
  echo "@ {{CORNER}} $t done"
end
echo "@ end"
.endc
.end
