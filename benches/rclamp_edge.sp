* rclamp_edge    clamp current on a 10 ns supply edge
* ----------------------------------------------------------------------------
* VDD rises from 0 V to the corner's supply in 10 ns through 10 Ohm, VSS is
* at ground.  The clamp current is taken as the supply current at 10 ns, to
* which the trigger network adds well under a milliampere.

.param rsource = 10
.param edge = 10n

* supplies
VSRC     src      0    pwl(0 0 {edge} {vdd})
RSRC     src      vdd  {rsource}
VVSS     vss      0    0

XDUT     vdd  vss  rclamp

.tran 10p 12n

.meas tran supply_a FIND i(vsrc) AT={edge}
.meas tran clamp_ma PARAM='-1000*supply_a'

.end
