* kit_igg_clamp    kit input protection under a -3 V, 2 us pulse from 50 ohm
* ----------------------------------------------------------------------------
* The igg_clamp conditions on the input protection of sg13g2_IOPadIn, wired
* as in kit_igg_pass.  The current out of PAD at the pulse's middle is that
* of all three cells; the currents of sg13g2_DCNDiode, the pad's primary
* clamp to iovss, and of the secondary protection are printed beside it.
* gmin is raised to 10 nS, for the reason that kit_igg_pass gives, which
* is enough on this pulse.

.param rsource = 50
.param cload   = 100f
.param height  = -3
.param delay   = 100n
.param edge    = 10n
.param width   = 2u

* supplies
VVDD     vdd      0      {vdd}
VVSS     vss      0      0

* pulse from 50 ohm, read through a 0 V source at PAD
VPULSE   source   0      pulse(0 {height} {delay} {edge} {edge} {width} 10u)
RSOURCE  source   sense  {rsource}
VSENSE   sense    pad    0
VDCN     pad      dcn    0
VSEC     pad      sec    0
XDCN     vss      dcn    vdd    sg13g2_DCNDiode
XDCP     pad      vdd    vss    sg13g2_DCPDiode
XSEC     core     vss    sec    vdd    sg13g2_SecondaryProtection
CLOAD    core     0      {cload}

.option gmin=1e-8
.tran 1n 'delay+2*edge+width+100n'

.meas tran kit_core_v     MIN v(core) FROM={delay} TO='delay+2*edge+width'
.meas tran kit_pad_v      MIN v(pad)  FROM={delay} TO='delay+2*edge+width'
.meas tran kit_pad_a      FIND i(vsense) AT='delay+edge+0.5*width'
.meas tran kit_dcn_a      FIND i(vdcn)   AT='delay+edge+0.5*width'
.meas tran kit_sec_a      FIND i(vsec)   AT='delay+edge+0.5*width'
.meas tran kit_core_mid_v FIND v(core)   AT='delay+edge+0.5*width'
.meas tran kit_pad_mid_v  FIND v(pad)    AT='delay+edge+0.5*width'
.meas tran kit_pad_ma     PARAM='-1000*kit_pad_a'
.meas tran kit_dcn_ma     PARAM='-1000*kit_dcn_a'
.meas tran kit_sec_ma     PARAM='-1000*kit_sec_a'

.end
