* igg_clamp_wave    igg and the kit's input protection over the -3 V pulse
* ----------------------------------------------------------------------------
* The igg_clamp conditions on igg and, from a second source, on the input
* protection of sg13g2_IOPadIn wired as in kit_igg_clamp, run side by side
* at the gmin of kit_igg_clamp.  PAD, CORE and the current out of PAD of
* both go to igg_clamp_wave.txt in the run folder on a 5 ns grid.  The
* lowest CORE voltage of each is printed from the run's own time points,
* so that it can be held to igg_clamp and kit_igg_clamp.

.param rsource = 50
.param cload   = 100f
.param height  = -3
.param delay   = 100n
.param edge    = 10n
.param width   = 2u

* supplies
VVDD     vdd      0      {vdd}
VVSS     vss      0      0

* igg
VPULSE   source   0      pulse(0 {height} {delay} {edge} {edge} {width} 10u)
RSOURCE  source   sense  {rsource}
VSENSE   sense    pad    0
XDUT     pad      core   vdd  vss  igg
CLOAD    core     0      {cload}

* input protection of sg13g2_IOPadIn
VKPULSE  ksource  0      pulse(0 {height} {delay} {edge} {edge} {width} 10u)
RKSOURCE ksource  ksense {rsource}
VKSENSE  ksense   kpad   0
XDCN     vss      kpad   vdd    sg13g2_DCNDiode
XDCP     kpad     vdd    vss    sg13g2_DCPDiode
XSEC     kcore    vss    kpad   vdd    sg13g2_SecondaryProtection
CKLOAD   kcore    0      {cload}

.option gmin=1e-8

.control
tran 5n 2.3u 0 1n
meas tran wave_core_v     min v(core)  from=100n to=2.12u
meas tran wave_kit_core_v min v(kcore) from=100n to=2.12u
linearize
let igg_pad_v  = v(pad)
let igg_core_v = v(core)
let igg_pad_ma = -1000 * i(vsense)
let kit_pad_v  = v(kpad)
let kit_core_v = v(kcore)
let kit_pad_ma = -1000 * i(vksense)
set wr_singlescale
wrdata igg_clamp_wave.txt igg_pad_v igg_core_v igg_pad_ma kit_pad_v kit_core_v kit_pad_ma
.endc

.end
