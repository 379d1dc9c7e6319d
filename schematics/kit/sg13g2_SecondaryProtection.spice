* written from the kit's CDL of sg13g2_SecondaryProtection, with the ports minus and plus named iovss and iovdd as the kit's layout labels them
* The CDL gives the series resistor as a res_rppd device, written here as the kit's rppd of 1 um by 2 um.
.subckt sg13g2_SecondaryProtection core iovss pad iovdd
XR0 pad core iovss rppd w=1u l=2u b=0 m=1
XD0 iovss core dantenna w=0.64u l=3.1u
XD1 core iovdd dpantenna w=0.64u l=4.98u
.ends sg13g2_SecondaryProtection
