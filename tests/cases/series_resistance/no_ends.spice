* series_resistance test case: no .ends
.subckt clampcase PAD CORE VDD VSS
X1 PAD CORE VSS rppd l=2u w=2u
