* trigger_tau test case: the cap_cmim with no rppd
.subckt clampcase VDD VSS
X3 trig VSS cap_cmim l=20u w=25u
X5 gate trig VDD VDD sg13_hv_pmos w=10u l=0.45u
.ends clampcase
