* usrc_mini bench dc, corner {{CORNER}}: unit currents in the four switch states
* S1 DA=1 DAB=0 DB=0 DBB=1  (OUTP = I_A, OUTN = I_B)
* S2 DA=0 DAB=1 DB=1 DBB=0  (OUTP = I_B, OUTN = I_A)
* S3 DA=1 DAB=0 DB=1 DBB=0  (both to OUTP, OUTN = leakage of two off switches)
* S4 DA=0 DAB=1 DB=0 DBB=1  (both to OUTN, OUTP = leakage of two off switches)
* Every record prints the sensor current its and the supply vdd of bias.sp with the
* currents: the reduction reads the temperature and supply back from them.
.lib {{MODELLIB}} mos_{{CORNER}}
.include {{NETLIST}}
{{OPTIONS}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
{{BIAS}}
VDA da 0 dc 0
VDAB dab 0 dc 0
VDB db 0 dc 0
VDBB dbb 0 dc 0
* summing nodes held at v_sum; the cell sinks I(OUTP) = -i(voutp)
VOUTP outp 0 dc {{VSUM}}
VOUTN outn 0 dc {{VSUM}}

.control
set numdgt=12
foreach t {{TEMPS}}
  option temp=$t
  foreach v {{SUPPLIES}}
    alter vdd dc=$v
    alter vda dc=$v
    alter vdab dc=0
    alter vdb dc=0
    alter vdbb dc=$v
    destroy all
    op
    let ip = -i(voutp)
    let in = -i(voutn)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v S1"
    print ip in its vdd
    alter vda dc=0
    alter vdab dc=$v
    alter vdb dc=$v
    alter vdbb dc=0
    destroy all
    op
    let ip = -i(voutp)
    let in = -i(voutn)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v S2"
    print ip in its vdd
    alter vda dc=$v
    alter vdab dc=0
    alter vdb dc=$v
    alter vdbb dc=0
    destroy all
    op
    let ip = -i(voutp)
    let in = -i(voutn)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v S3"
    print ip in its vdd
    alter vda dc=0
    alter vdab dc=$v
    alter vdb dc=0
    alter vdbb dc=$v
    destroy all
    op
    let ip = -i(voutp)
    let in = -i(voutn)
    let its = -i(vtsens)
    let vdd = v(vdd)
    echo "@ {{CORNER}} $t $v S4"
    print ip in its vdd
  end
end
echo "@ end"
.endc
.end
