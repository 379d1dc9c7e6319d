* odrv_disable    drain current of odrv_dmin through a disable
* ----------------------------------------------------------------------------
* Each copy starts from the operating point with OE high and PAD held by a
* source at 10 % of the supply from A's rail, the edge of a valid level,
* so that the output device carries the current it drives there.  PAD does
* not move, so no junction current adds to the current that the source
* reads, and the load has no part.  OE falls in a straight full-swing ramp
* as long as the slew index.  The post script times OE at 50 % to that
* current at 10 % of its value before the edge.  The two slews are those
* of the table's middle and of its largest-load corner.

.param hold        = 0.1
.param mid_slew    = 0.64n
.param heavy_slew  = 0.1n
.param start       = 0.2n

* supplies and inputs
VVDD     vdd        0    {vdd}
VVSS     vss        0    0
VLOW     low        0    0
VHIGH    high       0    {vdd}
VOEMID   oe_mid     0    pwl(0 {vdd} {start} {vdd} '{start + mid_slew}' 0)
VOEHEAVY oe_heavy   0    pwl(0 {vdd} {start} {vdd} '{start + heavy_slew}' 0)

* A low holds PAD against a source near VSS, A high against one near VDD
XMIDLOW    low   oe_mid    pad_mid_low     vdd  vss  odrv_dmin
VMID_FROM_LOW      pad_mid_low     0    '{hold * vdd}'
XMIDHIGH   high  oe_mid    pad_mid_high    vdd  vss  odrv_dmin
VMID_FROM_HIGH     pad_mid_high    0    '{(1 - hold) * vdd}'
XHEAVYLOW  low   oe_heavy  pad_heavy_low   vdd  vss  odrv_dmin
VHEAVY_FROM_LOW    pad_heavy_low   0    '{hold * vdd}'
XHEAVYHIGH high  oe_heavy  pad_heavy_high  vdd  vss  odrv_dmin
VHEAVY_FROM_HIGH   pad_heavy_high  0    '{(1 - hold) * vdd}'

.control
tran 5p 3n 0 5p
set wr_singlescale
set wr_vecnames
wrdata odrv_disable.txt v(oe_mid) v(oe_heavy) i(vmid_from_low) i(vmid_from_high) i(vheavy_from_low) i(vheavy_from_high)
.endc

* slews in the Liberty's unit
.meas tran mid_slew_ns   PARAM='1e9 * mid_slew'
.meas tran heavy_slew_ns PARAM='1e9 * heavy_slew'

.end
