* rclamp_hold    VDD held by the rail clamp at a forced current
* ----------------------------------------------------------------------------
* A current source into VDD ramps from 0 to its current in 10 ns and holds
* it, with VSS at ground, and VDD at the cell is read at 100 ns.  Four
* copies of the cell take 50, 100, 200 and 400 mA in one run.  The models
* hold no snapback, so only the channel regime of the clamp NMOS is seen.

.param ramp = 10n
.param hold = 100n

* forced currents
I50      0        vdd50    pwl(0 0 {ramp} 50m)
I100     0        vdd100   pwl(0 0 {ramp} 100m)
I200     0        vdd200   pwl(0 0 {ramp} 200m)
I400     0        vdd400   pwl(0 0 {ramp} 400m)
VVSS     vss      0        0

XC50     vdd50    vss  rclamp
XC100    vdd100   vss  rclamp
XC200    vdd200   vss  rclamp
XC400    vdd400   vss  rclamp

.tran 1n {hold}

.meas tran hold_50ma_v   FIND v(vdd50)   AT={hold}
.meas tran hold_100ma_v  FIND v(vdd100)  AT={hold}
.meas tran hold_200ma_v  FIND v(vdd200)  AT={hold}
.meas tran hold_400ma_v  FIND v(vdd400)  AT={hold}

.end
