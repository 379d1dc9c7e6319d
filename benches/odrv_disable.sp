* odrv_disable    drain current of odrv_dmin through a disable
* ----------------------------------------------------------------------------
* Each copy starts from the operating point with OE high, its PAD held at
* A's level on the grid load against rpull to the other rail.  OE then falls
* in a straight full-swing ramp as long as the slew index.  A zero-volt
* sensor between PAD and the load reads the output device's drain current.
* The post script times OE at 50 % to that current at 10 % of its value
* before the edge.  Two grid points: the middle of the table, and the
* largest load at the fastest slew.

.param rpull       = 1k
.param mid_slew    = 0.64n
.param mid_load    = 14p
.param heavy_slew  = 0.1n
.param heavy_load  = 30p
.param start       = 0.2n

* supplies and inputs
VVDD     vdd        0    {vdd}
VVSS     vss        0    0
VLOW     low        0    0
VHIGH    high       0    {vdd}
VOEMID   oe_mid     0    pwl(0 {vdd} {start} {vdd} '{start + mid_slew}' 0)
VOEHEAVY oe_heavy   0    pwl(0 {vdd} {start} {vdd} '{start + heavy_slew}' 0)

* middle of the table: A low pulled up, A high pulled down
XMIDLOW    low   oe_mid    pin_mid_low     vdd  vss  odrv_dmin
VMID_FROM_LOW     load_mid_low    pin_mid_low    0
CMIDLOW    load_mid_low    0    {mid_load}
RMIDLOW    load_mid_low    vdd  {rpull}
XMIDHIGH   high  oe_mid    pin_mid_high    vdd  vss  odrv_dmin
VMID_FROM_HIGH    load_mid_high   pin_mid_high   0
CMIDHIGH   load_mid_high   0    {mid_load}
RMIDHIGH   load_mid_high   0    {rpull}

* largest load
XHEAVYLOW  low   oe_heavy  pin_heavy_low   vdd  vss  odrv_dmin
VHEAVY_FROM_LOW   load_heavy_low  pin_heavy_low  0
CHEAVYLOW  load_heavy_low  0    {heavy_load}
RHEAVYLOW  load_heavy_low  vdd  {rpull}
XHEAVYHIGH high  oe_heavy  pin_heavy_high  vdd  vss  odrv_dmin
VHEAVY_FROM_HIGH  load_heavy_high pin_heavy_high 0
CHEAVYHIGH load_heavy_high 0    {heavy_load}
RHEAVYHIGH load_heavy_high 0    {rpull}

.control
tran 5p 3n 0 5p
set wr_singlescale
set wr_vecnames
wrdata odrv_disable.txt v(oe_mid) v(oe_heavy) i(vmid_from_low) i(vmid_from_high) i(vheavy_from_low) i(vheavy_from_high)
.endc

* grid points, in the Liberty's units
.meas tran mid_slew_ns   PARAM='1e9 * mid_slew'
.meas tran mid_load_pf   PARAM='1e12 * mid_load'
.meas tran heavy_slew_ns PARAM='1e9 * heavy_slew'
.meas tran heavy_load_pf PARAM='1e12 * heavy_load'

.end
