* hfill_2    fill cell of 2 sites, bars only and no device
* Written from the circuit, apart from the layout.

.subckt hfill_2 VDD VSS
.ends hfill_2
