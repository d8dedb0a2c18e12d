* usrc_mini extraction check (flow/extract.tcl): unit currents, tt 27 C, the same bench on
* the schematic and the R+C netlist. Case 1 DA=DB=3.3 V: I(OUTP) = A + B. Case 2 DB=0,
* DBB=3.3 V: I(OUTP) = A, I(OUTN) = B. Bench-only ideal sources.
.lib @LIB@ mos_tt
.include @NET@
Iref 0 UMIRR 16u
Icas 0 UCAS 4u
XMBC UCAS UCAS 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
VDA DA 0 3.3
VDAB DAB 0 0
VDB DB 0 3.3
VDBB DBB 0 0
VOP OUTP 0 0.7
VON OUTN 0 0.7
VVSS VSS 0 0
X1 UMIRR UCAS DA DAB DB DBB OUTP OUTN VSS usrc_mini
.control
set num_threads=1
op
let iop1 = -i(vop)
let ion1 = -i(von)
echo "RES iop1 $&iop1"
echo "RES ion1 $&ion1"
alter vdb dc=0
alter vdbb dc=3.3
op
let iop2 = -i(vop)
let ion2 = -i(von)
echo "RES iop2 $&iop2"
echo "RES ion2 $&ion2"
quit
.endc
.end
