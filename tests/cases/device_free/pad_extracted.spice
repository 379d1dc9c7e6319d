* pad, extracted by Magic
.subckt pad PAD
Cw0 PAD untied_substrate 1.8921e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pad
