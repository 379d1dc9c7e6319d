* case2_igg_small.sp    review case 2, 1 um pad clamp
* ----------------------------------------------------------------------------
* Schematic-level study of review case 2, the input clamp too small.

.lib cornerMOShv.lib mos_tt
.temp 25

* source, 50 ohm
VSOURCE  source   0         dc 0 pulse(0 -3 100n 10n 10n 2u 10u)
RSOURCE  source   pad       50

* pad clamp, grounded gate
VPADCL   pad      pad_d     0
XMPAD    pad_d    0  0  0   sg13_hv_nmos w=1u   l=0.45u ng=1 m=1

* series resistor, ideal in place of rppd
RSERIES  pad      core      200

* core clamp and receiver load
VCORECL  core     core_d    0
XMCORE   core_d   0  0  0   sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
CLOAD    core     0         100f

.control
set num_threads=1

* -3 V pulse, sampled at the end of the top
tran 1n 2.3u 0 1n
meas tran pad_v        find v(pad)          at=2.1u
meas tran core_v       find v(core)         at=2.1u
meas tran pad_clamp_i  find i(vpadcl)       at=2.1u
meas tran core_clamp_i find i(vcorecl)      at=2.1u
meas tran pad_v_min    min  v(pad)          from=100n to=2.11u
meas tran core_v_min   min  v(core)         from=100n to=2.11u

* pad leakage at 3.3 V
dc vsource 3.3 3.3 1
let pad_leak = i(vpadcl) + i(vcorecl)
print v(pad) pad_leak i(vpadcl) i(vcorecl)
.endc

.end
