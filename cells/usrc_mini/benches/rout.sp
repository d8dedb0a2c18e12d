* usrc_mini bench rout, corner {{CORNER}}: unit A steered to OUTP (S1); V(OUTP) swept
* {{VLO}}..{{VHI}} V in {{VSTEP}} V steps (compliance), operating points at v_sum -/+ {{DV}} V
* (output resistance) and at {{VREF}} V (the compliance reference current).
* Every record and every sweep row carries the read-back its = -i(vtsens) and vdd = v(vdd);
* the reference record also vref = v(OUTP) as the deck ran it.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
* solver hint (bench-only): a start near the bias lines lets plain Newton converge in about
* 12 iterations per operating point instead of 162 (from the default start it runs out its
* 100 iterations and falls back to gmin stepping); the solution is the same to 2e-10
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{BIAS}}
VDA da 0 dc 3.3
VDAB dab 0 dc 0
VDB db 0 dc 0
VDBB dbb 0 dc 3.3
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}

.control
set numdgt=12
set wr_singlescale
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
    alter vda dc=$v
    alter vdbb dc=$v
    destroy all
    dc voutp {{VLO}} {{VHI}} {{VSTEP}}
    let ip = -i(voutp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    wrdata sweep_{$t}_{$v}.dat ip its vdd
    destroy all
    alter voutp dc={{VM}}
    op
    let ip = -i(voutp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v lo"
    print ip its vdd
    destroy all
    alter voutp dc={{VP}}
    op
    let ip = -i(voutp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v hi"
    print ip its vdd
    destroy all
    alter voutp dc={{VREF}}
    op
    let ip = -i(voutp)
    let vref = v(outp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v ref"
    print ip vref its vdd
    alter voutp dc={{VSUM}}
  end
end
echo "@ end"
.endc
.end
