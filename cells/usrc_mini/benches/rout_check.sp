* usrc_mini check rout_check, corner {{CORNER}}: output resistance from an AC analysis
* (1 V ac on the OUTP source at 1 kHz, Rout = 1/|I_ac|), unit A in S1, OUTP at v_sum.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
{{BIAS}}
VDA da 0 dc 3.3
VDAB dab 0 dc 0
VDB db 0 dc 0
VDBB dbb 0 dc 3.3
VOUTP outp 0 dc {{VSUM}} ac 1
VOUTN outn 0 dc {{VSUM}}

.control
set numdgt=12
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
    alter vda dc=$v
    alter vdbb dc=$v
    destroy all
    ac lin 1 1k 1k
    let yac = mag(i(voutp))
    let yre = real(i(voutp))
    echo "@ {{CORNER}} $t $v ac"
    print yac yre
  end
end
echo "@ end"
.endc
.end
