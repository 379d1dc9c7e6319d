* odrv_gate    pre-driver edges against PAD's transition into 30 pF
* ----------------------------------------------------------------------------
* OE is high and A steps up then down with 0.1 ns edges.  Gate edges are
* 10 to 90 % of the supply, PAD transitions 20 to 80 %.

.param cpad = 30p

* supplies and inputs
VVDD     vdd      0    {vdd}
VVSS     vss      0    0
VOE      oe       0    {vdd}
VA       a        0    pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)

XDMIN    a  oe  pad  vdd  vss  odrv_dmin
CPAD     pad  0  {cpad}

.tran 20p 21n

* PAD, 20 to 80 %
.meas tran pad_rise TRIG v(pad) VAL='0.2*vdd' RISE=1 TARG v(pad) VAL='0.8*vdd' RISE=1
.meas tran pad_fall TRIG v(pad) VAL='0.8*vdd' FALL=1 TARG v(pad) VAL='0.2*vdd' FALL=1

* gates of the output devices, 10 to 90 %: PG falls and NG rises to turn a device on
.meas tran pg_fall TRIG v(xdmin.pg) VAL='0.9*vdd' FALL=1 TARG v(xdmin.pg) VAL='0.1*vdd' FALL=1
.meas tran pg_rise TRIG v(xdmin.pg) VAL='0.1*vdd' RISE=1 TARG v(xdmin.pg) VAL='0.9*vdd' RISE=1
.meas tran ng_rise TRIG v(xdmin.ng) VAL='0.1*vdd' RISE=1 TARG v(xdmin.ng) VAL='0.9*vdd' RISE=1
.meas tran ng_fall TRIG v(xdmin.ng) VAL='0.9*vdd' FALL=1 TARG v(xdmin.ng) VAL='0.1*vdd' FALL=1

* slowest gate edge as a share of the faster PAD transition
.meas tran gate_edge_pct PARAM='100*max(max(pg_fall, pg_rise), max(ng_rise, ng_fall))/min(pad_rise, pad_fall)'

.end
