* ladder: two PAD bus sections with a drain strap on each, and one PMOS strap
.subckt ladder A OE PAD VDD VSS
R1 PAD PAD__a 1
R2 PAD__a PAD__b 2
R3 PAD__a PAD__d1 3
R4 PAD__b PAD__d2 3
R5 PAD PAD__p 5
C1 PAD__d1 VSS 1.2f
* output fingers, the second listed with its drain as source
XMN1 PAD__d1 ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMN2 VSS ng PAD__d2 VSS sg13_hv_nmos w=10u l=0.6u
XMP1 PAD__p pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
* one grid step longer than an output device, so not counted
XMN3 PAD__b ng VSS VSS sg13_hv_nmos w=10u l=0.605u
* pre-driver
XMP2 pg A VDD VDD sg13_hv_pmos w=4.7u l=0.45u
.ends ladder
