* two_ports.spice    schematic of a cell of two nets and no device
.subckt two_ports A B
.ends two_ports
