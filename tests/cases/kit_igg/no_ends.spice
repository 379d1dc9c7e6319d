* kit_igg test case: a subcircuit that is never closed
.subckt secondary core iovss pad iovdd
X1 iovss core dantenna l=3.1u w=0.64u
