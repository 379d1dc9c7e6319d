* ring.spice    schematic of a seal ring, which has no net that LVS takes
.subckt ring
.ends ring
