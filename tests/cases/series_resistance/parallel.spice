* series_resistance test case: two rppd side by side from PAD
.subckt clampcase PAD CORE VDD VSS
X1 PAD CORE VSS rppd l=2u w=2u
X2 PAD CORE__a1 VSS rppd l=2u w=2u
.ends clampcase
