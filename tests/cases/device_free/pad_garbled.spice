* pad, extracted by Magic, cut short in a capacitor line
.subckt pad PAD
Cw0 PAD
.ends pad
