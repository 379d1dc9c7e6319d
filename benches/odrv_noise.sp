* odrv_noise    over- and undershoot pulses on the tristated PAD of odrv_dmin
* ----------------------------------------------------------------------------
* OE is low in both copies, A low in one and high in the other.  One pulse
* source of 50 Ohm drives both PADs.  Six overshoot pulses rise from the
* supply to the supply plus the height, then six undershoot pulses fall from
* 0 V to minus the height, each 2 us flat with 8 ns edges.  The clamp level
* is PAD at the end of each flat top, and the clamp current the current
* through the 50 Ohm there, positive into PAD.  The source level at the same
* time is printed too, so that the post script can check the deck's heights.

.param rsource = 50
.param edge    = 8n
.param width   = 2u
.param lead    = 0.3u
.param slot    = 2.5u
.param flip    = '6*slot'

* supplies and inputs
VVDD     vdd      0    {vdd}
VVSS     vss      0    0
VOE      oe       0    0
VHIGH    high     0    {vdd}

* pulse source: the supply, then 0 V, with one pulse source in series for each height
VBASE    s0       0    pwl(0 {vdd} 'flip' {vdd} 'flip+100n' 0)
VOVER0P4   s1   s0   pulse(0 0.4 'lead+0*slot' {edge} {edge} {width} 1)
VOVER0P8   s2   s1   pulse(0 0.8 'lead+1*slot' {edge} {edge} {width} 1)
VOVER1P2   s3   s2   pulse(0 1.2 'lead+2*slot' {edge} {edge} {width} 1)
VOVER2     s4   s3   pulse(0 2 'lead+3*slot' {edge} {edge} {width} 1)
VOVER3     s5   s4   pulse(0 3 'lead+4*slot' {edge} {edge} {width} 1)
VOVER5     s6   s5   pulse(0 5 'lead+5*slot' {edge} {edge} {width} 1)
VUNDER0P4  s7   s6   pulse(0 -0.4 'lead+6*slot' {edge} {edge} {width} 1)
VUNDER0P8  s8   s7   pulse(0 -0.8 'lead+7*slot' {edge} {edge} {width} 1)
VUNDER1P2  s9   s8   pulse(0 -1.2 'lead+8*slot' {edge} {edge} {width} 1)
VUNDER2    s10  s9   pulse(0 -2 'lead+9*slot' {edge} {edge} {width} 1)
VUNDER3    s11  s10  pulse(0 -3 'lead+10*slot' {edge} {edge} {width} 1)
VUNDER5    s12  s11  pulse(0 -5 'lead+11*slot' {edge} {edge} {width} 1)

* the two copies
RA0      s12      pad_a0   {rsource}
XA0      vss  oe  pad_a0  vdd  vss  odrv_dmin
RA1      s12      pad_a1   {rsource}
XA1      high oe  pad_a1  vdd  vss  odrv_dmin

.tran 50n '12*slot'

