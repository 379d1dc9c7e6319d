* series_resistance test case: the chain stops short of CORE
.subckt clampcase PAD CORE VDD VSS
X1 PAD mid VSS rppd l=2u w=2u
X2 other CORE VSS rppd l=1u w=2u
.ends clampcase
