* series_resistance test case: an rppd outside the chain
.subckt clampcase PAD CORE VDD VSS
X1 PAD CORE VSS rppd l=2u w=2u
X2 VDD other VSS rppd l=1u w=2u
.ends clampcase
