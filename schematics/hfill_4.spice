* hfill_4    fill cell of 4 sites, bars only and no device
* Written from the circuit, apart from the layout.

.subckt hfill_4 VDD VSS
.ends hfill_4
