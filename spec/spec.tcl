# Hovrat specification table: the only place limits and conditions live.
#
# Read by hovrat::spec_load (lib/hovrat.tcl), one command a line (a line may continue
# inside braces); every error names this file and the line.
#
#   condition <name> <value>
#   row <id> key value ...
#   item <id> key value ...   (what is not a figure: section items, at the end)
#
# Row keys (all required unless marked):
#   cell      the cell the row belongs to (dac = the whole converter, not built yet)
#   kind      binding | stretch   (stretch rows are measured and printed, gate nothing)
#   specified the specification's figure, as the specification states it
#   fig       (optional) the specification's number, in `unit`, where the specification gives one
#   limit     the limit in force, in `unit` (stays at the specification's figure; a
#             revision is allowed once, at the first milestone, by a factor of 2 at most)
#   unit      uA nA V mV MOhm % LSB mW us dB dBFS mm2 count
#   side      min (value >= limit passes) | max (value <= limit passes)
#   stat      typical | worst (over the bench's corners, temperatures, supplies)
#             | sigma (Monte Carlo) | mean+3sigma (Monte Carlo) | count | sign-off
#             (a Monte Carlo figure: the worst over the Monte Carlo conditions)
#   bench     the step whose result.tcl holds the figure (- : no bench yet)
#   figure    the figure's name in that result (SI units; see docs/flow.md)
#   netlists  the netlists it is gated on: schematic rc | layout (sign-off steps)
#   cond      the condition, in words (for the datasheet and the measurement plan)
#   why       (optional) where a limit not in the specification comes from
#   pending   (optional) what the figure still lacks (blocks still ideal): the unmet list
#             prints it
#   res       (optional) the figure's resolution in `unit` (its numerical noise floor):
#             the datasheet rounds to it and prints "< res" below it

