* rclamp_ramp    rail clamp current on the 1 ms power-up ramp
* ----------------------------------------------------------------------------
* VDD rises from 0 V to the corner's supply in 1 ms, the power-up rise time
* stated for the die, through the same 10 ohm as the edge bench.  The peak
* is taken over the whole ramp; it includes the MIM's own charging current,
* about 16 nA.  The DC leakage is read 0.1 ms after the ramp.

.param rsource = 10
.param ramp = 1m
.param settle = 1.1m

* supply ramp and sensor
VRAMP    source   0      pwl(0 0 {ramp} {vdd})
RSOURCE  source   vdd    {rsource}
VSENSE   vdd      vcell  0
VVSS     vss      0      0

XDUT     vcell  vss  rclamp

.tran 1u {settle}

.meas tran peak_a  MAX i(vsense) FROM=0 TO=1m
.meas tran leak_a  FIND i(vsense) AT=1.1m
.meas tran peak_ua PARAM='1e6*peak_a'
.meas tran leak_na PARAM='1e9*leak_a'

.end
