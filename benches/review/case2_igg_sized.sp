* case2_igg_sized.sp    review case 2, sized input clamp
* ----------------------------------------------------------------------------
* Schematic-level study of review case 2, a sized clamp for comparison.

.lib cornerMOShv.lib mos_tt
.temp 25

* pad clamp split, 10 um fingers
.param pad_ng = 20
.param pad_m  = 1

* source, 50 ohm
VSOURCE  source   0         dc 0 pulse(0 -3 100n 10n 10n 2u 10u)
RSOURCE  source   pad       50

* pad clamp, grounded gate
VPADCL   pad      pad_d     0
XMPAD    pad_d    0  0  0   sg13_hv_nmos w={200u/pad_m} l=0.45u ng={pad_ng} m={pad_m}

* series resistor, ideal in place of rppd
RSERIES  pad      core      200

* core clamp and receiver load
VCORECL  core     core_d    0
XMCORE   core_d   0  0  0   sg13_hv_nmos w=20u l=0.45u ng=2 m=1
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

* Rerun with the pad clamp as 20 separate 10 um devices. The model's bulk
* and junction resistances scale with ng/w, so the split moves the result.
alterparam pad_ng = 1
alterparam pad_m  = 20
reset
tran 1n 2.3u 0 1n
meas tran pad_v_m20        find v(pad)      at=2.1u
meas tran core_v_m20       find v(core)     at=2.1u
meas tran pad_clamp_i_m20  find i(vpadcl)   at=2.1u
meas tran core_clamp_i_m20 find i(vcorecl)  at=2.1u
.endc

.end
