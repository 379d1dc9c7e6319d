* kit_igg test case: two rppd where one is expected
.subckt secondary core iovss pad iovdd
X0 core mid iovss rppd l=1u w=1u
X3 mid pad iovss rppd l=1u w=1u
X1 iovss core dantenna l=3.1u w=0.64u
.ends secondary
