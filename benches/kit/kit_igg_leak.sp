* kit_igg_leak    kit input protection leakage with PAD at the supply
* ----------------------------------------------------------------------------
* The leakage condition of igg_pass on the input protection of
* sg13g2_IOPadIn, wired as in kit_igg_pass: PAD is held at the corner's
* supply, which is also iovdd, so no diode is biased forward, and CORE
* carries 100 fF.  The current into PAD is taken in an operating point at
* the default gmin.

.param cload   = 100f

* supplies
VVDD     vdd      0      {vdd}
VVSS     vss      0      0

* PAD held at the supply
VHOLD    hold     0      {vdd}
XDCN     vss      hold   vdd    sg13g2_DCNDiode
XDCP     hold     vdd    vss    sg13g2_DCPDiode
XSEC     held     vss    hold   vdd    sg13g2_SecondaryProtection
CHELD    held     0      {cload}

.control
op
let kit_leak_na = -1e9 * i(vhold)
echo "kit_leak_na = $&kit_leak_na"
.endc

.end
