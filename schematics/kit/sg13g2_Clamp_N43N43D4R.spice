* written from the kit's CDL of sg13g2_Clamp_N43N43D4R, with the port tie named iovss as the kit's layout labels it
* 172 NMOS of 4.4 um by 0.6 um and the gate's antenna diode; the ptap1 ring ties the substrate to iovss
.subckt sg13g2_Clamp_N43N43D4R gate pad iovss
XMN0 pad gate iovss iovss sg13_hv_nmos w=4.4u l=0.6u ng=1 m=172
XD0 iovss gate dantenna w=0.48u l=0.48u
.ends sg13g2_Clamp_N43N43D4R
