* no_output: only pre-driver devices, none at L = 0.6 um
.subckt no_output A PAD VDD VSS
R1 PAD PAD__d 2
XMN1 PAD__d A VSS VSS sg13_hv_nmos w=3.4u l=0.45u
XMP1 PAD__d A VDD VDD sg13_hv_pmos w=4.7u l=0.45u
.ends no_output
