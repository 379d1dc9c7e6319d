* odrv_no_vss    odrv_case without its VSS port
.subckt odrv_case A OE PAD VDD
X1 PAD__1 ng VSS__s VSS__b sg13_hv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=0.6u pre_layout=0
X2 VSS__s ng PAD__2 VSS__b sg13_hv_nmos ad=3p pd=14u as=2p ps=12u w=10u l=0.6u pre_layout=0
X3 PAD__3 pg VDD__s VDD__b sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=10u l=0.6u pre_layout=0
X4 PAD__3 pg VDD__s VDD__b sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=10u l=0.6u pre_layout=0
X5 ng A VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.45u pre_layout=0
R1 PAD PAD__1 1.0
R2 PAD PAD__2 1.0
R3 PAD PAD__3 0.5
R4 VSS VSS__m 2.0
R5 VSS__m VSS__s 1.0
R6 VSS__m VSS__b 3.0
R7 VDD VDD__s 4.0
R8 VDD__s VDD__b 5.0
C1 PAD VSS 1f
.ends odrv_case
