* tie_unended    a subcircuit without its .ends
* Written for tests/test_row_cells.py, which must refuse it.

.subckt htie HI LO VDD VSS
XMN LO HI VSS VSS sg13_hv_nmos w=1.04u l=0.45u ng=1 m=1
