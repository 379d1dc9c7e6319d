* two_ports, extracted by Magic, ports in the other order
.subckt two_ports B A
Cw0 A B 1e-15
.ends two_ports
