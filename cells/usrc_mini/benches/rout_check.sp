* usrc_mini check rout_check, corner {{CORNER}}: unit A in S1, at every temperature and supply
* (1) output resistance from an AC analysis (1 V ac on the OUTP source at 1 kHz,
*     Rout = 1/|I_ac|), OUTP at v_sum;
* (2) compliance by its own search: the reference operating point at V(OUTP) = {{VREF}} V,
*     threshold (1 - {{DROP}}) of its current, then {{NHALF}} halvings of {{BLO}}..{{BHI}} V by
*     operating points (I >= threshold: upper end moves down, else lower end moves up);
*     the final bracket is simulated again and printed (records blo, bhi).
* Every record carries the read-back its = -i(vtsens) and vdd = v(vdd) (the ac record those
* of the operating point the AC analysis was linearised at); the reference record also
* vref = v(OUTP) as the deck ran it. Values that must outlive a plot (threshold, bracket)
* are vectors of the const plot (`destroy all` keeps it; `$&v` would keep 6 digits only).
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-7 abstol=1e-16 vntol=1e-11
* solver hint (bench-only): a start near the bias lines lets plain Newton converge in about
* 12 iterations per operating point instead of 162 (from the default start it runs out its
* 100 iterations and falls back to gmin stepping, which stays in place should the hint
* not do); the solution is the same (measured: currents within 2e-10 relative)
.nodeset v(umirr)=0.86 v(ucas)=1.2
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
    alter voutp dc={{VSUM}}
    op
    let its = -i(vtsens)
    let vdd = v(vdd)
    set opp = $curplot
    ac lin 1 1k 1k
    let yac = mag(i(voutp))
    let yre = real(i(voutp))
    let its = {$opp}.its
    let vdd = {$opp}.vdd
    echo "@ {{CORNER}} $t $v ac"
    print yac yre its vdd
    destroy all
    alter voutp dc={{VREF}}
    op
    let iref = -i(voutp)
    let vref = v(outp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v ref"
    print iref vref its vdd
    set p = $curplot
    setplot const
    let thr = (1 - {{DROP}}) * {$p}.iref
    let lo = {{BLO}}
    let hi = {{BHI}}
    repeat {{NHALF}}
      let mid = (lo + hi) / 2
      alter voutp dc = const.mid
      op
      let d = -i(voutp) - const.thr
      let va = v(outp)
      set p = $curplot
      setplot const
      let dd = {$p}.d
      if dd >= 0
        let hi = {$p}.va
      else
        let lo = {$p}.va
      end
      destroy {$p}
    end
    alter voutp dc = const.lo
    op
    let ip = -i(voutp)
    let vo = v(outp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v blo"
    print ip vo its vdd
    destroy all
    alter voutp dc = const.hi
    op
    let ip = -i(voutp)
    let vo = v(outp)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v bhi"
    print ip vo its vdd
  end
end
echo "@ end"
.endc
.end
