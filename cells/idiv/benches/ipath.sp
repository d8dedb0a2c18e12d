* idiv bench ipath, chunk {{CHUNK}}: the DAC core's current path, the unit-source array
* and the 15:1 divider pair in one netlist; local mismatch of both (mos_{{MCCORNER}}_mismatch,
* res_{{MCRESCORNER}}_mismatch), {{MCTEMP}} C, VDD {{MCSUPPLY}} V, I_REF ideal, UCAS from the replica.
* The array (X1) gets its bench bias as its own benches write it (cells/usrc_array/benches/
* bias.sp: VDD, IREF into UMIRR, the replica cascode bias, one ideal source per switch
* gate, the temperature sensor). Its binary half reaches the summing nodes only through
* the divider pair (X2):
*   array DP -> VLP (0 V, reads the binary current I_DP) -> divider DP   (likewise DN, VLN)
*   array OUTP at v_sum through VOUTPA, array OUTN through VOUTNA
*   divider OUTP at v_sum through VOUTP, divider OUTN through VOUTN, AGND through VAGND
* (every summing source dc v_sum; VOUTP and VOUTN are the divider's: cell.tcl conditions
* reads v_sum from VOUTP). Sample k: `setseed {{SEED_BASE}}+k; reset` draws the array's
* transistors and the divider's resistors in one draw (parse order: X1, then X2), then an
* op at code 255 (every unary unit to OUTP, every bit to DP: the 19 group currents from
* the OUTP/DP switch devices, r_P = I(divider OUTP) / I(VLP)) and, after `alter` of the
* gates, an op at code 0 (every unit to OUTN, every bit to DN: r_N = I(divider OUTN) /
* I(VLN)). Each record prints the read-back its = -i(vtsens), vdd = v(vdd), ucas = v(ucas).
.lib {{MODELLIB}} mos_{{MCCORNER}}_mismatch
.lib {{RESLIB}} res_{{MCRESCORNER}}_mismatch
.include {{ARRNETLIST}}
.include {{NETLIST}}
* the netlists as the bench found them (their bytes and CRC-32, read back by the reduction)
{{NETSUMS}}
{{OPTIONS}}
{{SOLVER}}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.temp {{MCTEMP}}
* solver hint (bench-only): a start near the bias lines; the solution is the same
.nodeset v(umirr)=0.86 v(ucas)=1.2
{{ARRBIAS}}
* ---- the divider pair and its links (bench-only ideal sources)
X2 ddp ddn doutp doutn agnd 0 idiv
VLP ddp dp dc 0
VLN ddn dn dc 0
VOUTPA outp 0 dc {{VSUM}}
VOUTNA outn 0 dc {{VSUM}}
VOUTP doutp 0 dc {{VSUM}}
VOUTN doutn 0 dc {{VSUM}}
VAGND agnd 0 dc {{VSUM}}

.control
set numdgt=12
* the clock of the sample loop (wall time, this single-thread process): rusage's
* "Total elapsed time" before the first and after the last sample
echo "@ clock start"
rusage totalcputime
{{SAMPLES}}
echo "@ clock end"
rusage totalcputime
echo "@ end"
.endc
.end
