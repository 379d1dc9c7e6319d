* trigger_tau test case: an rppd with bends
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u b=2
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
