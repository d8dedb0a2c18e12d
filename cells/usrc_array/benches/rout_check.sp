* usrc_array check rout_check, corner {{CORNER}}, cascode bias {{MODE}} (fixed in the deck):
* per temperature, supply and pair of rout_check.tcl (one unary unit steered to OUTP, one
* bit to DP, the rest to OUTN / DN at v_sum; gates set by alter, level = supply):
* (1) output resistance from AC analyses at 1 kHz, OUTP and DP at v_sum: 1 V ac on the
*     OUTP source alone (yu = |I_ac(OUTP)|), then on the DP source alone (yb = |I_ac(DP)|);
* (2) compliance by its own search, OUTP and DP independently in the same operating
*     points: the reference point at {{VREF}} V on both, thresholds (1 - {{DROP}}) of each
*     current, then {{NHALF}} halvings of {{BLO}}..{{BHI}} V for each (I >= threshold: the upper
*     end moves down, else the lower end moves up); the final brackets are simulated again
*     and printed (records blo, bhi: both pins at their lower / upper ends).
* Every record carries the read-back its = -i(vtsens), vdd = v(vdd), ucas = v(ucas) (the ac
* records those of the operating point the AC analysis was linearised at). Values that must
* outlive a plot (thresholds, brackets) are vectors of the const plot.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{BIAS}}
VOUTP outp 0 dc {{VSUM}} ac 1
VOUTN outn 0 dc {{VSUM}}
VDP dp 0 dc {{VSUM}} ac 0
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
