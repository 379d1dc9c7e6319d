* kit_igg test case: a secondary protection as Magic writes it
.subckt secondary core iovss pad iovdd
X0 core pad iovss rppd l=2u w=1u
X1 iovss core dantenna l=3.1u w=0.64u
X2 core iovdd dpantenna l=0.64u w=4.98u
Cw0 core iovdd 1.30436e-15
.ends secondary
