* sealring    EdgeSeal ring around the die, no device
* Written from the circuit, apart from the layout.

.subckt sealring
.ends sealring
