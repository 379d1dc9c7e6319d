* trigger_tau test case: an rppd written without its body terminal
.subckt clampcase VDD VSS
X1 VDD trig rppd l=100u w=0.5u
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
