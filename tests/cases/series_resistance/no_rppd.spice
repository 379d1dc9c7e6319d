* series_resistance test case: no rppd
.subckt clampcase PAD CORE VDD VSS
X3 PAD VSS VSS VSS sg13_hv_nmos w=10u l=0.45u
R1 PAD CORE 200
.ends clampcase
