* trigger_tau test case: a cap_cmim without its length
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u
X3 trig VSS cap_cmim w=25u
.ends clampcase
