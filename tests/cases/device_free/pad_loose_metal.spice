* pad, extracted by Magic, with a ring joined to no port
.subckt pad PAD
Cw0 PAD untied_substrate 1.8921e-13
Cw1 m1_0_7000# untied_substrate 2.0e-14
.ends pad
