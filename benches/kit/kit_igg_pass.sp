* kit_igg_pass    kit input protection passing a 50 MHz square wave
* ----------------------------------------------------------------------------
* The igg_pass conditions on the input protection of sg13g2_IOPadIn, wired
* as in that pad: sg13g2_DCNDiode from iovss to the pad, sg13g2_DCPDiode
* from the pad to iovdd, and sg13g2_SecondaryProtection from the pad to the
* core node of the level shifter, which here carries the 100 fF of the
* receiver.  iovdd is the corner's supply.
*
* gmin is raised from 1 pS to 1 uS.  The kit's dantenna couples a 0.7 us
* transit time with soft breakdown, and at a lower gmin the step of the
* small diode in sg13g2_SecondaryProtection falls below 1e-20 s as CORE
* leaves 0 V ("Timestep too small", or a run that does not end; 10 nS and
* 0.1 uS stall at ss).  ngspice adds gmin across each diode junction, the
* only junctions in this deck, so the extra current is at most gmin times
* the junction count and the largest voltage; the study bounds it against
* each figure.  The leakage is taken in kit_igg_leak at the default gmin.

.param rsource = 50
.param cload   = 100f
.param period  = 20n
.param edge    = 0.1n

* supplies
VVDD     vdd      0      {vdd}
VVSS     vss      0      0

* square wave from 50 ohm, CORE loaded
VSQUARE  source   0      pulse(0 {vdd} 0 {edge} {edge} '0.5*period-edge' {period})
RSOURCE  source   pad    {rsource}
XDCN     vss      pad    vdd    sg13g2_DCNDiode
XDCP     pad      vdd    vss    sg13g2_DCPDiode
XSEC     core     vss    pad    vdd    sg13g2_SecondaryProtection
CLOAD    core     0      {cload}

.option gmin=1e-6
.tran 5p '2*period' 0 20p

.meas tran kit_rise_s   TRIG v(source) VAL='0.5*vdd' RISE=2 TARG v(core) VAL='0.5*vdd' RISE=2
.meas tran kit_fall_s   TRIG v(source) VAL='0.5*vdd' FALL=2 TARG v(core) VAL='0.5*vdd' FALL=2
.meas tran kit_rise_ns  PARAM='1e9*kit_rise_s'
.meas tran kit_fall_ns  PARAM='1e9*kit_fall_s'
.meas tran kit_delay_ns PARAM='max(kit_rise_ns, kit_fall_ns)'

.end
