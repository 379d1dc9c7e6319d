* trigger_tau test case: an rppd parameter that the hand check does not know
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u ps=0.2u
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
