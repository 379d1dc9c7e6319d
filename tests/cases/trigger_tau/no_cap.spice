* trigger_tau test case: the rppd with no cap_cmim
.subckt clampcase VDD VSS
X1 VDD trig VSS rppd l=100u w=0.5u
X5 gate trig VDD VDD sg13_hv_pmos w=10u l=0.45u
.ends clampcase
