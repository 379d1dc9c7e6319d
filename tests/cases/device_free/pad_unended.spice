* pad, extracted by Magic, with no .ends
.subckt pad PAD
Cw0 PAD untied_substrate 1.8921e-13
