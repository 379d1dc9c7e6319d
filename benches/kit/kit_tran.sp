* kit_tran    PAD transitions of odrv_dmin and the kit stage into 2 to 30 pF
* ----------------------------------------------------------------------------
* odrv_dmin has OE high and A ramped in 0.1 ns.  The clamp gates of the kit
* stage of sg13g2_IOPadOut30mA are ramped directly in 0.1 ns, both falling
* for PAD to rise and both rising for PAD to fall.  Both drivers run at the
* corner's supply.  Transitions are 20 to 80 % of the supply with no
* derate, and delays run from the 50 % point of the ramp that turns the
* driving device on to PAD's 50 % point.  Every figure is in ns.
*
* The NMOS gate stops 0.15 V above iovss.  At 0 V the kit's antenna diode on
* that gate stops ngspice ("Timestep too small") as its junction relaxes
* through the reverse-region boundary of the diode model at -3 n Vt, which
* is 0.10 V at 125 C.  The NMOS is off at either level.

.param ngate_low = 0.15

* supplies and inputs
VVDD     vdd      0    {vdd}
VVSS     vss      0    0
VOE      oe       0    {vdd}
VA       a        0    pwl(0 0 1n 0 1.1n {vdd} 41n {vdd} 41.1n 0)
VPGATE   pgate    0    pwl(0 {vdd} 1n {vdd} 1.1n 0 41n 0 41.1n {vdd})
VNGATE   ngate    0    pwl(0 {vdd} 1n {vdd} 1.1n {ngate_low} 41n {ngate_low} 41.1n {vdd})

* 2 pF
XD2       a      oe   dmin_2p  vdd  vss  odrv_dmin
CD2       dmin_2p  0  2p
XKN2      ngate  vss        kit_2p  sg13g2_Clamp_N15N15D
XKP2      pgate  vdd  vss   kit_2p  sg13g2_Clamp_P15N15D
CK2       kit_2p  0  2p

* 6 pF
XD6       a      oe   dmin_6p  vdd  vss  odrv_dmin
CD6       dmin_6p  0  6p
XKN6      ngate  vss        kit_6p  sg13g2_Clamp_N15N15D
XKP6      pgate  vdd  vss   kit_6p  sg13g2_Clamp_P15N15D
CK6       kit_6p  0  6p

* 30 pF
XD30      a      oe   dmin_30p  vdd  vss  odrv_dmin
CD30      dmin_30p  0  30p
XKN30     ngate  vss        kit_30p  sg13g2_Clamp_N15N15D
XKP30     pgate  vdd  vss   kit_30p  sg13g2_Clamp_P15N15D
CK30      kit_30p  0  30p

.option method=gear
.tran 10p 81n

* dmin: transitions and delays in s
.meas tran dmin_2p_rise_s        TRIG v(dmin_2p) VAL='0.2*vdd' RISE=1 TARG v(dmin_2p) VAL='0.8*vdd' RISE=1
.meas tran dmin_2p_fall_s        TRIG v(dmin_2p) VAL='0.8*vdd' FALL=1 TARG v(dmin_2p) VAL='0.2*vdd' FALL=1
.meas tran dmin_2p_rise_delay_s  TRIG v(a) VAL='0.5*vdd' RISE=1 TARG v(dmin_2p) VAL='0.5*vdd' RISE=1
.meas tran dmin_2p_fall_delay_s  TRIG v(a) VAL='0.5*vdd' FALL=1 TARG v(dmin_2p) VAL='0.5*vdd' FALL=1
.meas tran dmin_6p_rise_s        TRIG v(dmin_6p) VAL='0.2*vdd' RISE=1 TARG v(dmin_6p) VAL='0.8*vdd' RISE=1
.meas tran dmin_6p_fall_s        TRIG v(dmin_6p) VAL='0.8*vdd' FALL=1 TARG v(dmin_6p) VAL='0.2*vdd' FALL=1
.meas tran dmin_6p_rise_delay_s  TRIG v(a) VAL='0.5*vdd' RISE=1 TARG v(dmin_6p) VAL='0.5*vdd' RISE=1
.meas tran dmin_6p_fall_delay_s  TRIG v(a) VAL='0.5*vdd' FALL=1 TARG v(dmin_6p) VAL='0.5*vdd' FALL=1
.meas tran dmin_30p_rise_s        TRIG v(dmin_30p) VAL='0.2*vdd' RISE=1 TARG v(dmin_30p) VAL='0.8*vdd' RISE=1
.meas tran dmin_30p_fall_s        TRIG v(dmin_30p) VAL='0.8*vdd' FALL=1 TARG v(dmin_30p) VAL='0.2*vdd' FALL=1
.meas tran dmin_30p_rise_delay_s  TRIG v(a) VAL='0.5*vdd' RISE=1 TARG v(dmin_30p) VAL='0.5*vdd' RISE=1
.meas tran dmin_30p_fall_delay_s  TRIG v(a) VAL='0.5*vdd' FALL=1 TARG v(dmin_30p) VAL='0.5*vdd' FALL=1

