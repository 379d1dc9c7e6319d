* hdff_x1    rising-edge master-slave D flip-flop, Q = D on rising CLK
* Written from the circuit, apart from the layout.  Q is the slave latch node.

.subckt hdff_x1 CLK D Q VDD VSS
* clock inverters: CN = !CLK, CP = CLK
XI1N CN CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XI1P CN CLK VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
XI2N CP CN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XI2P CP CN VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
* master: input gate open while CLK is low
XT1N D CN M1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XT1P D CP M1 VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
XMIN M2 M1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMIP M2 M1 VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
* master feedback, a clocked inverter enabled while CLK is high
XMF1N M1 M2 XN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMF2N XN CP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMF1P M1 M2 XP VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
XMF2P XP CN VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
* slave: input gate open while CLK is high
XT2N M2 CP S1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XT2P M2 CN S1 VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
XSIN Q S1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XSIP Q S1 VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
* slave feedback, a clocked inverter enabled while CLK is low
XSF1N S1 Q YN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XSF2N YN CN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XSF1P S1 Q YP VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
XSF2P YP CP VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1 m=1
.ends hdff_x1
