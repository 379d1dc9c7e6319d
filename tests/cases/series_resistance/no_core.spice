* series_resistance test case: no CORE port
.subckt clampcase PAD VDD VSS
X1 PAD core VSS rppd l=2u w=2u
.ends clampcase