* kit: transitions and delays in s
.meas tran kit_2p_rise_s        TRIG v(kit_2p) VAL='0.2*vdd' RISE=1 TARG v(kit_2p) VAL='0.8*vdd' RISE=1
.meas tran kit_2p_fall_s        TRIG v(kit_2p) VAL='0.8*vdd' FALL=1 TARG v(kit_2p) VAL='0.2*vdd' FALL=1
.meas tran kit_2p_rise_delay_s  TRIG v(pgate) VAL='0.5*vdd' FALL=1 TARG v(kit_2p) VAL='0.5*vdd' RISE=1
.meas tran kit_2p_fall_delay_s  TRIG v(ngate) VAL='0.5*vdd' RISE=1 TARG v(kit_2p) VAL='0.5*vdd' FALL=1
.meas tran kit_6p_rise_s        TRIG v(kit_6p) VAL='0.2*vdd' RISE=1 TARG v(kit_6p) VAL='0.8*vdd' RISE=1
.meas tran kit_6p_fall_s        TRIG v(kit_6p) VAL='0.8*vdd' FALL=1 TARG v(kit_6p) VAL='0.2*vdd' FALL=1
.meas tran kit_6p_rise_delay_s  TRIG v(pgate) VAL='0.5*vdd' FALL=1 TARG v(kit_6p) VAL='0.5*vdd' RISE=1
.meas tran kit_6p_fall_delay_s  TRIG v(ngate) VAL='0.5*vdd' RISE=1 TARG v(kit_6p) VAL='0.5*vdd' FALL=1
.meas tran kit_30p_rise_s        TRIG v(kit_30p) VAL='0.2*vdd' RISE=1 TARG v(kit_30p) VAL='0.8*vdd' RISE=1
.meas tran kit_30p_fall_s        TRIG v(kit_30p) VAL='0.8*vdd' FALL=1 TARG v(kit_30p) VAL='0.2*vdd' FALL=1
.meas tran kit_30p_rise_delay_s  TRIG v(pgate) VAL='0.5*vdd' FALL=1 TARG v(kit_30p) VAL='0.5*vdd' RISE=1
.meas tran kit_30p_fall_delay_s  TRIG v(ngate) VAL='0.5*vdd' RISE=1 TARG v(kit_30p) VAL='0.5*vdd' FALL=1

* the same in ns
.meas tran dmin_2p_rise_ns        PARAM='1e9*dmin_2p_rise_s'
.meas tran dmin_2p_fall_ns        PARAM='1e9*dmin_2p_fall_s'
.meas tran dmin_2p_rise_delay_ns  PARAM='1e9*dmin_2p_rise_delay_s'
.meas tran dmin_2p_fall_delay_ns  PARAM='1e9*dmin_2p_fall_delay_s'
.meas tran dmin_6p_rise_ns        PARAM='1e9*dmin_6p_rise_s'
.meas tran dmin_6p_fall_ns        PARAM='1e9*dmin_6p_fall_s'
.meas tran dmin_6p_rise_delay_ns  PARAM='1e9*dmin_6p_rise_delay_s'
.meas tran dmin_6p_fall_delay_ns  PARAM='1e9*dmin_6p_fall_delay_s'
.meas tran dmin_30p_rise_ns       PARAM='1e9*dmin_30p_rise_s'
.meas tran dmin_30p_fall_ns       PARAM='1e9*dmin_30p_fall_s'
.meas tran dmin_30p_rise_delay_ns PARAM='1e9*dmin_30p_rise_delay_s'
.meas tran dmin_30p_fall_delay_ns PARAM='1e9*dmin_30p_fall_delay_s'
.meas tran kit_2p_rise_ns         PARAM='1e9*kit_2p_rise_s'
.meas tran kit_2p_fall_ns         PARAM='1e9*kit_2p_fall_s'
.meas tran kit_2p_rise_delay_ns   PARAM='1e9*kit_2p_rise_delay_s'
.meas tran kit_2p_fall_delay_ns   PARAM='1e9*kit_2p_fall_delay_s'
.meas tran kit_6p_rise_ns         PARAM='1e9*kit_6p_rise_s'
.meas tran kit_6p_fall_ns         PARAM='1e9*kit_6p_fall_s'
.meas tran kit_6p_rise_delay_ns   PARAM='1e9*kit_6p_rise_delay_s'
.meas tran kit_6p_fall_delay_ns   PARAM='1e9*kit_6p_fall_delay_s'
.meas tran kit_30p_rise_ns        PARAM='1e9*kit_30p_rise_s'
.meas tran kit_30p_fall_ns        PARAM='1e9*kit_30p_fall_s'
.meas tran kit_30p_rise_delay_ns  PARAM='1e9*kit_30p_rise_delay_s'
.meas tran kit_30p_fall_delay_ns  PARAM='1e9*kit_30p_fall_delay_s'

.end
