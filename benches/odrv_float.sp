* odrv_float    tristated PAD follows a pull to either rail
* ----------------------------------------------------------------------------
* OE is low throughout.  Each window pulls PAD through rpull to one rail and
* PAD is read at the window's end.  The first window only presets PAD.

.param rpull = 10k
.param window = 200n

* supplies and inputs
VVDD     vdd      0    {vdd}
VVSS     vss      0    0
VOE      oe       0    0
VA       a        0    pwl(0 0 '3*window-1n' 0 '3*window' {vdd})
VPULL    pull     0    pwl(0 {vdd} 'window-1n' {vdd} 'window' 0 '2*window-1n' 0 '2*window' {vdd}
+                          '3*window-1n' {vdd} '3*window' 0 '4*window-1n' 0 '4*window' {vdd})

* the three variants, each with its own pull
XDMIN    a  oe  pad_dmin  vdd  vss  odrv_dmin
RDMIN    pad_dmin  pull  {rpull}
XD1U     a  oe  pad_d1u   vdd  vss  odrv_d1u
RD1U     pad_d1u   pull  {rpull}
XD5U     a  oe  pad_d5u   vdd  vss  odrv_d5u
RD5U     pad_d5u   pull  {rpull}

.tran 1n '5*window'

* PAD at the end of each window: down and up with A low, down and up with A high
.meas tran dmin_down_a0 FIND v(pad_dmin) AT='2*window-2n'
.meas tran dmin_up_a0   FIND v(pad_dmin) AT='3*window-2n'
.meas tran dmin_down_a1 FIND v(pad_dmin) AT='4*window-2n'
.meas tran dmin_up_a1   FIND v(pad_dmin) AT='5*window-2n'
.meas tran d1u_down_a0  FIND v(pad_d1u)  AT='2*window-2n'
.meas tran d1u_up_a0    FIND v(pad_d1u)  AT='3*window-2n'
.meas tran d1u_down_a1  FIND v(pad_d1u)  AT='4*window-2n'
.meas tran d1u_up_a1    FIND v(pad_d1u)  AT='5*window-2n'
.meas tran d5u_down_a0  FIND v(pad_d5u)  AT='2*window-2n'
.meas tran d5u_up_a0    FIND v(pad_d5u)  AT='3*window-2n'
.meas tran d5u_down_a1  FIND v(pad_d5u)  AT='4*window-2n'
.meas tran d5u_up_a1    FIND v(pad_d5u)  AT='5*window-2n'

* worst of both A levels, as a share of the supply
.meas tran dmin_pull_up_pct   PARAM='100*min(dmin_up_a0, dmin_up_a1)/vdd'
.meas tran dmin_pull_down_pct PARAM='100*(vdd-max(dmin_down_a0, dmin_down_a1))/vdd'
.meas tran d1u_pull_up_pct    PARAM='100*min(d1u_up_a0, d1u_up_a1)/vdd'
.meas tran d1u_pull_down_pct  PARAM='100*(vdd-max(d1u_down_a0, d1u_down_a1))/vdd'
.meas tran d5u_pull_up_pct    PARAM='100*min(d5u_up_a0, d5u_up_a1)/vdd'
.meas tran d5u_pull_down_pct  PARAM='100*(vdd-max(d5u_down_a0, d5u_down_a1))/vdd'

.end
