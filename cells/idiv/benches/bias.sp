* ---- bench bias of the idiv benches (bench-only ideal elements; the cell itself has none)
* condition read-back: temperature sensor, an ideal 1 kOhm with tc1 1e-3/K (tnom 27 C) at
* 1 V; every record prints its = -i(vtsens) (flow/sim.tcl hsim::readback). The divider
* alone has no supply: its records print no vdd (cell.tcl runs: supply 0); a deck with
* the array (bench ipath) adds the array's bias and supply itself and prints vdd.
VTSENS tsens 0 dc 1
RTSENS tsens 0 1k tc1=1e-3
* ---- end of bench bias
