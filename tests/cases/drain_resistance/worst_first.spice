* worst_first: the first NMOS and the first PMOS finger have the longer path
.subckt worst_first PAD VDD VSS
R1 PAD PAD__n1 7
R2 PAD PAD__n2 2
R3 PAD PAD__p1 4
R4 PAD PAD__p2 3
XMN1 PAD__n1 ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMN2 PAD__n2 ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMP1 PAD__p1 pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
XMP2 PAD__p2 pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
.ends worst_first
