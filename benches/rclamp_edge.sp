* rclamp_edge    rail clamp current on a 10 ns supply edge
* ----------------------------------------------------------------------------
* VDD rises from 0 V to the corner's supply in 10 ns through 10 ohm, with
* VSS at ground.  The clamp current is the current into the cell's VDD pin,
* read through a 0 V source.  The DC leakage is read 20 time constants
* after the edge, once the trigger node has charged.

.param rsource = 10
.param edge = 10n
.param settle = 10u

* supply edge and sensor
VEDGE    source   0      pwl(0 0 {edge} {vdd})
RSOURCE  source   vdd    {rsource}
VSENSE   vdd      vcell  0
VVSS     vss      0      0

XDUT     vcell  vss  rclamp

.tran 1n {settle}

.meas tran clamp_a  FIND i(vsense) AT=10n
.meas tran leak_a   FIND i(vsense) AT=10u
.meas tran clamp_ma PARAM='1000*clamp_a'
.meas tran leak_na  PARAM='1e9*leak_a'

.end
