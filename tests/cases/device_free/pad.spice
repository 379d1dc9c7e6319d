* pad.spice    schematic of a one-net pad, written for the device-free check
.subckt pad PAD
.ends pad
