* hend    row end cap, bars only and no device
* Written from the circuit, apart from the layout.

.subckt hend VDD VSS
.ends hend
