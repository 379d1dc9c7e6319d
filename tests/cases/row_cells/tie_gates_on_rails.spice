* tie_gates_on_rails    tie outputs driven by gates wired straight to the rails
* Written for tests/test_row_cells.py, which must find both gates.

.subckt htie HI LO VDD VSS
XMN LO VDD VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMP HI VSS VDD VDD
+ sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
.ends htie
