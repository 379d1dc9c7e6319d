* no_subckt: elements with no subcircuit around them
R1 PAD PAD__d 2
XMN1 PAD__d ng VSS VSS sg13_hv_nmos w=10u l=0.6u
