* odrv_iv    sink and source current of each odrv variant at 3.3 V
* ----------------------------------------------------------------------------
* The figure is defined at Vgs = Vds = 3.3 V, so every corner feeds the
* cells from 3.3 V and not from the corner's own supply.  OE is high.  The
* sinking copy has A low and PAD held at 3.3 V, the sourcing copy A high and
* PAD held at 0 V.  Each current is printed under one name for all three
* variants, dmin first, and again under the variant's own name.

.param vio = 3.3

* supplies and inputs
VVDD     vdd      0    {vio}
VVSS     vss      0    0
VHIGH    high     0    {vio}
VLOW     low      0    0

* sinking copies: A low, PAD held high
XSDMIN   low   high  sdmin  vdd  vss  odrv_dmin
VSDMIN   sdmin  0    {vio}
XSD1U    low   high  sd1u   vdd  vss  odrv_d1u
VSD1U    sd1u   0    {vio}
XSD5U    low   high  sd5u   vdd  vss  odrv_d5u
VSD5U    sd5u   0    {vio}

* sourcing copies: A high, PAD held low
XRDMIN   high  high  rdmin  vdd  vss  odrv_dmin
VRDMIN   rdmin  0    0
XRD1U    high  high  rd1u   vdd  vss  odrv_d1u
VRD1U    rd1u   0    0
XRD5U    high  high  rd5u   vdd  vss  odrv_d5u
VRD5U    rd5u   0    0

.control
op
let dmin_sink = -1000 * i(vsdmin)
let d1u_sink  = -1000 * i(vsd1u)
let d5u_sink  = -1000 * i(vsd5u)
let dmin_source = 1000 * i(vrdmin)
let d1u_source  = 1000 * i(vrd1u)
let d5u_source  = 1000 * i(vrd5u)
echo "sink_ma = $&dmin_sink"
echo "sink_ma = $&d1u_sink"
echo "sink_ma = $&d5u_sink"
echo "source_ma = $&dmin_source"
echo "source_ma = $&d1u_source"
echo "source_ma = $&d5u_source"
echo "dmin_sink_ma = $&dmin_sink"
echo "d1u_sink_ma = $&d1u_sink"
echo "d5u_sink_ma = $&d5u_sink"
echo "dmin_source_ma = $&dmin_source"
echo "d1u_source_ma = $&d1u_source"
echo "d5u_source_ma = $&d5u_source"
.endc

.end
