* ---- bench bias (bench-only ideal sources; the cell itself has none)
* supply: feeds the ideal current sources and sets the switch-gate high level
VDD vdd 0 dc {{VDD0}}
* reference current into the mirror gate line
IREF vdd umirr dc {{IREF}}
* cascode bias replica: 4 uA into a diode-connected kit device (tracks the corner)
ICAS vdd ucas dc {{ICAS}}
XMBC ucas ucas 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
* condition read-back: temperature sensor, an ideal 1 kOhm with tc1 1e-3/K (tnom 27 C)
* at 1 V; every record prints its = -i(vtsens) and vdd = v(vdd) (flow/sim.tcl readback)
VTSENS tsens 0 dc 1
RTSENS tsens 0 1k tc1=1e-3
* the cell under test (pins UMIRR UCAS DA DAB DB DBB OUTP OUTN VSS)
X1 umirr ucas da dab db dbb outp outn 0 usrc_mini
* ---- end of bench bias
