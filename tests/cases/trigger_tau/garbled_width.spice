* trigger_tau test case: an rppd width that is no number
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=wide
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
