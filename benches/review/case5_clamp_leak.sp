* case5_clamp_leak.sp    review case 5, rclamp NMOS off-leakage
* ----------------------------------------------------------------------------
* Schematic-level study of review case 5, the ring oscillator cannot be stopped.

.lib cornerMOShv.lib mos_tt
.temp 25

* terminals
VDRAIN   drain    0         3.3
VGATE    gate     0         0
VSOURCE  source   0         0
VBODY    body     0         0

* rclamp NMOS, 100 fingers of 10 um
XMCLAMP  drain gate source body sg13_hv_nmos w=1000u l=0.45u ng=100 m=1

.control
set num_threads=1

* off-leakage, Vds = 3.3 V, Vgs = 0
op
let drain_i  = -i(vdrain)
let source_i = i(vsource)
let body_i   = i(vbody)
let gate_i   = i(vgate)
print drain_i source_i body_i gate_i
.endc

.end
