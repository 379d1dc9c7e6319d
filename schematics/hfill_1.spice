* hfill_1    fill cell of 1 site, bars only and no device
* Written from the circuit, apart from the layout.

.subckt hfill_1 VDD VSS
.ends hfill_1
