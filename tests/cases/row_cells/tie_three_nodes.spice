* tie_three_nodes    a MOS line that lost its bulk node
* Written for tests/test_row_cells.py, which must refuse it.

.subckt htie HI LO VDD VSS
XMN LO HI VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
XMP HI LO VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
.ends htie
