* usrc_array bench rout, corner {{CORNER}}: output resistance and compliance of units on
* OUTP and bits on DP. Per temperature, supply and cascode bias mode (the switched bias of
* common.tcl, selected by alter) and per pair of rout.tcl (one unary unit steered to OUTP,
* one bit to DP, everything else to OUTN / DN at v_sum): V(OUTP) swept {{VLO}}..{{VHI}} V in
* {{VSTEP}} V steps with DP following it (EDP copies V(OUTP); the bit's current is read in
* the 0 V ammeter VDPM), operating points at v_sum -/+ {{DV}} V (output resistance) and at
* {{VREF}} V (the compliance reference current).
* Every record and every sweep row carries the read-back its = -i(vtsens), vdd = v(vdd) and
* ucas = v(ucas); the reference record also vref = v(outp) and vrefd = v(dp) as they ran.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
* solver hint (bench-only): a start near the bias lines (no gmin stepping)
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{BIAS}}
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}
EDP dpx 0 outp 0 1
VDPM dpx dp dc 0
VDN dn 0 dc {{VSUM}}

.control
set numdgt=12
set wr_singlescale
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
{{PAIRS}}
  end
end
echo "@ end"
.endc
.end
