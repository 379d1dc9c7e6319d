* series_resistance test case, ports in another order: two rppd in series from PAD to CORE, with wiring
.subckt clampcase VSS VDD CORE PAD
X1 PAD__a1 mid VSS rppd l=2u w=2u postsim=1
X2 mid CORE__p1 VSS rppd l=1u
+ w=2u
X3 PAD__a2 VSS VSS VSS sg13_hv_nmos w=10u l=0.45u
R1 PAD PAD__a1 1.5
R2 PAD PAD__a2 0.5
R3 CORE__p1 CORE 2.0
C1 CORE VSS 1f
.ends clampcase
