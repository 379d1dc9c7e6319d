* kit_rclamp_hold    kit rail clamp holding VDD at a forced current
* ----------------------------------------------------------------------------
* The rclamp_hold conditions on the rail clamp of sg13g2_IOPadIOVdd, wired
* as in kit_rclamp_edge.  A current source into the supply ramps from 0 to
* its current in 10 ns and holds it, and the supply at the cells is read at
* 100 ns.  Four copies take 50, 100, 200 and 400 mA in one run.
*
* gmin is raised from 1 pS to 10 uS, as in kit_rclamp_edge: with the
* default the transient made no progress in 5 minutes at tt, and with 10 uS
* it ends in seconds.  Only the antenna diode on the clamp gate takes gmin,
* so the extra current is at most gmin times the gate voltage, which is
* printed for each copy.

.param ramp = 10n
.param hold = 100n

* forced currents
I50      0        vdd50    pwl(0 0 {ramp} 50m)
I100     0        vdd100   pwl(0 0 {ramp} 100m)
I200     0        vdd200   pwl(0 0 {ramp} 200m)
I400     0        vdd400   pwl(0 0 {ramp} 400m)
VVSS     vss      0        0

* rail clamps of sg13g2_IOPadIOVdd
XRES50   vdd50    trig50                  sg13g2_RCClampResistor
XINV50   trig50   vss      gate50 vdd50   sg13g2_RCClampInverter
XCLAMP50 gate50   vdd50    vss            sg13g2_Clamp_N43N43D4R
XRES100  vdd100   trig100                 sg13g2_RCClampResistor
XINV100  trig100  vss     gate100 vdd100  sg13g2_RCClampInverter
XCLAMP100 gate100 vdd100   vss            sg13g2_Clamp_N43N43D4R
XRES200  vdd200   trig200                 sg13g2_RCClampResistor
XINV200  trig200  vss     gate200 vdd200  sg13g2_RCClampInverter
XCLAMP200 gate200 vdd200   vss            sg13g2_Clamp_N43N43D4R
XRES400  vdd400   trig400                 sg13g2_RCClampResistor
XINV400  trig400  vss     gate400 vdd400  sg13g2_RCClampInverter
XCLAMP400 gate400 vdd400   vss            sg13g2_Clamp_N43N43D4R

.option gmin=1e-5
.tran 1n {hold}

.meas tran kit_hold_50ma_v   FIND v(vdd50)   AT={hold}
.meas tran kit_hold_100ma_v  FIND v(vdd100)  AT={hold}
.meas tran kit_hold_200ma_v  FIND v(vdd200)  AT={hold}
.meas tran kit_hold_400ma_v  FIND v(vdd400)  AT={hold}
.meas tran kit_gate_50ma_v   FIND v(gate50)  AT={hold}
.meas tran kit_gate_100ma_v  FIND v(gate100) AT={hold}
.meas tran kit_gate_200ma_v  FIND v(gate200) AT={hold}
.meas tran kit_gate_400ma_v  FIND v(gate400) AT={hold}

.end
