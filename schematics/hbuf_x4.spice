* hbuf_x4    two-stage 3.3 V buffer, X = A
* Written from the circuit, apart from the layout.  AN is the first-stage output.

.subckt hbuf_x4 A X VDD VSS
* first stage, two fingers
XMN1 AN A VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMN2 AN A VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMP1 AN A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
XMP2 AN A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
* second stage, four fingers
XMN3 X AN VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMN4 X AN VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMN5 X AN VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMN6 X AN VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMP3 X AN VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
XMP4 X AN VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
XMP5 X AN VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
XMP6 X AN VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
.ends hbuf_x4
