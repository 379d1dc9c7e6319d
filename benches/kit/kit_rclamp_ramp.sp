* kit_rclamp_ramp    kit rail clamp current on the 1 ms power-up ramp
* ----------------------------------------------------------------------------
* The rclamp_ramp conditions on the rail clamp of sg13g2_IOPadIOVdd, wired
* as in kit_rclamp_edge.  The supply rises from 0 V to the corner's supply
* in 1 ms through 10 ohm.  The peak is taken over the whole ramp and
* includes the charging current of the trigger capacitance.  The DC leakage
* is read 0.1 ms after the ramp.

.param rsource = 10
.param ramp = 1m
.param settle = 1.1m

* supply ramp and sensor
VRAMP    source   0      pwl(0 0 {ramp} {vdd})
RSOURCE  source   vdd    {rsource}
VSENSE   vdd      vcell  0
VVSS     vss      0      0

* rail clamp of sg13g2_IOPadIOVdd
XRES     vcell    trigger                 sg13g2_RCClampResistor
XINV     trigger  vss      gate   vcell   sg13g2_RCClampInverter
XCLAMP   gate     vcell    vss            sg13g2_Clamp_N43N43D4R

.tran 1u {settle}

.meas tran kit_peak_a   MAX i(vsense)   FROM=0 TO={ramp}
.meas tran kit_leak_a   FIND i(vsense)  AT={settle}
.meas tran kit_peak_ua  PARAM='1e6*kit_peak_a'
.meas tran kit_leak_na  PARAM='1e9*kit_leak_a'

.end
