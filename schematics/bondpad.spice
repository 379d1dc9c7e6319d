* bondpad    TopMetal2 bond pad, one net and no device
* Written from the circuit, apart from the layout.

.subckt bondpad PAD
.ends bondpad
