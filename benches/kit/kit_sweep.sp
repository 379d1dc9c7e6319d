* kit_sweep    PAD current against PAD voltage, odrv_dmin and the kit stage
* ----------------------------------------------------------------------------
* One source sweeps PAD from 0 to 3.3 V and a 0 V source in series with each
* copy reads its current.  The conditions are those of odrv_iv and kit_iv:
* 3.3 V supply, odrv_dmin with OE high, the kit stage of
* sg13g2_IOPadOut30mA with its clamp gates driven directly.  Sink copies
* have A low or both gates high, source copies A high or both gates low.
* The curves go to kit_sweep.txt in the run folder, in mA, and the end
* points are printed so that they can be held to odrv_iv and kit_iv.

.param vio = 3.3

* supplies and inputs
VVDD     vdd      0    {vio}
VVSS     vss      0    0
VHIGH    high     0    {vio}
VLOW     low      0    0
VPAD     pad      0    0

* odrv_dmin
XDSINK   low   high  dsink    vdd  vss  odrv_dmin
VDSINK   pad   dsink    0
XDSRC    high  high  dsource  vdd  vss  odrv_dmin
VDSRC    pad   dsource  0

* kit stage
XKSN     high  vss        ksink    sg13g2_Clamp_N15N15D
XKSP     high  vdd  vss   ksink    sg13g2_Clamp_P15N15D
VKSINK   pad   ksink    0
XKRN     low   vss        ksource  sg13g2_Clamp_N15N15D
XKRP     low   vdd  vss   ksource  sg13g2_Clamp_P15N15D
VKSRC    pad   ksource  0

.control
dc vpad 0 3.3 0.05
let pad_v          = v(pad)
let dmin_sink_ma   =  1000 * i(vdsink)
let dmin_source_ma = -1000 * i(vdsrc)
let kit_sink_ma    =  1000 * i(vksink)
let kit_source_ma  = -1000 * i(vksrc)
set wr_singlescale
wrdata kit_sweep.txt dmin_sink_ma dmin_source_ma kit_sink_ma kit_source_ma

* sink at PAD = 3.3 V, source at PAD = 0 V
let last = length(pad_v) - 1
let dmin_sink_end   = dmin_sink_ma[last]
let kit_sink_end    = kit_sink_ma[last]
let dmin_source_end = dmin_source_ma[0]
let kit_source_end  = kit_source_ma[0]
echo "sweep_dmin_sink_ma = $&dmin_sink_end"
echo "sweep_dmin_source_ma = $&dmin_source_end"
echo "sweep_kit_sink_ma = $&kit_sink_end"
echo "sweep_kit_source_ma = $&kit_source_end"
.endc

.end
