* kit_iv    sink and source current of the kit's 30 mA output stage
* ----------------------------------------------------------------------------
* The odrv_iv conditions on the output stage of sg13g2_IOPadOut30mA, its two
* clamps with their gates driven directly.  Every corner feeds 3.3 V.  The
* sinking copy has both gates high and PAD held at 3.3 V, the sourcing copy
* both gates low and PAD held at 0 V, so the other device is off in each.
* Two more copies hold PAD at 3.3 V with both devices off, the NMOS gate at
* 0 V and at 0.15 V, the low level that kit_tran has to use, to show what
* that level costs.

.param vio = 3.3
.param ngate_low = 0.15

* supplies and gate levels
VVDD     vdd      0    {vio}
VVSS     vss      0    0
VHIGH    high     0    {vio}
VLOW     low      0    0
VNLOW    nlow     0    {ngate_low}

* sinking copy: NMOS on, PAD held high
XSN      high  vss        spad  sg13g2_Clamp_N15N15D
XSP      high  vdd  vss   spad  sg13g2_Clamp_P15N15D
VSPAD    spad  0    {vio}

* sourcing copy: PMOS on, PAD held low
XRN      low   vss        rpad  sg13g2_Clamp_N15N15D
XRP      low   vdd  vss   rpad  sg13g2_Clamp_P15N15D
VRPAD    rpad  0    0

* off copies, NMOS gate at 0 V and at the kit_tran low level
XON      low   vss        opad  sg13g2_Clamp_N15N15D
XOP      high  vdd  vss   opad  sg13g2_Clamp_P15N15D
VOPAD    opad  0    {vio}
XLN      nlow  vss        lpad  sg13g2_Clamp_N15N15D
XLP      high  vdd  vss   lpad  sg13g2_Clamp_P15N15D
VLPAD    lpad  0    {vio}

.control
op
let kit_sink   = -1000 * i(vspad)
let kit_source =  1000 * i(vrpad)
let kit_off      = -1e9 * i(vopad)
let kit_off_nlow = -1e9 * i(vlpad)
echo "kit_sink_ma = $&kit_sink"
echo "kit_source_ma = $&kit_source"
echo "kit_off_na = $&kit_off"
echo "kit_off_nlow_na = $&kit_off_nlow"
.endc

.end
