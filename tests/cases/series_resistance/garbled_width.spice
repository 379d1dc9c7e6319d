* series_resistance test case: a width that is not a number
.subckt clampcase PAD CORE VDD VSS
X1 PAD CORE VSS rppd l=2u w=wide
.ends clampcase
