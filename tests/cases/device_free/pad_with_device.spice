* pad, extracted by Magic, with a diode that a pad must not hold
.subckt pad PAD
Cw0 PAD untied_substrate 1.8921e-13
XD1 untied_substrate PAD dantenna l=0.78u w=0.78u
.ends pad
