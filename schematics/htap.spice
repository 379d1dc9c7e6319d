* htap    tap cell, bars with extra substrate ties and no device
* Written from the circuit, apart from the layout.

.subckt htap VDD VSS
.ends htap
