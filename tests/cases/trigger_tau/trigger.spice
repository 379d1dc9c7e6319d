* trigger_tau test case: two rppd in series and two cap_cmim, with wiring
.subckt clampcase VDD VSS
X1 VDD__a1 mid VSS rppd l=100u w=0.5u postsim=1
X2 mid trig__p1 VSS rppd l=50u
+ w=0.5u
X3 trig__p2 VSS__a3 cap_cmim l=20u w=25u
X4 trig VSS cap_cmim l=20u w=25u m=2
X5 gate trig VDD VDD sg13_hv_pmos w=10u l=0.45u
R1 trig__p1 trig__p2 1.5
R2 trig trig__p1 0.5
C1 trig VSS 1f
.ends clampcase
