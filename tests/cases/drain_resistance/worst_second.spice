* worst_second: the second NMOS and the second PMOS finger have the longer path
.subckt worst_second PAD VDD VSS
R1 PAD PAD__n1 2
R2 PAD PAD__n2 7
R3 PAD PAD__p1 3
R4 PAD PAD__p2 4
XMN1 PAD__n1 ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMN2 PAD__n2 ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMP1 PAD__p1 pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
XMP2 PAD__p2 pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
.ends worst_second