# ------------------------------------------------------------------ conditions
condition corners         {tt ss ff sf fs}
condition corners_ci      {tt ss ff}
condition temps           {-40 27 125}
condition supplies        {3.0 3.3 3.6}
# Monte Carlo: the conditions, sample counts and seed base of every Monte Carlo bench (one
# block). A condition is {mos res temp supply}: cornerMOShv.lib mos_<mos>_mismatch,
# cornerRES.lib res_<res>_mismatch, temperature (C), supply (V); a bench takes the parts its
# decks hold (cells/<cell>/cell.tcl runs). Every Monte Carlo bench runs each condition with
# the same seeds (sample k: setseed seed_base+k; reset) and gates the worst; the datasheet
# names the condition. The first is the typical one (the hand analyses'): ties keep it.
# make runs mc_conditions, make test mc_conditions_ci (typical and two extremes).
# mc_samples_ci_cells: cell -> samples of make test where 40 cannot resolve the figure
# against its limit (the spine's pair sigma: one pair per sample). mc_skip_rc_ci: conditions
# of make test left out of the R+C runs (the CI machine's time: ss 125 C is the mildest for
# every MOS figure measured, and within 1 % of the worst for the divider's sigma); the
# unmet list names each as not run there, make runs it.
condition mc_conditions       {{tt typ 27 3.3} {ff bcs -40 3.3} {ss wcs 125 3.3} {tt typ -40 3.3} {ss wcs -40 3.3} {ff bcs 125 3.3}}
condition mc_conditions_ci    {{tt typ 27 3.3} {ff bcs -40 3.3} {ss wcs 125 3.3}}
condition mc_samples_full     400
condition mc_samples_ci       40
condition mc_samples_ci_cells {usrc_mini 200}
condition mc_skip_rc_ci       {{ss wcs 125 3.3}}
condition seed_base           1000
condition v_sum           0.70
# compliance: the lowest output voltage at which the unit stays within comp_drop of its
# current at comp_vref (row usrc_comp)
condition comp_vref       1.65
condition comp_drop       0.001
condition i_ref           16e-6
condition netlists        {schematic rc}
condition top_temp        125
# the cascode bias of the array benches (cells/usrc_array/benches/bias.sp): the replica
# (ucas_replica into a diode-connected hv nmos W/L 1/4 um) and the edges of the UCAS
# window the bias block must meet (rows bias_ucas_lo, bias_ucas_hi)
condition ucas_replica    4e-6
# window (bench scan of an ideal UCAS on a 10 mV grid, every corner, temperature, supply):
# every unit within 8 uA +- 1 % for 0.90..1.60 V, R_out >= 30 MOhm for 1.10..1.34 V,
# compliance <= 0.60 V only for 1.196..1.302 V, so compliance sets both edges. UCAS -
# V_GS(cascode) is the mirror device's V_DS: low, the mirror leaves saturation first at
# ss 125 C (largest V_GS); high, the cascode's source sits so high that the output needs
# more than 0.60 V at ff 125 C (smallest V_GS). The cascode V_GS spread over the corners
# (about 150 mV; the replica's UCAS spans 1.11..1.27 V) eats most of each corner's own
# 230-250 mV range. Edges 1.22 and 1.28 V keep 24 and 22 mV of UCAS (about 7 sigma of a
# cascode's random V_T) for the R+C netlist's drops: compliance <= 0.556 / 0.588 V and
# R_out >= 109 / 64 MOhm there.
condition ucas_window     {1.22 1.28}
# the resistor corners of the divider benches (cornerRES.lib res_<corner>): rppd sheet
# resistance typical, best case (234 ohm/sq) and worst case (286)
condition res_corners     {typ bcs wcs}
condition res_corners_ci  {typ bcs wcs}
# the RC corners of the post-layout (rc) runs: the kit's Magic extraction styles ngspice()
# (nom) and ngspice(hrhc|lrhc|hrlc|lrlc) (high/low wire and via R, high/low C;
# libs.tech/magic/ihp-sg13g2-extract.tech), paired with the device and resistor corners.
# Every post-layout figure is DC: C does not enter it, and the wiring moves it
# monotonically with the wire and via R, from the schematic (R = 0, gated too) to hr. So
# the worst case is at one end: every corner that sets a worst case takes hrhc (high R;
# high C, the slower end for a transient figure). Measured (ci, ss/ff 125 C; bcs, wcs):
# usrc_comp 0.5359 / 0.5364 / 0.5367 / 0.5375 V and usrc_rout 126.5 / 126.1 / 125.8 /
# 125.0 MOhm (schematic / lrlc / nom / hrhc), div_vdp 0.6203 (schematic) / 0.6199 (lrlc)
# / 0.6185 V (hrhc) at wcs, div_ratio_max 0.0019 % at bcs with hrhc (with lrlc bcs
# stays below typ's 0.0012 %);
# div_agnd (a tolerance that grows with the total R) has its worst at the schematic's
# end (bcs -40 C: 0.170 / 0.1703 / 0.1736 mV). The typical corners (tt, typ; the stat
# typical rows) take nom, as do the Monte Carlo runs (sigma rows at the typical
# condition). lrhc, hrlc and lrlc lie between the ends and are not run.
condition rc_pairs        {tt nom ss hrhc ff hrhc sf hrhc fs hrhc}
condition rc_res_pairs    {typ nom bcs hrhc wcs hrhc}
condition mc_rc_corner    nom
# the AGND offset the divider's dc bench measures the ratio's sensitivity with (V)
condition agnd_step       1e-3
# the divider's systematic ratio budget (its own error, rows div_ratio_*, plus the AGND
# change over the codes, row amp_agnd): the bench's AGND tolerance (row div_agnd) is the
# dV that takes |eps| to it (cells/idiv/sizing.tcl sections 2 and 5: 20 % of the divider's
# share of DNL, rounded down)
condition ratio_sys_max   0.0025

