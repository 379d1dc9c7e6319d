* pad, extracted by Magic, whose label was lost
.subckt pad
Cw0 m6_0_7000# untied_substrate 1.8921e-13
.ends pad
