* written from the kit's CDL of sg13g2_RCClampResistor, with the 26 rppd of 1 um by 20 um that the kit's layout draws
* The CDL lists 30 rppd in series, the layout draws 26.  No tap lies in this cell, so the body node is its own.
.subckt sg13g2_RCClampResistor pin1 pin2
XR1 pin1 n1 sub rppd w=1u l=20u b=0 m=1
XR2 n1 n2 sub rppd w=1u l=20u b=0 m=1
XR3 n2 n3 sub rppd w=1u l=20u b=0 m=1
XR4 n3 n4 sub rppd w=1u l=20u b=0 m=1
XR5 n4 n5 sub rppd w=1u l=20u b=0 m=1
XR6 n5 n6 sub rppd w=1u l=20u b=0 m=1
XR7 n6 n7 sub rppd w=1u l=20u b=0 m=1
XR8 n7 n8 sub rppd w=1u l=20u b=0 m=1
XR9 n8 n9 sub rppd w=1u l=20u b=0 m=1
XR10 n9 n10 sub rppd w=1u l=20u b=0 m=1
XR11 n10 n11 sub rppd w=1u l=20u b=0 m=1
XR12 n11 n12 sub rppd w=1u l=20u b=0 m=1
XR13 n12 n13 sub rppd w=1u l=20u b=0 m=1
XR14 n13 n14 sub rppd w=1u l=20u b=0 m=1
XR15 n14 n15 sub rppd w=1u l=20u b=0 m=1
XR16 n15 n16 sub rppd w=1u l=20u b=0 m=1
XR17 n16 n17 sub rppd w=1u l=20u b=0 m=1
XR18 n17 n18 sub rppd w=1u l=20u b=0 m=1
XR19 n18 n19 sub rppd w=1u l=20u b=0 m=1
XR20 n19 n20 sub rppd w=1u l=20u b=0 m=1
XR21 n20 n21 sub rppd w=1u l=20u b=0 m=1
XR22 n21 n22 sub rppd w=1u l=20u b=0 m=1
XR23 n22 n23 sub rppd w=1u l=20u b=0 m=1
XR24 n23 n24 sub rppd w=1u l=20u b=0 m=1
XR25 n24 n25 sub rppd w=1u l=20u b=0 m=1
XR26 n25 pin2 sub rppd w=1u l=20u b=0 m=1
.ends sg13g2_RCClampResistor
