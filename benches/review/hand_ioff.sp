* hand_ioff.sp    sg13_hv_nmos off-current per micrometre
* ----------------------------------------------------------------------------
* Second simulation for the hand check of the clamp off-leakage.

.lib cornerMOShv.lib mos_tt
.temp 27

* drains at 3.3 V, gate, source and body at 0
VWIDE    wide     0         3.3
VNARROW  narrow   0         3.3
VHALF    half     0         3.3

* Process Specification test structure, 10 um x 0.45 um
XMWIDE   wide     0  0  0   sg13_hv_nmos w=10u  l=0.45u ng=1 m=1

* igg clamp widths
XMNARROW narrow   0  0  0   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1
XMHALF   half     0  0  0   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

.control
set num_threads=1

* drain current per micrometre
op
let wide_per_um   = -i(vwide) / 10
let narrow_per_um = -i(vnarrow) / 1
let half_per_um   = -i(vhalf) / 0.5
let wide_log10    = log10(wide_per_um)
print wide_per_um narrow_per_um half_per_um wide_log10
.endc

.end
