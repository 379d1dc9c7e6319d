* no_path: the drain piece of XMN1 has no resistor to the rest of PAD
.subckt no_path PAD VDD VSS
R1 PAD PAD__p 4
R2 PAD__d1 PAD__d1x 3
XMN1 PAD__d1 ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMP1 PAD__p pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
.ends no_path
