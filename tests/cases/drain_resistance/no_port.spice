* no_port: PAD pieces but no PAD port
.subckt no_port A OE VDD VSS
R1 PAD PAD__d 2
R2 PAD PAD__p 4
XMN1 PAD__d ng VSS VSS sg13_hv_nmos w=10u l=0.6u
XMP1 PAD__p pg VDD VDD sg13_hv_pmos w=15.5u l=0.6u
.ends no_port
