* hinv_x2    two-finger 3.3 V inverter, Y = !A
* Written from the circuit, apart from the layout.

.subckt hinv_x2 A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMN2 Y A VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMP1 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
XMP2 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
.ends hinv_x2
