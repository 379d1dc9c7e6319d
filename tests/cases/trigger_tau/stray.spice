* trigger_tau test case: a second rppd that the chain from the trigger net never reaches
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u
X2 VDD gate VSS rppd l=10u w=0.5u
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
