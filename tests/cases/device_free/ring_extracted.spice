* ring, extracted by Magic
.subckt ring 
Cw0 m1_6000_9472r m2_6000_9216r 5.0239e-13
Cw6 m1_6000_9472r untied_substrate 4.0771e-13
Rfloat0 untied_substrate 0 1e15
.ends ring