* clamp level, current and source level at the end of each flat top
.meas tran over_0p4_src_v  FIND v(s12)    AT='lead+0*slot+edge+width-2n'
.meas tran over_0p4_a0_v   FIND v(pad_a0) AT='lead+0*slot+edge+width-2n'
.meas tran over_0p4_a1_v   FIND v(pad_a1) AT='lead+0*slot+edge+width-2n'
.meas tran over_0p4_a0_ma  PARAM='1000*(over_0p4_src_v-over_0p4_a0_v)/rsource'
.meas tran over_0p4_a1_ma  PARAM='1000*(over_0p4_src_v-over_0p4_a1_v)/rsource'
.meas tran over_0p8_src_v  FIND v(s12)    AT='lead+1*slot+edge+width-2n'
.meas tran over_0p8_a0_v   FIND v(pad_a0) AT='lead+1*slot+edge+width-2n'
.meas tran over_0p8_a1_v   FIND v(pad_a1) AT='lead+1*slot+edge+width-2n'
.meas tran over_0p8_a0_ma  PARAM='1000*(over_0p8_src_v-over_0p8_a0_v)/rsource'
.meas tran over_0p8_a1_ma  PARAM='1000*(over_0p8_src_v-over_0p8_a1_v)/rsource'
.meas tran over_1p2_src_v  FIND v(s12)    AT='lead+2*slot+edge+width-2n'
.meas tran over_1p2_a0_v   FIND v(pad_a0) AT='lead+2*slot+edge+width-2n'
.meas tran over_1p2_a1_v   FIND v(pad_a1) AT='lead+2*slot+edge+width-2n'
.meas tran over_1p2_a0_ma  PARAM='1000*(over_1p2_src_v-over_1p2_a0_v)/rsource'
.meas tran over_1p2_a1_ma  PARAM='1000*(over_1p2_src_v-over_1p2_a1_v)/rsource'
.meas tran over_2_src_v  FIND v(s12)    AT='lead+3*slot+edge+width-2n'
.meas tran over_2_a0_v   FIND v(pad_a0) AT='lead+3*slot+edge+width-2n'
.meas tran over_2_a1_v   FIND v(pad_a1) AT='lead+3*slot+edge+width-2n'
.meas tran over_2_a0_ma  PARAM='1000*(over_2_src_v-over_2_a0_v)/rsource'
.meas tran over_2_a1_ma  PARAM='1000*(over_2_src_v-over_2_a1_v)/rsource'
.meas tran over_3_src_v  FIND v(s12)    AT='lead+4*slot+edge+width-2n'
.meas tran over_3_a0_v   FIND v(pad_a0) AT='lead+4*slot+edge+width-2n'
.meas tran over_3_a1_v   FIND v(pad_a1) AT='lead+4*slot+edge+width-2n'
.meas tran over_3_a0_ma  PARAM='1000*(over_3_src_v-over_3_a0_v)/rsource'
.meas tran over_3_a1_ma  PARAM='1000*(over_3_src_v-over_3_a1_v)/rsource'
.meas tran over_5_src_v  FIND v(s12)    AT='lead+5*slot+edge+width-2n'
.meas tran over_5_a0_v   FIND v(pad_a0) AT='lead+5*slot+edge+width-2n'
.meas tran over_5_a1_v   FIND v(pad_a1) AT='lead+5*slot+edge+width-2n'
.meas tran over_5_a0_ma  PARAM='1000*(over_5_src_v-over_5_a0_v)/rsource'
.meas tran over_5_a1_ma  PARAM='1000*(over_5_src_v-over_5_a1_v)/rsource'
.meas tran under_0p4_src_v  FIND v(s12)    AT='lead+6*slot+edge+width-2n'
.meas tran under_0p4_a0_v   FIND v(pad_a0) AT='lead+6*slot+edge+width-2n'
.meas tran under_0p4_a1_v   FIND v(pad_a1) AT='lead+6*slot+edge+width-2n'
.meas tran under_0p4_a0_ma  PARAM='1000*(under_0p4_src_v-under_0p4_a0_v)/rsource'
.meas tran under_0p4_a1_ma  PARAM='1000*(under_0p4_src_v-under_0p4_a1_v)/rsource'
.meas tran under_0p8_src_v  FIND v(s12)    AT='lead+7*slot+edge+width-2n'
.meas tran under_0p8_a0_v   FIND v(pad_a0) AT='lead+7*slot+edge+width-2n'
.meas tran under_0p8_a1_v   FIND v(pad_a1) AT='lead+7*slot+edge+width-2n'
.meas tran under_0p8_a0_ma  PARAM='1000*(under_0p8_src_v-under_0p8_a0_v)/rsource'
.meas tran under_0p8_a1_ma  PARAM='1000*(under_0p8_src_v-under_0p8_a1_v)/rsource'
.meas tran under_1p2_src_v  FIND v(s12)    AT='lead+8*slot+edge+width-2n'
.meas tran under_1p2_a0_v   FIND v(pad_a0) AT='lead+8*slot+edge+width-2n'
.meas tran under_1p2_a1_v   FIND v(pad_a1) AT='lead+8*slot+edge+width-2n'
.meas tran under_1p2_a0_ma  PARAM='1000*(under_1p2_src_v-under_1p2_a0_v)/rsource'
.meas tran under_1p2_a1_ma  PARAM='1000*(under_1p2_src_v-under_1p2_a1_v)/rsource'
.meas tran under_2_src_v  FIND v(s12)    AT='lead+9*slot+edge+width-2n'
.meas tran under_2_a0_v   FIND v(pad_a0) AT='lead+9*slot+edge+width-2n'
.meas tran under_2_a1_v   FIND v(pad_a1) AT='lead+9*slot+edge+width-2n'
.meas tran under_2_a0_ma  PARAM='1000*(under_2_src_v-under_2_a0_v)/rsource'
.meas tran under_2_a1_ma  PARAM='1000*(under_2_src_v-under_2_a1_v)/rsource'
.meas tran under_3_src_v  FIND v(s12)    AT='lead+10*slot+edge+width-2n'
.meas tran under_3_a0_v   FIND v(pad_a0) AT='lead+10*slot+edge+width-2n'
.meas tran under_3_a1_v   FIND v(pad_a1) AT='lead+10*slot+edge+width-2n'
.meas tran under_3_a0_ma  PARAM='1000*(under_3_src_v-under_3_a0_v)/rsource'
.meas tran under_3_a1_ma  PARAM='1000*(under_3_src_v-under_3_a1_v)/rsource'
.meas tran under_5_src_v  FIND v(s12)    AT='lead+11*slot+edge+width-2n'
.meas tran under_5_a0_v   FIND v(pad_a0) AT='lead+11*slot+edge+width-2n'
.meas tran under_5_a1_v   FIND v(pad_a1) AT='lead+11*slot+edge+width-2n'
.meas tran under_5_a0_ma  PARAM='1000*(under_5_src_v-under_5_a0_v)/rsource'
.meas tran under_5_a1_ma  PARAM='1000*(under_5_src_v-under_5_a1_v)/rsource'

.end
