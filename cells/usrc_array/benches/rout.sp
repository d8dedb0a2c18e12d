* usrc_array bench rout, corner {{CORNER}}: output resistance and compliance of units on
* OUTP and bits on DP. Per temperature, supply and cascode bias mode (the switched bias of
* common.tcl, selected by alter) and per pair of rout.tcl (one unary unit steered to OUTP,
* one bit to DP, everything else to OUTN / DN at v_sum): V(OUTP) swept {{VLO}}..{{VHI}} V in
* {{VSTEP}} V steps (the grid holds v_sum and its neighbours: output resistance and
* compliance) with DP following it (EDP copies V(OUTP); the bit's current is read in the
* 0 V ammeter VDPM), then one operating point at {{VREF}} V (the compliance reference).
* Every record and every sweep row carries the read-back its = -i(vtsens), vdd = v(vdd) and
* ucas = v(ucas); the reference record also vref = v(outp) and vrefd = v(dp) as they ran.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
* reltol 1e-9: at 1e-6 one point of a DC sweep on an R+C netlist (Magic extracts its R
* network in a run-dependent order) converged 0.07 % off its neighbours (ss -40 C 3.0 V,
* UCAS hi, U8 at 0.46 V: a 2.6 mV compliance step against the check); 1e-9 costs no time
.options reltol=1e-9 abstol=1e-15 vntol=1e-10
* solver (dc.tcl etc. fill it by netlist): KLU on the R+C netlist (an operating point of its
* 8000 elements 0.17 s instead of 0.35 s with Sparse 1.3), Sparse 1.3 on the schematic
* (KLU hit singular pivots on PSP's internal noise nodes there: gmin stepping, slower)
{{SOLVER}}
* solver hint (bench-only): a start near the bias lines lets Newton converge without
* gmin stepping (0.024 s per operating point instead of 0.115 s, schematic). Not on
* ucas: BCAS drives it, and a nodeset on a source-driven node sent nearly every
* operating point of the R+C netlist into gmin and source stepping (measured)
.nodeset v(umirr)=0.86 v(urep)=1.2
* only what the records use (the R+C netlist has 5870 nodes: smaller plots, about 10 %
* faster there)
.save i(voutp) i(vdpm) v(outp) v(dp) i(vtsens) v(vdd) v(ucas)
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