# ------------------------------------------------------------------ the DAC (the specification's rows)
row dnl      cell dac kind binding specified {DNL <= 0.5 LSB} fig 0.5 limit 0.5 unit LSB side max \
    stat mean+3sigma bench - figure dnl netlists {schematic rc} \
    cond {all 256 codes, Monte Carlo mismatch, the worst of the Monte Carlo conditions (mc_conditions)} \
    pending {the current path's share (array and divider) is row ipath_dnl; still ideal: the op-amp and R_F (ideal transimpedance), the switch drivers (ideal gate levels), the bias block (ideal I_REF and UCAS)}
row inl      cell dac kind binding specified {INL <= 0.5 LSB} fig 0.5 limit 0.5 unit LSB side max \
    stat mean+3sigma bench - figure inl netlists {schematic rc} \
    cond {end-point line, all 256 codes, Monte Carlo mismatch, the worst of the Monte Carlo conditions (mc_conditions)} \
    pending {the current path's share (array and divider) is row ipath_inl; still ideal: the op-amp and R_F (ideal transimpedance), the switch drivers (ideal gate levels), the bias block (ideal I_REF and UCAS)}
row fs_err   cell dac kind binding specified {full-scale error within 5 % across corners at -40 C and 125 C} fig 5 \
    limit 5 unit % side max stat worst bench - figure fs_err netlists {schematic rc} \
    cond {every corner at -40 C and 125 C (the kit's top modelled temperature), 3.0-3.6 V}
row settling cell dac kind binding specified {settling to 1/2 LSB within 2.5 us after a full-scale step} fig 2.5 \
    limit 2.5 unit us side max stat worst bench - figure t_settle netlists {schematic rc} \
    cond {full-scale step, every corner, temperature and supply}
row power    cell dac kind binding specified {total power <= 9.4 mW at any corner} fig 9.4 \
    limit 9.4 unit mW side max stat worst bench - figure p_total netlists {schematic rc} \
    cond {every corner, temperature and supply}
row vocm     cell dac kind binding specified {output common mode within 50 mV of target} fig 50 \
    limit 50 unit mV side max stat worst bench - figure vocm_err netlists {schematic rc} \
    cond {every code, corner, temperature and supply}
row sndr     cell dac kind stretch specified {SNDR >= 48 dB} fig 48 limit 48 unit dB side min \
    stat typical bench - figure sndr netlists {schematic rc} \
    cond {coherent FFT of a full-scale sine, tt 27 C 3.3 V}
row sfdr     cell dac kind stretch specified {SFDR >= 55 dBFS} fig 55 limit 55 unit dBFS side min \
    stat typical bench - figure sfdr netlists {schematic rc} \
    cond {coherent FFT of a full-scale sine, tt 27 C 3.3 V}
row area     cell dac kind stretch specified {area <= 0.23 mm2} fig 0.23 limit 0.23 unit mm2 side max \
    stat typical bench - figure area netlists layout \
    cond {DAC core with bias block, drawn}
row iref_acc cell dac kind stretch specified {I_REF accuracy (no figure)} limit 5 unit % side max \
    stat worst bench - figure iref_err netlists {schematic rc} \
    cond {I_REF 16 uA after the 3-bit R_0 trim, every corner, temperature and supply} \
    why {no figure in the specification: the 3-bit trim on R_0 should hold I_REF within 5 %}
row mirror_rout cell dac kind stretch specified {mirror output resistance (no figure)} limit 1.9 \
    unit MOhm side min stat worst bench - figure rout_fs netlists {schematic rc} \
    cond {full scale (all sources on one side), at the summing-node voltage} \
    why {the spine cell's 30 MOhm per 16-LSB unit, for the 16 units of full scale in parallel}

# ------------------------------------------------------------------ the spine cell usrc_mini
# Hand analysis: cells/usrc_mini/sizing.tcl (sections 1-7); each limit below is computed
# there (sizing dict key `limits`) and tests/test_spec.tcl ties the two.
row usrc_i_min  cell usrc_mini kind binding specified {unary unit 16 LSB = 8 uA (LSB 0.5 uA)} \
    limit 7.92 unit uA side min stat worst bench dc figure i_unit_min netlists {schematic rc} \
    cond {I_REF 16 uA ideal, both units, both switch states, outputs at v_sum} \
    why {8 uA - 1 %: the mirror's systematic error (VDS matched by the cascoded reference; sizing.tcl section 7)}
row usrc_i_max  cell usrc_mini kind binding specified {unary unit 16 LSB = 8 uA (LSB 0.5 uA)} \
    limit 8.08 unit uA side max stat worst bench dc figure i_unit_max netlists {schematic rc} \
    cond {I_REF 16 uA ideal, both units, both switch states, outputs at v_sum} \
    why {8 uA + 1 % (sizing.tcl section 7)}
row usrc_leak   cell usrc_mini kind binding specified {(none: from the LSB)} \
    limit 5 unit nA side max stat worst bench dc figure i_leak_max netlists {schematic rc} \
    cond {off switch, its output at v_sum} \
    why {1 % of an LSB (sizing.tcl section 6)}
row usrc_ab_sys cell usrc_mini kind binding specified {(none: from DNL/INL)} \
    limit 0.1 unit % side max stat worst bench dc figure ab_sys_max netlists {schematic rc} res 0.0001 \
    cond {|I_A - I_B| / I without mismatch: the layout's systematic error} \
    why {common centroid: the systematic A-B error must stay 5 x below the random single-unit budget (sizing.tcl section 7)}
row usrc_sigma  cell usrc_mini kind binding specified {(none: from DNL/INL <= 0.5 LSB)} \
    limit 0.68 unit % side max stat sigma bench mc figure sigma_pair netlists {schematic rc} \
    cond {sigma of (I_A - I_B)/I over the Monte Carlo samples, the worst of the Monte Carlo conditions (mc_conditions)} \
    why {Pelgrom budget: sqrt(2) x sigma_U,max = sqrt(2) x 0.48 % (sizing.tcl section 2)}
row usrc_rout   cell usrc_mini kind binding specified {(none: from INL)} \
    limit 30 unit MOhm side min stat worst bench rout figure rout_min netlists {schematic rc} \
    cond {unit A on OUTP, dV/dI at v_sum} \
    why {15 units x 0.1 V / R_out <= 0.1 LSB (sizing.tcl section 5)}
row usrc_comp   cell usrc_mini kind binding specified {(none: from the 2 V output swing)} \
    limit 0.60 unit V side max stat worst bench rout figure comp_max netlists {schematic rc} \
    cond {lowest output voltage with the unit within 0.1 % of its value at 1.65 V} \
    why {summing nodes at <= 0.7 V for 2 V per output at VDD 3.0 V (sizing.tcl section 4)}

# sign-off gates of the spine cell
row usrc_drc    cell usrc_mini kind binding specified {(sign-off)} limit 0 unit count side max \
    stat sign-off bench drc figure faults netlists layout \
    cond {KLayout full deck, every rule group run (main, FEOL, BEOL, non-precheck, off-grid, angle, pin, forbidden, recommended, extra, antenna), no density or fill}
row usrc_lvs    cell usrc_mini kind binding specified {(sign-off)} limit 1 unit count side min \
    stat sign-off bench lvs figure match netlists layout \
    cond {KLayout deck, deep mode, devices, sizes and pin names against the CDL form; the CDL .subckt port order and the layout top-level pins against the declared pins}
row usrc_geom   cell usrc_mini kind binding specified {(sign-off)} limit 0 unit count side max \
    stat sign-off bench geom figure faults netlists layout \
    cond {dummy ring complete around the active array, no metal over the source devices, A B and R on one common centroid in the sizing's placement}
row usrc_ext    cell usrc_mini kind binding specified {(sign-off)} limit 1 unit count side min \
    stat sign-off bench extract figure verified netlists layout \
    cond {Magic R+C extraction: pins, devices and sizes equal the schematic's; DC unit currents within 0.5 % of the schematic's}

# ------------------------------------------------------------------ the unit-source array usrc_array
# Hand analysis: cells/usrc_array/sizing.tcl (sections 1-7); each limit below is computed
# there (sizing dict key `limits`) and tests/test_spec.tcl ties the two.
row arr_i_min   cell usrc_array kind binding specified {unary unit 16 LSB = 8 uA (LSB 0.5 uA)} \
    limit 7.92 unit uA side min stat worst bench dc figure i_unit_min netlists {schematic rc} \
    cond {I_REF 16 uA ideal, every unit and bit unit, UCAS replica and both window edges, outputs at v_sum} \
    why {8 uA - 1 %: the mirror's systematic error (sizing.tcl section 7)}
row arr_i_max   cell usrc_array kind binding specified {unary unit 16 LSB = 8 uA (LSB 0.5 uA)} \
    limit 8.08 unit uA side max stat worst bench dc figure i_unit_max netlists {schematic rc} \
    cond {I_REF 16 uA ideal, every unit and bit unit, UCAS replica and both window edges, outputs at v_sum} \
    why {8 uA + 1 % (sizing.tcl section 7)}
row arr_wt_sys  cell usrc_array kind binding specified {binary weights 1:2:4:8} \
    limit 0.1 unit % side max stat worst bench dc figure wt_sys_max netlists {schematic rc} res 0.0001 \
    cond {|I_Bj / (2^j x mean unary unit) - 1| without mismatch, every bit} \
    why {systematic weight error 5 x below the random single-unit budget sigma_U,max (sizing.tcl section 7)}
row arr_leak    cell usrc_array kind binding specified {(none: from the LSB)} \
    limit 5 unit nA side max stat worst bench dc figure i_leak_max netlists {schematic rc} \
    cond {off switch of every unit, its output at v_sum} \
    why {1 % of an LSB (sizing.tcl section 7)}
row arr_sigma   cell usrc_array kind binding specified {(none: from DNL/INL <= 0.5 LSB)} \
    limit 0.68 unit % side max stat sigma bench mc figure sigma_pair netlists {schematic rc} \
    cond {sigma of (I_Ui - I_Uj)/I over unary unit pairs and Monte Carlo samples, the worst of the Monte Carlo conditions (mc_conditions), UCAS replica} \
    why {Pelgrom budget of the whole DAC: sqrt(2) x sigma_U,max (sizing.tcl section 2)}
row arr_dnl     cell usrc_array kind binding specified {DNL <= 0.5 LSB (the array's share)} \
    limit 0.44 unit LSB side max stat mean+3sigma bench mc figure dnl_m3s netlists {schematic rc} \
    cond {max |DNL| over 256 codes per sample, transistor-level unit currents, ideal /16 and transimpedance, the worst of the Monte Carlo conditions (mc_conditions)} \
    why {the array's 80 % of the DNL variance: 0.5 x sqrt(0.8) rounded down (sizing.tcl section 2)}
row arr_inl     cell usrc_array kind binding specified {INL <= 0.5 LSB (the array's share)} \
    limit 0.44 unit LSB side max stat mean+3sigma bench mc figure inl_m3s netlists {schematic rc} \
    cond {max |INL| (end-point) over 256 codes per sample, transistor-level unit currents, ideal /16 and transimpedance, the worst of the Monte Carlo conditions (mc_conditions)} \
    why {the array's 80 % of the INL variance: 0.5 x sqrt(0.8) rounded down (sizing.tcl section 2)}
row arr_rout    cell usrc_array kind binding specified {(none: from INL)} \
    limit 30 unit MOhm side min stat worst bench rout figure rout_min netlists {schematic rc} \
    cond {units U1 U8 U12 U15 on OUTP and every bit on DP (per unit), dV/dI at v_sum, UCAS replica and both window edges} \
    why {15 units x 0.1 V / R_out <= 0.1 LSB (sizing.tcl section 7)}
row arr_comp    cell usrc_array kind binding specified {(none: from the 2 V output swing)} \
    limit 0.60 unit V side max stat worst bench rout figure comp_max netlists {schematic rc} \
    cond {units U1 U8 U12 U15 on OUTP and every bit on DP: lowest output voltage with the unit within 0.1 % of its value at 1.65 V, UCAS replica and both window edges} \
    why {summing nodes at <= 0.7 V for 2 V per output at VDD 3.0 V (sizing.tcl section 7)}
row arr_drc     cell usrc_array kind binding specified {(sign-off)} limit 0 unit count side max \
    stat sign-off bench drc figure faults netlists layout \
    cond {KLayout full deck, every rule group run (main, FEOL, BEOL, non-precheck, off-grid, angle, pin, forbidden, recommended, extra, antenna), no density or fill}
row arr_lvs     cell usrc_array kind binding specified {(sign-off)} limit 1 unit count side min \
    stat sign-off bench lvs figure match netlists layout \
    cond {KLayout deck, deep mode, devices, sizes and pin names against the CDL form; the CDL .subckt port order and the layout top-level pins against the declared pins}
row arr_geom    cell usrc_array kind binding specified {(sign-off)} limit 0 unit count side max \
    stat sign-off bench geom figure faults netlists layout \
    cond {dummy ring complete around the 8 x 8 array, no metal over the source devices, every unit, bit and the reference on one common centroid in the sizing's placement}
row arr_ext     cell usrc_array kind binding specified {(sign-off)} limit 1 unit count side min \
    stat sign-off bench extract figure verified netlists layout \
    cond {Magic R+C extraction: pins, devices and sizes equal the schematic's; DC unit currents within 0.5 % of the schematic's}

# ------------------------------------------------------------------ the divider pair idiv
# Hand analysis: cells/idiv/sizing.tcl (sections 1-7); each limit below is computed there
# (sizing dict key `limits`) and tests/test_spec.tcl ties the two. The ratio error eps is
# the DAC's: in the DAC I(DP) + I(DN) is always the binary half's 15 units, so the ratio
# is the change of I(OUTP) per unit of I(DP) moved from DN to DP, eps_P = 16 (I(OUTP)[15
# units on DP] - I(OUTP)[15 units on DN]) / 15 units - 1 (likewise N), with OUTP, OUTN,
# AGND at v_sum; it holds what the AGND wiring the two dividers share couples from one to
# the other. The resistor corners are condition res_corners.
row div_ratio_typ cell idiv kind binding specified {15:1 divider (1/16 of the binary half to the summing node)} \
    limit 0.12 unit % side max stat typical bench dc figure ratio_err_typ netlists {schematic rc} res 0.0001 \
    cond {|eps| of divider P and N, res_typ 27 C, OUTP OUTN AGND at v_sum, the 15 units moved between DN and DP} \
    why {half of the systematic 20 % of the divider's share of DNL (0.5 sqrt(0.15) LSB / 15.06 LSB per eps at the major carry; sizing.tcl section 2)}
row div_ratio_max cell idiv kind binding specified {15:1 divider (1/16 of the binary half to the summing node)} \
    limit 0.12 unit % side max stat worst bench dc figure ratio_err_max netlists {schematic rc} res 0.0001 \
    cond {|eps| of divider P and N, every resistor corner and temperature, 15 units and 1 unit moved between DN and DP} \
    why {as div_ratio_typ, at every corner and temperature (sizing.tcl section 2)}
row div_pn cell idiv kind binding specified {(none: symmetric divider pair)} \
    limit 0.12 unit % side max stat worst bench dc figure pn_err_max netlists {schematic rc} res 0.0001 \
    cond {|r_P / r_N - 1|, every resistor corner and temperature} \
    why {the P against N difference is a ratio error of one side: the divider's own systematic share (sizing.tcl section 2)}
row div_sigma cell idiv kind binding specified {(none: from DNL/INL <= 0.5 LSB)} \
    limit 0.34 unit % side max stat sigma bench mc figure sigma_ratio netlists {schematic rc} \
    cond {sigma of eps over the Monte Carlo samples, divider P and N pooled, the worst of the Monte Carlo conditions (mc_conditions) (resistor corner and temperature)} \
    why {80 % of the divider's share of DNL at 3 sigma (sizing.tcl section 2)}
row div_vdp cell idiv kind binding specified {(none: the binary sources' compliance)} \
    limit 0.60 unit V side min stat worst bench dc figure vdp_min netlists {schematic rc} \
    cond {V(DP) (V(DN)) with the largest binary current (15 units at row arr_i_max's limit) on it and none on the other, every resistor corner and temperature, OUTP OUTN AGND at v_sum} \
    why {the array's compliance limit (row arr_comp): the drop across the divider must keep the binary sources inside it (sizing.tcl section 4)}
row div_agnd cell idiv kind binding specified {(none: the AGND tolerance the op-amp block meets)} \
    limit 0.08 unit mV side min stat worst bench dc figure dv_agnd_tol netlists {schematic rc} res 0.001 \
    cond {the largest change of V(AGND) - V(OUTP) (either sign) between the codes with 15 units on DP and on DN that keeps |eps| within the systematic budget (condition ratio_sys_max) together with the divider's own error, every resistor corner and temperature} \
    why {the tolerance row amp_agnd of the op-amp block must meet: half of the systematic share (sizing.tcl section 5)}
row ipath_dnl cell idiv kind binding specified {DNL <= 0.5 LSB (the current path's share)} \
    limit 0.48 unit LSB side max stat mean+3sigma bench ipath figure dnl_m3s netlists {schematic rc} \
    cond {max |DNL| over 256 codes per sample of the differential output I(OUTP) - I(OUTN), array and both dividers at transistor and resistor level in one netlist, the same sample k for both, ideal transimpedance, the worst of the Monte Carlo conditions (mc_conditions)} \
    why {the array's and the divider's 80 + 15 % of the DNL variance: 0.5 sqrt(0.95) rounded down (cells/usrc_array/sizing.tcl section 2)}
row ipath_inl cell idiv kind binding specified {INL <= 0.5 LSB (the current path's share)} \
    limit 0.48 unit LSB side max stat mean+3sigma bench ipath figure inl_m3s netlists {schematic rc} \
    cond {max |INL| (end-point) over 256 codes per sample of I(OUTP) - I(OUTN), array and both dividers in one netlist, the same sample k for both, ideal transimpedance, the worst of the Monte Carlo conditions (mc_conditions)} \
    why {the array's and the divider's 80 + 15 % of the INL variance: 0.5 sqrt(0.95) rounded down (cells/usrc_array/sizing.tcl section 2)}
row div_drc     cell idiv kind binding specified {(sign-off)} limit 0 unit count side max \
    stat sign-off bench drc figure faults netlists layout \
    cond {KLayout full deck, every rule group run (main, FEOL, BEOL, non-precheck, off-grid, angle, pin, forbidden, recommended, extra, antenna), no density or fill}
row div_lvs     cell idiv kind binding specified {(sign-off)} limit 1 unit count side min \
    stat sign-off bench lvs figure match netlists layout \
    cond {KLayout deck, deep mode, resistors, sizes and pin names against the CDL form; the CDL .subckt port order and the layout top-level pins against the declared pins}
row div_geom    cell idiv kind binding specified {(sign-off)} limit 0 unit count side max \
    stat sign-off bench geom figure faults netlists layout \
    cond {2 x 31 unit bodies on one lattice between end dummies, no metal over a body, every role by connectivity in the sizing's placement, mirror-symmetric about the centre column, every role's centroid on the axis}
row div_ext     cell idiv kind binding specified {(sign-off)} limit 1 unit count side min \
    stat sign-off bench extract figure verified netlists layout \
    cond {Magic R+C extraction with the rppd heads counted once: pins, resistors and sizes equal the schematic's; divider ratios and drops within the stated windows of the schematic's}

# ------------------------------------------------------------------ the op-amp and AGND follower (not built)
row amp_agnd cell amp kind binding specified {(none: the divider's AGND tolerance)} \
    limit 0.08 unit mV side max stat worst bench - figure dv_agnd netlists {schematic rc} \
    cond {the change of V(AGND) - V(OUTP) and of V(AGND) - V(OUTN) across the 256 codes, every corner, temperature and supply} \
    why {the divider's tolerance (row div_agnd; cells/idiv/sizing.tcl section 5): a dV that does not change with the code adds dV / R_tot to both summing nodes (offset, output common mode: row vocm), which end-point DNL and INL do not see}

# ------------------------------------------------------------------ the bias block (not built)
# The UCAS window the array's benches ran at its edges (condition ucas_window): the bias
# block inherits it.
row bias_ucas_lo cell bias kind binding specified {(none: the array's cascode bias window)} \
    limit 1.22 unit V side min stat worst bench - figure ucas_min netlists {schematic rc} \
    cond {UCAS over every corner, temperature and supply, array loaded} \
    why {the low edge of ucas_window: below 1.196 V the array's compliance leaves row arr_comp (the mirror leaves saturation, ss 125 C; cells/usrc_array bench rout)}
row bias_ucas_hi cell bias kind binding specified {(none: the array's cascode bias window)} \
    limit 1.28 unit V side max stat worst bench - figure ucas_max netlists {schematic rc} \
    cond {UCAS over every corner, temperature and supply, array loaded} \
    why {the high edge of ucas_window: above 1.302 V the array's compliance leaves row arr_comp (ff 125 C; cells/usrc_array bench rout)}

# ------------------------------------------------------------------ items (not rows)
# What the specification asks for that is not a figure: its blocks and cells, the planted
# faults its acceptance section lists, its acceptance runs, its views, and the items it
# sets for the next release. The unmet list prints every item not done; an item of kind
# release blocks `make release` (flow/report.tcl release) like a row, an item of kind next
# is printed apart and blocks nothing.
#
#   item <id> kind release|next what {the specification's words} done {criterion ...} \
#       ?note {what exists instead, or what it still lacks}?
#
# An item is done when every criterion of `done` holds (hovrat::criterion_met):
#   {cell <cell>}            cells/<cell>/cell.tcl exists: the cell is built
#   {variant <cell> <name>}  the cell declares layout variant <name> (cell.tcl variants) and
#                            the gate it names gave the declared verdict
#                            (build/<cell>/<gate>/<name>/result.tcl)
#   {case <cell> <name>}     the planted netlist tests/cases/<cell>_<name>.sim.spice exists
#   {bench <cell> <bench>}   the cell declares the bench, it ran on every netlist it declares
#                            (a result with figures, in the unmet list's mode) and every
#                            binding row of that bench is met
#   {file <path>}            the file exists (a path relative to the project root)

# blocks and cells of the tile
item bandgap kind release what {bandgap reference of the bias chain} \
    done {{cell bandgap}}
item vi_conv kind release what {V-I converter: I_REF 16 uA from the bandgap voltage across R_0} \
    done {{cell vi}} \
    note {the array and divider benches take an ideal I_REF}
item bias kind release what {bias block: the array's cascode bias UCAS inside the window (rows bias_ucas_lo, bias_ucas_hi)} \
    done {{cell bias}} \
    note {the array benches take UCAS from an ideal replica (cells/usrc_array/benches/bias.sp)}
item opamp kind release what {fully differential op-amp with CMFB (transimpedance stage, AGND follower; row amp_agnd)} \
    done {{cell amp}} \
    note {the current path's benches end in an ideal transimpedance}
item r_f kind release what {R_F ~15.7 kOhm in rppd per side (2 V per output)} \
    done {{cell rf}}
item decoder kind release what {4-bit thermometer decoder of the unary half} \
    done {{cell decoder}}
item drivers kind release what {switch drivers of every unary unit and binary bit} \
    done {{cell drivers}} \
    note {the benches set the switch gates to ideal levels}
item dac kind release what {the DAC core assembled: array, divider pair, decoder, drivers, op-amp with R_F (the DAC rows)} \
    done {{cell dac}}
item trim kind release what {3-bit trim of R_0 (I_REF accuracy, stretch row iref_acc)} \
    done {{cell trim}}
item mux kind release what {analog test mux} \
    done {{cell mux}}
item pads kind release what {sg13g2_io pads of the tile} \
    done {{cell pads}}
item tile kind release what {the test tile: DAC, bias chain, trim, test mux and pads} \
    done {{cell tile}}
item meas_plan kind release what {measurement plan of the tile} \
    done {{file docs/measurement_plan.md}}
item views kind release what {the tile's views: layout, CDL and simulation netlists, datasheet} \
    done {{cell tile} {file cells/tile/datasheet.md}}

# planted faults of the acceptance section, each with the case or variant that plants it
# and the test that holds the gate catching it (and its just-inside twin)
item fault_unit_wide kind release what {one unary unit 10 % wide in the netlist (DNL)} \
    done {{case usrc_array wideU1} {case usrc_array wideU1_in} {file tests/test_array_faults.tcl} {bench usrc_array mc}}
item fault_ratio14 kind release what {the divider ratio drawn 14:1 (DNL at the major carries)} \
    done {{case idiv ratio14} {case idiv ratio_in} {file tests/test_idiv_faults.tcl} {file tests/test_ipath_faults.tcl} {bench idiv ipath}}
item fault_rf_rsil kind release what {R_F drawn in rsil instead of rppd (full-scale error over temperature)} \
    done {{cell rf} {case rf rsil} {file tests/test_rf_faults.tcl}} \
    note {no cell draws R_F yet; the gate that must catch it is row fs_err (no bench yet)}

# acceptance runs
item run_carries kind release what {transistor-level transient runs at the major carries 15-16, 127-128 and 239-240} \
    done {{bench idiv carries}} \
    note {bench ipath_check takes DC operating points at codes 0, 7, 8, 15, 16, 127, 128, 239, 240, 255 (gates set by alter, one op per code); no deck runs a transient there}

# next release (printed apart, blocks nothing now)
item opt_10bit kind next what {10-bit option, 6+4 segmentation (63 unary units, 4-bit binary half)} \
    done {{cell dac10}}
item port_sky130 kind next what {port of the bias chain to sky130} \
    done {{cell bias_sky130}}
