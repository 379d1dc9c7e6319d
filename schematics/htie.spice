* htie    tie cell, HI = 1 and LO = 0
* Written from the circuit, apart from the layout.  Each gate is tied
* through the other device, never straight to a rail.

.subckt htie HI LO VDD VSS
XMN LO HI VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMP HI LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
.ends htie
