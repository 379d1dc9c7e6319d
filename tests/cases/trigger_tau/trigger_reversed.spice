* trigger_tau test case: trigger.spice with the rppd listed and wired the other way round
.subckt clampcase VDD VSS
X4 trig VSS cap_cmim l=20u w=25u m=2
X2 trig__p1 mid VSS rppd l=50u w=0.5u
X1 mid VDD__a1 VSS rppd l=100u w=0.5u postsim=1
X3 trig__p2 VSS__a3 cap_cmim l=20u w=25u
R1 trig__p1 trig__p2 1.5
R2 trig trig__p1 0.5
.ends clampcase
