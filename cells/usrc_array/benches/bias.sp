* ---- bench bias (bench-only ideal sources; the cell itself has none)
* supply: feeds the ideal current sources and sets the switch-gate high level
VDD vdd 0 dc {{VDD0}}
* reference current into the mirror gate line
IREF vdd umirr dc {{IREF}}
* cascode bias, one of (spec conditions ucas_replica, ucas_window):
*   replica  ICAS (ucas_replica) into a diode-connected kit device (tracks the corner)
*   lo / hi  an ideal source at an edge of the UCAS window the bias block must meet
* or all three in one deck, switched by alter (common.tcl: arr::ucas_switched, ucas_select)
{{UCASBIAS}}
* condition read-back: temperature sensor, an ideal 1 kOhm with tc1 1e-3/K (tnom 27 C)
* at 1 V; every record prints its = -i(vtsens), vdd = v(vdd) and ucas = v(ucas)
VTSENS tsens 0 dc 1
RTSENS tsens 0 1k tc1=1e-3
* switch gates: one ideal source per gate pin, set by the bench (a code or a state)
{{GATES}}
* the cell under test
X1 umirr ucas {{GATENODES}} outp outn dp dn 0 usrc_array
* ---- end of bench bias
