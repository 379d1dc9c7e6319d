* kit_rclamp_edge    kit rail clamp current on a 10 ns supply edge
* ----------------------------------------------------------------------------
* The rclamp_edge conditions on the rail clamp of sg13g2_IOPadIOVdd: its
* three cells wired as in that pad, the resistor from the supply to the
* trigger node, the inverter from the trigger node to the clamp gate and
* the clamp from the supply to ground.  The supply rises from 0 V to the
* corner's supply in 10 ns through 10 ohm.  The clamp current is the current
* into all three cells from the supply, read through a 0 V source.  The
* leakage is read at 10 us, as in rclamp_edge.
*
* gmin is raised from 1 pS to 10 uS.  The kit's antenna diode on the clamp
* gate jumps in current where ngspice passes from its forward to its
* breakdown branch at -3 n Vt, and when the inverter pulls the gate back to
* 0 V after the edge the transient stops there ("Timestep too small").
* ngspice adds gmin across each diode junction.  The kit's MOS model uses
* a fixed one of its own and its rppd model has no junction, so only the
* antenna diode takes it, and the extra current is at most gmin times the
* gate voltage, which is printed at both measuring times.  The ramp bench
* runs with the default.

.param rsource = 10
.param edge = 10n
.param settle = 10u

* supply edge and sensor
VEDGE    source   0      pwl(0 0 {edge} {vdd})
RSOURCE  source   vdd    {rsource}
VSENSE   vdd      vcell  0
VVSS     vss      0      0

* rail clamp of sg13g2_IOPadIOVdd
XRES     vcell    trigger                 sg13g2_RCClampResistor
XINV     trigger  vss      gate   vcell   sg13g2_RCClampInverter
XCLAMP   gate     vcell    vss            sg13g2_Clamp_N43N43D4R

.option gmin=1e-5
.tran 1n {settle}

.meas tran kit_clamp_a        FIND i(vsense)  AT={edge}
.meas tran kit_leak_a         FIND i(vsense)  AT={settle}
.meas tran kit_gate_edge_v    FIND v(gate)    AT={edge}
.meas tran kit_gate_settle_v  FIND v(gate)    AT={settle}
.meas tran kit_clamp_ma       PARAM='1000*kit_clamp_a'
.meas tran kit_leak_na        PARAM='1e9*kit_leak_a'

.end
