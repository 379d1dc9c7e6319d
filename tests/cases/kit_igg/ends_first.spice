* kit_igg test case: .ends ahead of its .subckt
.ends secondary
.subckt secondary core iovss pad iovdd
X1 iovss core dantenna l=3.1u w=0.64u
.ends secondary
