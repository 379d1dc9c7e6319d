* igg_clamp    input clamp under a -3 V, 2 us pulse from 50 ohm
* ----------------------------------------------------------------------------
* PAD is driven from 50 ohm by a pulse from 0 V to -3 V, 2 us long with
* 10 ns edges, and CORE carries the 100 fF of a receiver.  The figure is
* the lowest CORE voltage over the pulse.  At the pulse's middle the
* current out of PAD is printed: that of the PAD clamp together with the
* small share that reaches PAD from the CORE clamp through the rppd.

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
XDUT     pad      core   vdd  vss  igg
CLOAD    core     0      {cload}

.tran 1n 'delay+2*edge+width+100n'

.meas tran core_v   MIN v(core) FROM={delay} TO='delay+2*edge+width'
.meas tran pad_v    MIN v(pad)  FROM={delay} TO='delay+2*edge+width'
.meas tran pad_a    FIND i(vsense) AT='delay+edge+0.5*width'
.meas tran core_mid_v FIND v(core) AT='delay+edge+0.5*width'
.meas tran pad_mid_v  FIND v(pad)  AT='delay+edge+0.5*width'
.meas tran pad_ma   PARAM='-1000*pad_a'

.end
