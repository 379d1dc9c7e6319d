* trigger_tau test case: the rppd runs from the trigger net to ground
.subckt clampcase VDD VSS
X1 trig VSS VSS rppd l=100u w=0.5u
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
