* trigger_tau test case: a cap_cmim field that is no parameter
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u
X3 trig VSS cap_cmim l=20u 25u
.ends clampcase
