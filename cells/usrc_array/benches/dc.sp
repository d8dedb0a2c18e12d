* usrc_array bench dc, corner {{CORNER}}: every unit's current through the pins.
* OUTP, OUTN, DP, DN held at v_sum by ideal sources; the cell sinks I(pin) = -i(v<pin>).
* Per temperature, supply and cascode bias mode (replica, window lo, window hi: the
* switched bias of common.tcl, selected by alter) the switch gates step through the states
* of dc.tcl (gate level = supply, set by alter):
*   S0        every unary unit to OUTN, every bit to DN (OUTP, DP: off-switch leakage)
*   S<k>      k = 1..15: unit U<k> alone to OUTP (I(OUTP) = I_U<k>); for k = 1..4 bit
*             B<k-1> alone to DP (I(DP) = I_B<k-1>), else every bit to DN
*   S16       every unit to OUTP, every bit to DP (OUTN, DN: off-switch leakage)
* Every record prints the four pin currents with the read-back its = -i(vtsens),
* vdd = v(vdd) and ucas = v(ucas).
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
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
.save i(voutp) i(voutn) i(vdp) i(vdn) i(vtsens) v(vdd) v(ucas)
{{BIAS}}
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}
VDP dp 0 dc {{VSUM}}
VDN dn 0 dc {{VSUM}}

.control
set numdgt=12
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
{{STATES}}
  end
end
echo "@ end"
.endc
.end
