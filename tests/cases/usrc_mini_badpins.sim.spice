* pins in the wrong order
.subckt usrc_mini UMIRR UCAS DAB DA DB DBB OUTP OUTN VSS
.ends
