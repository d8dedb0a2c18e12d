* usrc_array check rout_check, corner {{CORNER}}, cascode bias {{MODE}} (fixed in the deck):
* per temperature, supply and pair of rout_check.tcl (one unary unit steered to OUTP, one
* bit to DP, the rest to OUTN / DN at v_sum; gates set by alter, level = supply):
* (1) the reference operating point at {{VREF}} V on OUTP and DP (record ref: both currents,
*     both voltages as they ran, the read-back);
* (2) output resistance from one AC analysis at {{FAC}} Hz, OUTP and DP at v_sum, 1 V ac on
*     both sources: yu = |I_ac(OUTP)|, yb = |I_ac(DP)| (record ac; the coupling between the
*     two pins at {{FAC}} Hz is below 1e-6 of either, measured 1e-4 at 1 kHz, capacitive);
* (3) compliance by its own search, OUTP and DP independently in the same operating points:
*     thresholds (1 - {{DROP}}) of the reference currents, {{NHALF}} halvings of {{BLO}}..{{BHI}} V
*     each (I >= threshold: the upper end moves down, else the lower end moves up); the
*     ends of the final brackets and the currents simulated there are kept in the const
*     plot (an end never simulated keeps current -1) and printed (record bracket).
* Values that must outlive a plot are vectors of the const plot (`destroy all` keeps it).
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
* solver hint (bench-only): a start near the mirror gate line; the replica's deck adds
* one for ucas (a nodeset on the ideal source's node of the lo / hi decks would fight it)
.nodeset v(umirr)=0.86
* only what the records use (the R+C netlist has 5870 nodes: smaller plots, about 10 %
* faster there)
.save i(voutp) i(vdp) v(outp) v(dp) i(vtsens) v(vdd) v(ucas)
{{BIAS}}
VOUTP outp 0 dc {{VSUM}} ac 1
VOUTN outn 0 dc {{VSUM}}
VDP dp 0 dc {{VSUM}} ac 1
VDN dn 0 dc {{VSUM}}

.control
set numdgt=12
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
