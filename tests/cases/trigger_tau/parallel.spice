* trigger_tau test case: two rppd in parallel, which the chain refuses
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u
X2 VDD trig VSS rppd l=100u w=0.5u
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
