* trigger_tau test case: the rppd chain stops on an inner net, short of any port
.subckt clampcase VDD VSS
X1 mid trig VSS rppd l=100u w=0.5u
X3 trig VSS cap_cmim l=20u w=25u
.ends clampcase
